.subckt fine_delay_line_stage VDDD VSS IN SN OUT VBN VBP
xmps ps VBP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  ; rising starve, four times the DAC PMOS diode, short to keep the bias load small
xmpi SN IN ps VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch, fully on soon after its sharp input
xmni SN IN ns VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch
xmns ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  ; falling starve, four times the DAC NMOS diode
cw SN VSS 0.3f  ; estimated wire
xmrp OUT SN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; restores a sharp edge for the next switch
xmrn OUT SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fine_delay_line_stage

.subckt fine_delay_line_load VDDD VSS NODE F FB
xmsn NODE F x VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; transmission gate, x follows the node over the whole swing
xmsp NODE FB x VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc x VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; smallest plate, linear, so both edges see the same unit
.ends fine_delay_line_load

.subckt fine_delay_line_nand VDDD VSS A B Y
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna Y A s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; doubled for the stack
xmnb s B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fine_delay_line_nand

* Each input drives the upper device of one stack and the lower device of the other, so CK
* through line A and CKB through line B see the same delay.
.subckt fine_delay_line_nand_sym VDDD VSS A B Y
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna1 Y A s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; half of the plain NAND's stack each
xmnb1 s1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb2 Y B s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna2 s2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fine_delay_line_nand_sym

.subckt fine_delay_line_inv VDDD VSS A Y
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fine_delay_line_inv

.subckt fine_delay_line VDDD VSS CK CKB SEL EN F0 F1 F2 F3 F4 F5 F6 VBN VBP OUT

* INPUT SELECTOR
* CK and CKB each drive one NAND input whatever SEL is, so both see the same load.
xisel VDDD VSS SEL selb fine_delay_line_inv
xna VDDD VSS CK selb ma fine_delay_line_nand
xnb VDDD VSS CKB SEL mb fine_delay_line_nand
xnc VDDD VSS ma mb c fine_delay_line_nand_sym
xic VDDD VSS c cn fine_delay_line_inv
cwc c VSS 1f  ; estimated wire

* CLOCK GATE
* EN enters while the selected clock is low and is held while it is high.
xmt1n EN cn en_l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p EN c en_l VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiq1 VDDD VSS en_l qn fine_delay_line_inv
xiq2 VDDD VSS qn q fine_delay_line_inv
xmt2n q c en_l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p q cn en_l VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgpa gp cn VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; NOR of cn and qn is the gated clock
xmgpb g qn gp VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmgna g cn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgnb g qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STARVED STAGES
* Each stage restores a sharp edge after its starved node, so every switch turns on at once and the
* starve devices alone set the ramp. The inverter in the middle turns the second half over, so a
* rise-fall imbalance of the stages stretches the pulses in one half and shrinks them in the other.
xs1 VDDD VSS g s1 r1 VBN VBP fine_delay_line_stage
xs2 VDDD VSS r1 s2 r2 VBN VBP fine_delay_line_stage
xs3 VDDD VSS r2 s3 r3 VBN VBP fine_delay_line_stage
xs4 VDDD VSS r3 s4 r4 VBN VBP fine_delay_line_stage
xs5 VDDD VSS r4 s5 r5 VBN VBP fine_delay_line_stage
xim VDDD VSS r5 m fine_delay_line_inv
xs6 VDDD VSS m s6 r6 VBN VBP fine_delay_line_stage
xs7 VDDD VSS r6 s7 r7 VBN VBP fine_delay_line_stage
xs8 VDDD VSS r7 s8 r8 VBN VBP fine_delay_line_stage
xs9 VDDD VSS r8 s9 r9 VBN VBP fine_delay_line_stage
xs10 VDDD VSS r9 s10 r10 VBN VBP fine_delay_line_stage

* SWITCHED LOADS
* On every node F5 carries as many units as the other bits together, so the replica's 64 units sit
* on the same nodes as the release lines' 32.
xif0 VDDD VSS F0 f0b fine_delay_line_inv
xif1 VDDD VSS F1 f1b fine_delay_line_inv
xif2 VDDD VSS F2 f2b fine_delay_line_inv
xif3 VDDD VSS F3 f3b fine_delay_line_inv
xif4 VDDD VSS F4 f4b fine_delay_line_inv
xif5 VDDD VSS F5 f5b fine_delay_line_inv
xif6 VDDD VSS F6 f6b fine_delay_line_inv
xl1a VDDD VSS s1 F5 f5b fine_delay_line_load m=3
xl1b VDDD VSS s1 F4 f4b fine_delay_line_load m=2
xl1c VDDD VSS s1 F3 f3b fine_delay_line_load
xl2a VDDD VSS s2 F5 f5b fine_delay_line_load m=3
xl2b VDDD VSS s2 F4 f4b fine_delay_line_load m=2
xl2c VDDD VSS s2 F3 f3b fine_delay_line_load
xl3a VDDD VSS s3 F5 f5b fine_delay_line_load m=3
xl3b VDDD VSS s3 F4 f4b fine_delay_line_load m=2
xl3c VDDD VSS s3 F3 f3b fine_delay_line_load
xl4a VDDD VSS s4 F5 f5b fine_delay_line_load m=3
xl4b VDDD VSS s4 F4 f4b fine_delay_line_load m=2
xl4c VDDD VSS s4 F3 f3b fine_delay_line_load
xl5a VDDD VSS s5 F5 f5b fine_delay_line_load m=3
xl5b VDDD VSS s5 F4 f4b fine_delay_line_load m=2
xl5c VDDD VSS s5 F3 f3b fine_delay_line_load
xl6a VDDD VSS s6 F5 f5b fine_delay_line_load m=3
xl6b VDDD VSS s6 F4 f4b fine_delay_line_load m=2
xl6c VDDD VSS s6 F3 f3b fine_delay_line_load
xl7a VDDD VSS s7 F5 f5b fine_delay_line_load m=3
xl7b VDDD VSS s7 F4 f4b fine_delay_line_load m=2
xl7c VDDD VSS s7 F2 f2b fine_delay_line_load
xl8a VDDD VSS s8 F5 f5b fine_delay_line_load m=3
xl8b VDDD VSS s8 F4 f4b fine_delay_line_load m=2
xl8c VDDD VSS s8 F2 f2b fine_delay_line_load
xl9a VDDD VSS s9 F5 f5b fine_delay_line_load m=4
xl9b VDDD VSS s9 F3 f3b fine_delay_line_load
xl9c VDDD VSS s9 F2 f2b fine_delay_line_load
xl9d VDDD VSS s9 F1 f1b fine_delay_line_load
xl9e VDDD VSS s9 F0 f0b fine_delay_line_load
xl10a VDDD VSS s10 F5 f5b fine_delay_line_load m=4
xl10b VDDD VSS s10 F3 f3b fine_delay_line_load
xl10c VDDD VSS s10 F2 f2b fine_delay_line_load
xl10d VDDD VSS s10 F1 f1b fine_delay_line_load
xl10e VDDD VSS s10 F6 f6b fine_delay_line_load

* OUTPUT BUFFER
xmb2p OUT r10 VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; drives about 15 fF
xmb2n OUT r10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwo OUT VSS 2f  ; estimated wire

.ends fine_delay_line
