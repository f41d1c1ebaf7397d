* LOGIC CELLS

.subckt branch_sequencer_inv a y VDDD VSS wn=0.42 wp=0.84
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_inv

* Input a is next to the output.
.subckt branch_sequencer_nand2 a b y VDDD VSS wn=0.42 wp=0.42
xna y a mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_nand2

.subckt branch_sequencer_nand3 a b c y VDDD VSS wn=0.42 wp=0.42
xna y a m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_nand3

.subckt branch_sequencer_nor2 a b y VDDD VSS wn=0.42 wp=0.84
xna y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a m1 VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m1 b VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_nor2

.subckt branch_sequencer_nor3 a b c y VDDD VSS wn=0.42 wp=1.26
xna y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a m1 VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m1 b m2 VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc m2 c VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_nor3

* y = not(a1 and a2 or b1 and b2)
.subckt branch_sequencer_aoi22 a1 a2 b1 b2 y VDDD VSS wn=0.8 wp=1.6
xna1 y a1 m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna2 m a2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb1 y b1 k VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb2 k b2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa1 y a1 n VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 y a2 n VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb1 n b1 VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb2 n b2 VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_aoi22

* Transmission gate, on while en is high
.subckt branch_sequencer_tg a b en enb VDDD VSS wn=0.42 wp=0.42
xn a en b VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends branch_sequencer_tg

* Inverting static latch, open while en is high
.subckt branch_sequencer_latch d en enb q qb VDDD VSS wn=0.6 wp=1.2
xin d x en enb VDDD VSS branch_sequencer_tg wn=0.6 wp=0.6
xiq x q VDDD VSS branch_sequencer_inv wn={wn} wp={wp}
xiqb q qb VDDD VSS branch_sequencer_inv wn=0.6 wp=1.2
xfb qb x enb en VDDD VSS branch_sequencer_tg
.ends branch_sequencer_latch

* Ring A latch. The load value enters through the feedback path, so the
* clocked gates are those of a plain latch and nothing fights the input.
.subckt branch_sequencer_ring_latch d en enb ld ldn dl q qb VDDD VSS
xin d x en enb VDDD VSS branch_sequencer_tg wn=0.6 wp=0.6
xiq x q VDDD VSS branch_sequencer_inv wn=1 wp=2
xiqb q qb VDDD VSS branch_sequencer_inv wn=0.6 wp=1.2
xfb y x enb en VDDD VSS branch_sequencer_tg
xhold qb y ldn ld VDDD VSS branch_sequencer_tg
xload dl y ld ldn VDDD VSS branch_sequencer_tg
.ends branch_sequencer_ring_latch

* Static latch, open while en is high, q cleared while rstb is low
.subckt branch_sequencer_latch_clear d en enb rstb q qn VDDD VSS wtn=0.42 wtp=0.42 wnd=0.6 wpd=0.6 wn=0.6 wp=1.2
xin d x en enb VDDD VSS branch_sequencer_tg wn={wtn} wp={wtp}
xnd x rstb qn VDDD VSS branch_sequencer_nand2 wn={wnd} wp={wpd}
xiq qn q VDDD VSS branch_sequencer_inv wn={wn} wp={wp}
xfb q x enb en VDDD VSS branch_sequencer_tg
.ends branch_sequencer_latch_clear

* Flip-flop on the rising edge of ck. The master is dynamic because its clock
* is a pulse that stops low, so it holds only while ck is high.
.subckt branch_sequencer_dff d ck ckn q qb VDDD VSS
xm d xm ckn ck VDDD VSS branch_sequencer_tg
xmi xm mn VDDD VSS branch_sequencer_inv wn=0.6 wp=1.2
xs mn ck ckn q qb VDDD VSS branch_sequencer_latch
.ends branch_sequencer_dff

* Branch driver. The pulse enters next to the output and has the strong PMOS,
* so the falling edge of g follows the pulse and not the ring.
.subckt branch_sequencer_driver p q g VDDD VSS
xna y p mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa y p VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y q VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno g y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpo g y VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends branch_sequencer_driver

.subckt branch_sequencer VDDD VSS P0 P1 P2 P3 RST START2 PRE0 PRE1 PRE2 HOLD ARM SEL G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 CCLK START

* PULSE TAPS
* Every pulse sees 8.4 um of extra gate in this block, to keep the phases
* matched.
xtap0 P0 p0_n VDDD VSS branch_sequencer_inv wn=2.8 wp=5.6            ; all of the P0 tap
xtap0d p0_n p0_d VDDD VSS branch_sequencer_inv wn=0.6 wp=1.2
xtap2 P2 p2_n VDDD VSS branch_sequencer_inv wn=1.6 wp=3.2            ; with xrun and xset

* RESET RELEASE
* One latch open during P2 frees both rings. The next shifts are ring A on P3
* and then ring B on P1, so both rings leave reset in the same cycle wherever
* RST falls. Ring B then holds the ring A preset at the first P2 whatever
* START2 is, so START2 is not needed here.
xirst RST rst_n VDDD VSS branch_sequencer_inv
xrun VDDD P2 p2_n rst_n run run_n VDDD VSS branch_sequencer_latch_clear wtn=0.6 wtp=1 wnd=2 wpd=2 wn=2 wp=4  ; 11 load gates and the enables

* PRESET DECODE
xipre0 PRE0 pre0_n VDDD VSS branch_sequencer_inv
xipre1 PRE1 pre1_n VDDD VSS branch_sequencer_inv
xipre2 PRE2 pre2_n VDDD VSS branch_sequencer_inv
xdec0 pre2_n pre1_n pre0_n dec0_n VDDD VSS branch_sequencer_nand3
xdec1 pre2_n pre1_n PRE0 dec1_n VDDD VSS branch_sequencer_nand3
xdec2 pre2_n PRE1 pre0_n dec2_n VDDD VSS branch_sequencer_nand3
xdec3 pre2_n PRE1 PRE0 dec3_n VDDD VSS branch_sequencer_nand3
xdec4 PRE2 pre1_n pre0_n dec4_n VDDD VSS branch_sequencer_nand3
xdec5 PRE2 pre1_n PRE0 dec5_n VDDD VSS branch_sequencer_nand3
xdec6 PRE2 PRE1 pre0_n dec6_n VDDD VSS branch_sequencer_nand3
xdec7 PRE2 PRE1 PRE0 dec7_n VDDD VSS branch_sequencer_nand3

* RING ENABLES
* Ring A opens on P3 and ring B on P1. While the rings are in reset ring A
* is loaded from the decoder and ring B stays open, so it copies ring A.
xena P3 hold_window_n run ena_g VDDD VSS branch_sequencer_nand3 wn=2 wp=1.6  ; part of the P3 tap
xenai ena_g ena VDDD VSS branch_sequencer_inv wn=2 wp=4           ; 8 latch clock gates and wire
xenan ena ena_n VDDD VSS branch_sequencer_inv wn=2 wp=4
xenb P1 run_n enb_g VDDD VSS branch_sequencer_nor2 wn=2.8 wp=5.6    ; all of the P1 tap
xenbi enb_g enb VDDD VSS branch_sequencer_inv wn=2 wp=4           ; 11 latch clock gates and wire
xenbn enb enb_n VDDD VSS branch_sequencer_inv wn=2 wp=4

* HOLD
* Three flops, each a latch open on P3 and one open on P1. The first two
* retime HOLD and the third delays it by one cycle. A toggle opens a 1 ns
* window during P1 that covers exactly one P3, so ring A skips one shift and
* ring B, which copies ring A, repeats its state once as well. In reset every
* latch is open and follows HOLD.
xhen3 P3 run_n hold_en3_n VDDD VSS branch_sequencer_nor2 wn=0.6 wp=1.2
xhen3i hold_en3_n hold_en3 VDDD VSS branch_sequencer_inv wn=0.6 wp=1.2
xh1 HOLD hold_en3 hold_en3_n hold1 hold1_b VDDD VSS branch_sequencer_latch
xh2 hold1 enb enb_n hold2 hold2_b VDDD VSS branch_sequencer_latch
xh3 hold2 hold_en3 hold_en3_n hold3 hold3_b VDDD VSS branch_sequencer_latch
xh4 hold3 enb enb_n hold4 hold4_b VDDD VSS branch_sequencer_latch
xh5 hold4 hold_en3 hold_en3_n hold5 hold5_b VDDD VSS branch_sequencer_latch
xh6 hold5 enb enb_n hold6 hold6_b VDDD VSS branch_sequencer_latch
xhx1 hold4 hold_window_n hold6 hold6_b VDDD VSS branch_sequencer_tg wn=0.84 wp=0.84  ; XNOR
xhx2 hold4_b hold_window_n hold6_b hold6 VDDD VSS branch_sequencer_tg wn=0.84 wp=0.84

* RINGS
* Ring A latch b takes ring B latch b-1 and ring B latch b takes ring A latch b,
* so the 16 latches form one chain opened alternately by P3 and P1.
xra0 rb7_b ena ena_n run_n run dec0_n ra0 ra0_b VDDD VSS branch_sequencer_ring_latch
xra1 rb0_b ena ena_n run_n run dec1_n ra1 ra1_b VDDD VSS branch_sequencer_ring_latch
xra2 rb1_b ena ena_n run_n run dec2_n ra2 ra2_b VDDD VSS branch_sequencer_ring_latch
xra3 rb2_b ena ena_n run_n run dec3_n ra3 ra3_b VDDD VSS branch_sequencer_ring_latch
xra4 rb3_b ena ena_n run_n run dec4_n ra4 ra4_b VDDD VSS branch_sequencer_ring_latch
xra5 rb4_b ena ena_n run_n run dec5_n ra5 ra5_b VDDD VSS branch_sequencer_ring_latch
xra6 rb5_b ena ena_n run_n run dec6_n ra6 ra6_b VDDD VSS branch_sequencer_ring_latch
xra7 rb6_b ena ena_n run_n run dec7_n ra7 ra7_b VDDD VSS branch_sequencer_ring_latch
xrb0 ra0_b enb enb_n rb0 rb0_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb1 ra1_b enb enb_n rb1 rb1_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb2 ra2_b enb enb_n rb2 rb2_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb3 ra3_b enb enb_n rb3 rb3_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb4 ra4_b enb enb_n rb4 rb4_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb5 ra5_b enb enb_n rb5 rb5_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb6 ra6_b enb enb_n rb6 rb6_b VDDD VSS branch_sequencer_latch wn=1 wp=2
xrb7 ra7_b enb enb_n rb7 rb7_b VDDD VSS branch_sequencer_latch wn=1 wp=2

* BRANCH DRIVERS
xg0 P0 ra0 G0 VDDD VSS branch_sequencer_driver
xg1 P1 ra0 G1 VDDD VSS branch_sequencer_driver
xg2 P2 rb0 G2 VDDD VSS branch_sequencer_driver
xg3 P3 rb0 G3 VDDD VSS branch_sequencer_driver
xg4 P0 ra1 G4 VDDD VSS branch_sequencer_driver
xg5 P1 ra1 G5 VDDD VSS branch_sequencer_driver
xg6 P2 rb1 G6 VDDD VSS branch_sequencer_driver
xg7 P3 rb1 G7 VDDD VSS branch_sequencer_driver
xg8 P0 ra2 G8 VDDD VSS branch_sequencer_driver
xg9 P1 ra2 G9 VDDD VSS branch_sequencer_driver
xg10 P2 rb2 G10 VDDD VSS branch_sequencer_driver
xg11 P3 rb2 G11 VDDD VSS branch_sequencer_driver
xg12 P0 ra3 G12 VDDD VSS branch_sequencer_driver
xg13 P1 ra3 G13 VDDD VSS branch_sequencer_driver
xg14 P2 rb3 G14 VDDD VSS branch_sequencer_driver
xg15 P3 rb3 G15 VDDD VSS branch_sequencer_driver
xg16 P0 ra4 G16 VDDD VSS branch_sequencer_driver
xg17 P1 ra4 G17 VDDD VSS branch_sequencer_driver
xg18 P2 rb4 G18 VDDD VSS branch_sequencer_driver
xg19 P3 rb4 G19 VDDD VSS branch_sequencer_driver
xg20 P0 ra5 G20 VDDD VSS branch_sequencer_driver
xg21 P1 ra5 G21 VDDD VSS branch_sequencer_driver
xg22 P2 rb5 G22 VDDD VSS branch_sequencer_driver
xg23 P3 rb5 G23 VDDD VSS branch_sequencer_driver
xg24 P0 ra6 G24 VDDD VSS branch_sequencer_driver
xg25 P1 ra6 G25 VDDD VSS branch_sequencer_driver
xg26 P2 rb6 G26 VDDD VSS branch_sequencer_driver
xg27 P3 rb6 G27 VDDD VSS branch_sequencer_driver
xg28 P0 ra7 G28 VDDD VSS branch_sequencer_driver
xg29 P1 ra7 G29 VDDD VSS branch_sequencer_driver
xg30 P2 rb7 G30 VDDD VSS branch_sequencer_driver
xg31 P3 rb7 G31 VDDD VSS branch_sequencer_driver

* CONTROLLER CLOCK
* High from the shift into slot 31 to the shift into slot 7, and again 16 slots
* later. Each term overlaps the next, so the OR has no glitch at a shift.
xcka ra0 rb0 ra1 cclk_a VDDD VSS branch_sequencer_nor3
xckb ra4 rb4 ra5 cclk_b VDDD VSS branch_sequencer_nor3
xck cclk_a cclk_b CCLK VDDD VSS branch_sequencer_nand2 wn=0.6 wp=0.6

* START
* ARM is retimed by two flops on P0, so it settles 500 ps before slots 30 and
* 31. The qualifiers come from ring A bit 7 for slot 30 and ring B bit 7 for
* slot 31, both settled a slot or more ahead, so the pulse itself sets the
* NAND latch about two gates after the slot begins. ARM low clears it.
xarm1 ARM p0_d p0_n arm1 arm1_b VDDD VSS branch_sequencer_dff
xarm2 arm1 p0_d p0_n arm_r arm_r_n VDDD VSS branch_sequencer_dff
xisel SEL sel_n VDDD VSS branch_sequencer_inv
xsel0 ra7_b SEL arm_r_n slot30_en VDDD VSS branch_sequencer_nor3
xsel1 rb7_b sel_n arm_r_n slot31_en VDDD VSS branch_sequencer_nor3
xset P2 slot30_en P3 slot31_en start_set_n VDDD VSS branch_sequencer_aoi22 wn=1 wp=2  ; part of the P2 and P3 taps
xstart start_set_n start_n START VDDD VSS branch_sequencer_nand2 wn=2 wp=4  ; two line enables, about 20 fF
xstartn arm_r START start_n VDDD VSS branch_sequencer_nand2

* WIRING
cw_p0 P0 VSS 15f  ; estimated wire
cw_p1 P1 VSS 15f  ; estimated wire
cw_p2 P2 VSS 15f  ; estimated wire
cw_p3 P3 VSS 15f  ; estimated wire
cw_ena ena VSS 4f      ; estimated wire
cw_enan ena_n VSS 4f   ; estimated wire
cw_enb enb VSS 4f      ; estimated wire
cw_enbn enb_n VSS 4f   ; estimated wire
cw_run run VSS 4f      ; estimated wire
cw_runn run_n VSS 4f   ; estimated wire

.ends branch_sequencer
