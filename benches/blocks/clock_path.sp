clock path, receiver to branch sequencer, sample instance
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/clock_receiver.spice
.include ../../spice/phase_generator.spice
.include ../../spice/branch_sequencer.spice

* SUPPLIES
vddr vdd_rx 0 {vdd}
vddp vdd_pg 0 {vdd}
vdds vdd_seq 0 {vdd}
vddb vdd_bias 0 {vdd}

* CLOCK AND BIAS
* 2 GHz, 0.9 V common mode, 0.2 V swing on each side at the pins.
vclkp clkp_src 0 pulse(0.7 1.1 0 40p 40p 210p 500p)
vclkn clkn_src 0 pulse(1.1 0.7 0 40p 40p 210p 500p)
rclkp clkp_src CLKP 50
rclkn clkn_src CLKN 50
iib vdd_bias IB 20u

* RESET
* RST of the generator is released once. The sequencer gets the same release
* and then two more, 500 ps and 900 ps after a rising edge of P0.
vrstp rst_pg 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vrsts rst_seq 0 pwl(0 {vdd} 2n {vdd} 2.04n 0 13n 0 13.04n {vdd} 16.036n {vdd} 16.076n 0 22n 0 22.04n {vdd} 25.436n {vdd} 25.476n 0)
vlow low 0 0

* BLOCKS
xrx vdd_rx 0 CLKP CLKN IB CK CKB clock_receiver
xpg vdd_pg 0 CK CKB rst_pg low P0 P1 P2 P3 phase_generator
xseq vdd_seq 0 P0 P1 P2 P3 rst_seq low low low low low low low G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 CCLK START branch_sequencer

* LOADS
* Three fine-line selectors (5 fF each) and wiring on each clock phase
cck CK 0 45f
cckb CKB 0 45f
* One sample switch gate with its wiring per branch
cg0 G0 0 45f
cg1 G1 0 45f
cg2 G2 0 45f
cg3 G3 0 45f
cg4 G4 0 45f
cg5 G5 0 45f
cg6 G6 0 45f
cg7 G7 0 45f
cg8 G8 0 45f
cg9 G9 0 45f
cg10 G10 0 45f
cg11 G11 0 45f
cg12 G12 0 45f
cg13 G13 0 45f
cg14 G14 0 45f
cg15 G15 0 45f
cg16 G16 0 45f
cg17 G17 0 45f
cg18 G18 0 45f
cg19 G19 0 45f
cg20 G20 0 45f
cg21 G21 0 45f
cg22 G22 0 45f
cg23 G23 0 45f
cg24 G24 0 45f
cg25 G25 0 45f
cg26 G26 0 45f
cg27 G27 0 45f
cg28 G28 0 45f
cg29 G29 0 45f
cg30 G30 0 45f
cg31 G31 0 45f
ccclk CCLK 0 5f

.tran 5p 34n

.control
set num_threads=1
save CK CKB P0 P1 P2 P3 CCLK G0 G1 G2 G3 G4 G5 G6 G7 G8 i(vddr) i(vddp) i(vdds) rst_seq vdd_rx
run

* THRESHOLDS
meas tran v_supply avg v(vdd_rx) from=4n to=12n
let v_mid = v_supply/2
let v_hi = v_supply*0.9
let v_lo = v_supply*0.1

* CK AND CKB
meas tran ck_rise when v(ck)=$&v_mid rise=20
meas tran ckb_rise when v(ckb)=$&v_mid rise=1 td=ck_rise
meas tran ck_fall when v(ck)=$&v_mid fall=1 td=ck_rise
let ck_skew_ps = (ckb_rise - ck_rise - 250e-12)*1e12
let ck_duty_percent = (ck_fall - ck_rise)/500e-12*100

* PULSES
meas tran p0_rise when v(p0)=$&v_mid rise=1 td=6n
meas tran p0_fall when v(p0)=$&v_mid fall=1 td=p0_rise
meas tran p1_rise when v(p1)=$&v_mid rise=1 td=p0_rise
meas tran p1_fall when v(p1)=$&v_mid fall=1 td=p1_rise
meas tran p2_rise when v(p2)=$&v_mid rise=1 td=p1_rise
meas tran p2_fall when v(p2)=$&v_mid fall=1 td=p2_rise
meas tran p3_rise when v(p3)=$&v_mid rise=1 td=p2_rise
meas tran p3_fall when v(p3)=$&v_mid fall=1 td=p3_rise
meas tran p0_next when v(p0)=$&v_mid rise=1 td=p3_rise
let p0_width_ps = (p0_fall - p0_rise)*1e12
let p1_width_ps = (p1_fall - p1_rise)*1e12
let p2_width_ps = (p2_fall - p2_rise)*1e12
let p3_width_ps = (p3_fall - p3_rise)*1e12
let gap_p0_p1_ps = (p1_rise - p0_fall)*1e12
let gap_p1_p2_ps = (p2_rise - p1_fall)*1e12
let gap_p2_p3_ps = (p3_rise - p2_fall)*1e12
let gap_p3_p0_ps = (p0_next - p3_fall)*1e12

* BRANCH PULSE AND LATENCY
meas tran g0_rise when v(g0)=$&v_mid rise=1 td=6n
meas tran g0_fall when v(g0)=$&v_mid fall=1 td=g0_rise
meas tran p0_at_g0 when v(p0)=$&v_mid rise=1 td=\{g0_rise-200e-12\}
meas tran ck_at_p0 when v(ck)=$&v_mid rise=1 td=\{p0_at_g0-499e-12\}
meas tran g0_fall_hi when v(g0)=$&v_hi fall=1 td=g0_rise
meas tran g0_fall_lo when v(g0)=$&v_lo fall=1 td=g0_rise
let g0_width_ps = (g0_fall - g0_rise)*1e12
let g0_fall_time_ps = (g0_fall_lo - g0_fall_hi)*1e12
let ck_to_p0_ps = (p0_at_g0 - ck_at_p0)*1e12
let ck_to_g0_ps = (g0_rise - ck_at_p0)*1e12

* CONTROLLER CLOCK
meas tran cclk_rise when v(cclk)=$&v_mid rise=1 td=6n
meas tran cclk_fall when v(cclk)=$&v_mid fall=1 td=cclk_rise
meas tran cclk_next when v(cclk)=$&v_mid rise=1 td=cclk_fall
let cclk_period_ns = (cclk_next - cclk_rise)*1e9
let cclk_duty_percent = (cclk_fall - cclk_rise)/(cclk_next - cclk_rise)*100

* FIRST PULSES AFTER THE COMMON RESET
meas tran first_p0 when v(p0)=$&v_mid rise=1
meas tran first_p2 when v(p2)=$&v_mid rise=1
meas tran first_g0 when v(g0)=$&v_mid rise=1
meas tran first_g1 when v(g1)=$&v_mid rise=1
meas tran first_g4 when v(g4)=$&v_mid rise=1
let first_p2_after_p0_ps = (first_p2 - first_p0)*1e12
let first_g1_after_g0_ps = (first_g1 - first_g0)*1e12
let first_g4_after_g0_ps = (first_g4 - first_g0)*1e12

* POWER OVER ONE 8 NS SEQUENCE
meas tran i_rx avg i(vddr) from=4n to=12n
meas tran i_pg avg i(vddp) from=4n to=12n
meas tran i_seq avg i(vdds) from=4n to=12n
let power_receiver_mw = -i_rx*v_supply*1e3
let power_phase_generator_mw = -i_pg*v_supply*1e3
let power_sequencer_mw = -i_seq*v_supply*1e3

* RING ALIGNMENT AFTER A LATE RELEASE
* After each release the slots 4 to 8 must follow each other 250 ps apart. A
* ring one branch off would show a step of 1250 ps or 7250 ps.
meas tran rel_a when v(rst_seq)=$&v_mid fall=2
meas tran a4 when v(g4)=$&v_mid rise=1 td=rel_a
meas tran a5 when v(g5)=$&v_mid rise=1 td=a4
meas tran a6 when v(g6)=$&v_mid rise=1 td=a5
meas tran a7 when v(g7)=$&v_mid rise=1 td=a6
meas tran a8 when v(g8)=$&v_mid rise=1 td=a7
meas tran a_p0 when v(p0)=$&v_mid rise=1 td=\{rel_a-1e-9\}
let release_a_in_cycle_ps = (rel_a - a_p0)*1e12
let release_a_g4_after_cycle_ns = (a4 - a_p0)*1e9
let release_a_step_4_5_ps = (a5 - a4)*1e12
let release_a_step_5_6_ps = (a6 - a5)*1e12
let release_a_step_6_7_ps = (a7 - a6)*1e12
let release_a_step_7_8_ps = (a8 - a7)*1e12
meas tran rel_b when v(rst_seq)=$&v_mid fall=3
meas tran b4 when v(g4)=$&v_mid rise=1 td=rel_b
meas tran b5 when v(g5)=$&v_mid rise=1 td=b4
meas tran b6 when v(g6)=$&v_mid rise=1 td=b5
meas tran b7 when v(g7)=$&v_mid rise=1 td=b6
meas tran b8 when v(g8)=$&v_mid rise=1 td=b7
meas tran b_p0 when v(p0)=$&v_mid rise=1 td=\{rel_b-1e-9\}
let release_b_in_cycle_ps = (rel_b - b_p0)*1e12
let release_b_g4_after_cycle_ns = (b4 - b_p0)*1e9
let release_b_step_4_5_ps = (b5 - b4)*1e12
let release_b_step_5_6_ps = (b6 - b5)*1e12
let release_b_step_6_7_ps = (b7 - b6)*1e12
let release_b_step_7_8_ps = (b8 - b7)*1e12

* WORST SLOT STEP OVER BOTH RELEASES
let ring_step_error_ps = 0
foreach step release_a_step_4_5_ps release_a_step_5_6_ps release_a_step_6_7_ps release_a_step_7_8_ps release_b_step_4_5_ps release_b_step_5_6_ps release_b_step_6_7_ps release_b_step_7_8_ps
  let error = abs($step - 250)
  let ring_step_error_ps = error*(error gt ring_step_error_ps) + ring_step_error_ps*(error le ring_step_error_ps)
end
echo "ring_step_error_ps = $&ring_step_error_ps"

echo "RESULTS"
print ck_skew_ps ck_duty_percent
print p0_width_ps p1_width_ps p2_width_ps p3_width_ps
print gap_p0_p1_ps gap_p1_p2_ps gap_p2_p3_ps gap_p3_p0_ps
print g0_width_ps g0_fall_time_ps ck_to_p0_ps ck_to_g0_ps
print cclk_period_ns cclk_duty_percent
print first_p2_after_p0_ps first_g1_after_g0_ps first_g4_after_g0_ps
print power_receiver_mw power_phase_generator_mw power_sequencer_mw
print release_a_in_cycle_ps release_a_g4_after_cycle_ns release_a_step_4_5_ps release_a_step_5_6_ps release_a_step_6_7_ps release_a_step_7_8_ps
print release_b_in_cycle_ps release_b_g4_after_cycle_ns release_b_step_4_5_ps release_b_step_5_6_ps release_b_step_6_7_ps release_b_step_7_8_ps
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
