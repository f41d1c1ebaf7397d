.subckt phase_detector_inv VDDD VSS A Y
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_detector_inv

.subckt phase_detector_drv VDDD VSS A Y
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives the latch and the capture gate
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_detector_drv

.subckt phase_detector_nand VDDD VSS A B Y
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna Y A s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; doubled for the stack
xmnb s B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_detector_nand

* Low threshold, so a latch node half way through a decision reads as no win.
.subckt phase_detector_skew VDDD VSS A Y
xmp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends phase_detector_skew

.subckt phase_detector_latch VDDD VSS A B Y
xmpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; quick reset, so no side starts the next cycle ahead
xmpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmna Y A s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; strong pull-down for a quick decision
xmnb s B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends phase_detector_latch

.subckt phase_detector_tg VDDD VSS A Y CN CP
xmn A CN Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp A CP Y VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_detector_tg

.subckt phase_detector VDDD VSS INA INB DEC

* INPUT BUFFERS
* Separate instances on each side, so each draws its own mismatch.
xia1 VDDD VSS INA a1 phase_detector_inv
xia2 VDDD VSS a1 a phase_detector_drv
xib1 VDDD VSS INB b1 phase_detector_inv
xib2 VDDD VSS b1 b phase_detector_drv
cwa a VSS 1f  ; estimated wire
cwb b VSS 1f  ; estimated wire

* ARBITER
* The first rising input pulls its own latch node low and locks the other side out until the
* inputs fall again. The inputs drive the lower device of each stack, so both stack nodes are
* charged alike while the inputs are low.
xla VDDD VSS nb a na phase_detector_latch
xlb VDDD VSS na b nb phase_detector_latch
xfa VDDD VSS na wa phase_detector_skew
xfb VDDD VSS nb wb phase_detector_skew

* CAPTURE CLOCK
* Rises once a side has won and both inputs are high, and falls when the first input falls, before
* the latch hands over to the other side. It waits for a slow decision near zero skew.
xca VDDD VSS wa b pa phase_detector_nand
xcb VDDD VSS wb a pb phase_detector_nand
xcc VDDD VSS pa pb k0 phase_detector_nand
xk1 VDDD VSS k0 k1 phase_detector_inv
xk2 VDDD VSS k1 ck phase_detector_inv  ; gives the data path time through the master
xk3 VDDD VSS ck ckn phase_detector_inv

* DECISION FLIP-FLOP
* Both win signals drive the same inverter, so the two sides stay balanced.
xda VDDD VSS wa dn phase_detector_inv
xdb VDDD VSS wb dummy phase_detector_inv
xtm VDDD VSS dn m ckn ck phase_detector_tg
xim VDDD VSS m mb phase_detector_inv
xifm VDDD VSS mb mf phase_detector_inv
xtmf VDDD VSS mf m ck ckn phase_detector_tg
xts VDDD VSS mb sl ck ckn phase_detector_tg
xis VDDD VSS sl qn phase_detector_inv
xifs VDDD VSS qn sf phase_detector_inv
xtsf VDDD VSS sf sl ckn ck phase_detector_tg
xo VDDD VSS qn DEC phase_detector_inv

.ends phase_detector
