.subckt clock_receiver_inv a y VDDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_receiver_inv

* Mirror-loaded pair, out falls while inp is above inn
.subckt clock_receiver_amp inp inn tail out VDDD VSS
xn1 d inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; low VT keeps the tail above 0.3 V at 0.9 V input common mode
xn2 out inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 d d VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; mirror pole well above 2 GHz
xp2 out d VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends clock_receiver_amp

.subckt clock_receiver VDDD VSS CLKP CLKN IB CK CKB

* BIAS
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; 20 uA diode, long channel for matching
xtailp tailp IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 60 uA, 3x the diode
xtailn tailn IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* AMPLIFIERS
* Two identical amplifiers with swapped inputs. A rising edge of CK and a rising
* edge of CKB come from the same kind of transition, half a period apart.
xampp CLKP CLKN tailp outp VDDD VSS clock_receiver_amp
xampn CLKN CLKP tailn outn VDDD VSS clock_receiver_amp

* CONVERTERS
* The first inverter switches near the middle of the amplifier swing (about
* 0.4 V to VDDD), which sets the duty cycle close to 50 %.
xcp1 outp cp1 VDDD VSS clock_receiver_inv wn=0.42 wp=1.6
xcp2 cp1 cp2 VDDD VSS clock_receiver_inv wn=1 wp=2
xcp3 cp2 CK VDDD VSS clock_receiver_inv wn=3 wp=6            ; about 60 fF of lines, divider and wire
xcn1 outn cn1 VDDD VSS clock_receiver_inv wn=0.42 wp=1.6
xcn2 cn1 cn2 VDDD VSS clock_receiver_inv wn=1 wp=2
xcn3 cn2 CKB VDDD VSS clock_receiver_inv wn=3 wp=6

.ends clock_receiver
