* LOGIC CELLS

.subckt phase_generator_inv a y VDDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_generator_inv

* Input a is next to the output, so the late-arriving signal goes there. Input
* b has its own PMOS width, which is small where b only holds the output high.
.subckt phase_generator_nand2 a b y VDDD VSS wn=0.6 wp=0.6 wpb=0.42
xna y a mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends phase_generator_nand2

* Same with a low-threshold NMOS stack, for the gates that must switch within
* a slot at ss and 1.62 V
.subckt phase_generator_nand2_lvt a b y VDDD VSS wn=0.6 wp=0.6 wpb=0.42
xna y a mid VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends phase_generator_nand2_lvt

* Transmission gate, on while en is high
.subckt phase_generator_tg a b en enb VDDD VSS wn=0.42 wp=0.42
xn a en b VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_generator_tg

* Static latch, transparent while en is high, q cleared while rstb is low
.subckt phase_generator_latch d en enb rstb q qn VDDD VSS wn=0.42 wp=0.84
xin d x en enb VDDD VSS phase_generator_tg
xnd x rstb qn VDDD VSS phase_generator_nand2 wn=0.42 wp=0.42 wpb=0.42
xiq qn q VDDD VSS phase_generator_inv wn={wn} wp={wp}
xfb q x enb en VDDD VSS phase_generator_tg
.ends phase_generator_latch

.subckt phase_generator VDDD VSS CLK CLKB RST START2 P0 P1 P2 P3

* EDGE PULSES
* Each rising edge pulls set_n or reset_n low until its line falls or three
* gate delays pass, whichever comes first. The window must outlast the flip
* of the edge latch and close before the other line rises, so the latch sees
* edges only, whatever the high time of the lines. RST holds the CLK window
* shut, and a window reopens only while its line is low, so a release never
* sets the latch in the middle of a CLK pulse.
xirst RST rstb VDDD VSS phase_generator_inv
xwa1 CLK clk_w1 VDDD VSS phase_generator_inv                                   ; minimum load on the line
xwa2 clk_w1 rstb clk_w2 VDDD VSS phase_generator_nand2 wn=0.84 wp=0.84 wpb=0.42
xwa3 clk_w2 clk_win VDDD VSS phase_generator_inv
xwb1 CLKB clkb_w1 VDDD VSS phase_generator_inv
xwb2 clkb_w1 VDDD clkb_w2 VDDD VSS phase_generator_nand2 wn=0.84 wp=0.84 wpb=0.42 ; matches the RST gate on the CLK side
xwb3 clkb_w2 clkb_win VDDD VSS phase_generator_inv
xsa CLK clk_win set_n VDDD VSS phase_generator_nand2_lvt wn=2 wp=1 wpb=1       ; fast fall into one latch input
xsb CLKB clkb_win reset_n VDDD VSS phase_generator_nand2_lvt wn=2 wp=1 wpb=1

* EDGE LATCH
* NAND latch, so each edge flips it through one PMOS and then one NMOS stack.
* ck rises two gate delays after CLK and ckb falls one later, so taking the
* CLK phase from ckb and the CLKB phase from ck ends each phase one gate
* delay before the next one starts.
xlck ckb set_n ck VDDD VSS phase_generator_nand2_lvt wn=1.5 wp=1 wpb=2       ; wide set PMOS, lvt stack for ss_cold
xlckb ck reset_n ckb VDDD VSS phase_generator_nand2_lvt wn=1.5 wp=1 wpb=2
xca ck RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     ; reset to the CLKB state, outruns the 1 um hold PMOS
xcb ckb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; balances xca

* CLOCK GATING
* The buffers start a phase through a weak PMOS and end it through a strong
* NMOS, which widens the gap between pulses to about 15 ps at tt.
xbck ckb ck_phase VDDD VSS phase_generator_inv wn=1.2 wp=1.5
xbckb ck ckb_phase VDDD VSS phase_generator_inv wn=1.2 wp=1.5
xgck ck_phase VDDD clkg_n VDDD VSS phase_generator_nand2 wn=2 wp=1.6 wpb=0.42 ; matches the run_b gate
xgckb ckb_phase run_b clkbg_n VDDD VSS phase_generator_nand2 wn=2 wp=1.6 wpb=0.42
xck clkg_n clkg VDDD VSS phase_generator_inv wn=2.4 wp=4.8                   ; about 30 fF of pulse gates and divider TGs
xckb clkbg_n clkbg VDDD VSS phase_generator_inv wn=2.4 wp=4.8

* FIRST CLK EDGE
* run_b rises on the first CLK phase. It frees the master and the CLKB
* pulses, so CLKB edges ahead of the first CLK edge give nothing. The latch
* opens on the latch outputs rather than on clkg, so run_b is settled well
* before the CLKB phase begins even at ss_hot.
xfirst VDDD ck_phase ckb rstb run_b run_b_n VDDD VSS phase_generator_latch wn=1 wp=2 ; about 7 fF of gates on run_b
xdummy1 VSS VSS ckb_phase ck VDDD VSS phase_generator_tg                 ; match the CLKB side to the two TGs of xfirst
xdummy2 VSS VSS ck ckb_phase VDDD VSS phase_generator_tg

* DIVIDER
* Slave opens while clkg is high, master while clkbg is high. Until the first
* CLK edge the master is closed and its feedback path carries the complement
* of START2 instead of its own output, so M = START2 without a gate in the loop.
xsin m xs clkg clkg_n VDDD VSS phase_generator_tg wn=1 wp=1               ; settles within a slot at ss_cold
xsi1 xs s_n VDDD VSS phase_generator_inv wn=1 wp=2
xsi2 s_n s VDDD VSS phase_generator_inv wn=1 wp=2
xsfb s xs clkg_n clkg VDDD VSS phase_generator_tg
xmin s xm clkbg clkbg_n VDDD VSS phase_generator_tg wn=1 wp=1
xmi1 xm m VDDD VSS phase_generator_inv wn=1 wp=2
xmi2 m m_n VDDD VSS phase_generator_inv wn=1 wp=2
xmfb mfb xm clkbg_n clkbg VDDD VSS phase_generator_tg
xmrun m_n mfb run_b run_b_n VDDD VSS phase_generator_tg
xmpre start2_n mfb run_b_n run_b VDDD VSS phase_generator_tg
xis2 START2 start2_n VDDD VSS phase_generator_inv

* PULSE GATES
* The divider input only holds the output high, so its PMOS is minimum size.
xg0 clkg m_n p0_n VDDD VSS phase_generator_nand2_lvt wn=3 wp=4 wpb=0.42   ; fanout near 3 into the driver
xg1 clkbg s_n p1_n VDDD VSS phase_generator_nand2_lvt wn=3 wp=4 wpb=0.42
xg2 clkg m p2_n VDDD VSS phase_generator_nand2_lvt wn=3 wp=4 wpb=0.42
xg3 clkbg s p3_n VDDD VSS phase_generator_nand2_lvt wn=3 wp=4 wpb=0.42
xd0 p0_n P0 VDDD VSS phase_generator_inv wn=5 wp=10                      ; about 80 fF of sequencer gates and wire
xd1 p1_n P1 VDDD VSS phase_generator_inv wn=5 wp=10
xd2 p2_n P2 VDDD VSS phase_generator_inv wn=5 wp=10
xd3 p3_n P3 VDDD VSS phase_generator_inv wn=5 wp=10

* WIRING
cw_clkg clkg VSS 3f     ; estimated wire
cw_clkbg clkbg VSS 3f   ; estimated wire

.ends phase_generator
