.subckt bias_dac_branch VDDD VSS GATE SUM T
xmon SUM T d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; steers the unit into the sum
xmoff VDDD T d VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; or dumps it, so the unit never stops
xmu d GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one LSB, long for matching
.ends bias_dac_branch

.subckt bias_dac VDDD VSS IB T0 T1 T2 T3 T4 T5 T6 VBN VBP

* REFERENCE
* 50 units share the 20 uA input, so one unit is one LSB of 0.4 uA.
xmref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50
cwib IB VSS 5f  ; estimated wire

* FIXED PART
* 91 units against 127 switched ones set the span to 2.4 to 1.
xfix VDDD VSS IB VBP VDDD bias_dac_branch m=91

* TRIM
xb0 VDDD VSS IB VBP T0 bias_dac_branch
xb1 VDDD VSS IB VBP T1 bias_dac_branch m=2
xb2 VDDD VSS IB VBP T2 bias_dac_branch m=4
xb3 VDDD VSS IB VBP T3 bias_dac_branch m=8
xb4 VDDD VSS IB VBP T4 bias_dac_branch m=16
xb5 VDDD VSS IB VBP T5 bias_dac_branch m=32
xb6 VDDD VSS IB VBP T6 bias_dac_branch m=64

* OUTPUT DIODES
* Each diode is two of the line's starve units, so every starve device of a line carries four times the
* DAC current.
xmdp VBP VBP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmcp VBN VBP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  ; copy into the NMOS diode
xmdn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
cwbp VBP VSS 20f  ; estimated wire to three lines
cwbn VBN VSS 20f  ; estimated wire to three lines

.ends bias_dac
