* LOGIC CELLS

.subckt phase_generator_inv a y VDDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_generator_inv

.subckt phase_generator_nand2 a b y VDDD VSS wn=0.6 wp=0.6
xna y a mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_generator_nand2

* Input a is next to the output, so the late-arriving clock goes there.
.subckt phase_generator_nand3 a b c y VDDD VSS wn=1 wp=1
xna y a m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_generator_nand3

* Transmission gate, on while en is high
.subckt phase_generator_tg a b en enb VDDD VSS wn=0.42 wp=0.42
xn a en b VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_generator_tg

* Static latch, transparent while en is high, q cleared while rstb is low
.subckt phase_generator_latch d en enb rstb q qn VDDD VSS
xin d x en enb VDDD VSS phase_generator_tg
xnd x rstb qn VDDD VSS phase_generator_nand2 wn=0.42 wp=0.42
xiq qn q VDDD VSS phase_generator_inv
xfb q x enb en VDDD VSS phase_generator_tg
.ends phase_generator_latch

.subckt phase_generator VDDD VSS CLK CLKB RST START2 P0 P1 P2 P3

* RESET RELEASE
* The first latch is clocked by a delayed CLKB so that it opens only after the
* second latch has closed on the rising edge of CLK. Both latches are open while
* both clocks sit low, so a stopped generator leaves reset without any edge.
xirst RST rstb VDDD VSS phase_generator_inv
xdb1 CLKB clkb_d1 VDDD VSS phase_generator_inv
xdb2 clkb_d1 clkb_d2 VDDD VSS phase_generator_inv
xick CLK clk_n VDDD VSS phase_generator_inv
xsync1 VDDD clkb_d1 clkb_d2 rstb sync1 sync1_n VDDD VSS phase_generator_latch
xsync2 sync1 clk_n CLK rstb run_a run_a_n VDDD VSS phase_generator_latch

* CLOCK GATING
* run_a changes only while CLK is low and run_b only while CLKB is low.
xgck CLK run_a clkg_n VDDD VSS phase_generator_nand2 wn=3 wp=2.5  ; about 18 fF of clock inverters and divider TGs
xgckb CLKB run_b clkbg_n VDDD VSS phase_generator_nand2 wn=3 wp=2.5
xck clkg_n clkg VDDD VSS phase_generator_inv wn=2 wp=4               ; fast edge ends the pulses
xckb clkbg_n clkbg VDDD VSS phase_generator_inv wn=2 wp=4
xckd clkg_n clkg_d VDDD VSS phase_generator_inv wn=0.72 wp=1.44      ; slow edge starts them, sets the gap
xckbd clkbg_n clkbg_d VDDD VSS phase_generator_inv wn=0.72 wp=1.44

* FIRST CLK EDGE
* run_b rises on the first gated CLK pulse. It frees the master and the CLKB
* pulses, so CLKB edges ahead of the first CLK edge give nothing.
xfirst VDDD clkg clkg_n rstb run_b run_b_n VDDD VSS phase_generator_latch
xdummy1 VSS VSS clkbg clkbg_n VDDD VSS phase_generator_tg                ; matches the CLKB side to xfirst
xdummy2 VSS VSS clkbg_n clkbg VDDD VSS phase_generator_tg

* DIVIDER
* Slave opens while CLK is high, master while CLKB is high. Until the first CLK
* edge the master is closed and its feedback path carries the complement of
* START2 instead of its own output, so M = START2 without a gate in the loop.
xsin m xs clkg clkg_n VDDD VSS phase_generator_tg wn=0.6 wp=0.6
xsi1 xs s_n VDDD VSS phase_generator_inv wn=0.6 wp=1.2
xsi2 s_n s VDDD VSS phase_generator_inv wn=0.6 wp=1.2
xsfb s xs clkg_n clkg VDDD VSS phase_generator_tg
xmin s xm clkbg clkbg_n VDDD VSS phase_generator_tg wn=0.6 wp=0.6
xmi1 xm m VDDD VSS phase_generator_inv wn=0.8 wp=1.6
xmi2 m m_n VDDD VSS phase_generator_inv wn=0.6 wp=1.2
xmfb mfb xm clkbg_n clkbg VDDD VSS phase_generator_tg
xmrun m_n mfb run_b run_b_n VDDD VSS phase_generator_tg
xmpre start2_n mfb run_b_n run_b VDDD VSS phase_generator_tg
xis2 START2 start2_n VDDD VSS phase_generator_inv

* PULSE GATES
xg0 clkg_d clkg m_n p0_n VDDD VSS phase_generator_nand3 wn=3 wp=2  ; 3-high stack into the driver input
xg1 clkbg_d clkbg s_n p1_n VDDD VSS phase_generator_nand3 wn=3 wp=2
xg2 clkg_d clkg m p2_n VDDD VSS phase_generator_nand3 wn=3 wp=2
xg3 clkbg_d clkbg s p3_n VDDD VSS phase_generator_nand3 wn=3 wp=2
xd0 p0_n P0 VDDD VSS phase_generator_inv wn=5 wp=10                  ; about 80 fF of sequencer gates and wire
xd1 p1_n P1 VDDD VSS phase_generator_inv wn=5 wp=10
xd2 p2_n P2 VDDD VSS phase_generator_inv wn=5 wp=10
xd3 p3_n P3 VDDD VSS phase_generator_inv wn=5 wp=10

* WIRING
cw_clkg clkg VSS 3f     ; estimated wire
cw_clkbg clkbg VSS 3f   ; estimated wire
cw_clkgd clkg_d VSS 3f  ; estimated wire
cw_clkbgd clkbg_d VSS 3f ; estimated wire

.ends phase_generator
