clock path, release instance start and hold, sample instance start marker
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/phase_generator.spice
.include ../../spice/branch_sequencer.spice

* SUPPLIES
vdd vdd 0 {vdd}
vlow low 0 0

* RELEASE CLOCKS
* Stand-ins for the two fine lines. Both sit low, then run with the CLKB line
* starting one slot before the CLK line (the second case swaps them).
vclkr clkr_src 0 pulse(0 {vdd} 3.23n 40p 40p 210p 500p)
vclkbr clkbr_src 0 pulse(0 {vdd} 2.98n 40p 40p 210p 500p)
rclkr clkr_src CLKR 100
rclkbr clkbr_src CLKBR 100

* RELEASE CONTROLS
* Preset slot 4*5 + 2 = 22. HOLD changes once at 11 ns.
vrstr rstr 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
vhold hold 0 pulse(0 {vdd} 11n 40p 40p 100n 200n)
vhigh high 0 {vdd}

* RELEASE INSTANCE
xpgr vdd 0 CLKR CLKBR rstr high PR0 PR1 PR2 PR3 phase_generator
xseqr vdd 0 PR0 PR1 PR2 PR3 rstr high high low high hold low low GR0 GR1 GR2 GR3 GR4 GR5 GR6 GR7 GR8 GR9 GR10 GR11 GR12 GR13 GR14 GR15 GR16 GR17 GR18 GR19 GR20 GR21 GR22 GR23 GR24 GR25 GR26 GR27 GR28 GR29 GR30 GR31 cclkr startr branch_sequencer
cgr0 GR0 0 10f
cgr1 GR1 0 10f
cgr2 GR2 0 10f
cgr3 GR3 0 10f
cgr4 GR4 0 10f
cgr5 GR5 0 10f
cgr6 GR6 0 10f
cgr7 GR7 0 10f
cgr8 GR8 0 10f
cgr9 GR9 0 10f
cgr10 GR10 0 10f
cgr11 GR11 0 10f
cgr12 GR12 0 10f
cgr13 GR13 0 10f
cgr14 GR14 0 10f
cgr15 GR15 0 10f
cgr16 GR16 0 10f
cgr17 GR17 0 10f
cgr18 GR18 0 10f
cgr19 GR19 0 10f
cgr20 GR20 0 10f
cgr21 GR21 0 10f
cgr22 GR22 0 10f
cgr23 GR23 0 10f
cgr24 GR24 0 10f
cgr25 GR25 0 10f
cgr26 GR26 0 10f
cgr27 GR27 0 10f
cgr28 GR28 0 10f
cgr29 GR29 0 10f
cgr30 GR30 0 10f
cgr31 GR31 0 10f

* SAMPLE CLOCKS
vck ck_src 0 pulse(0 {vdd} 0 40p 40p 210p 500p)
vckb ckb_src 0 pulse({vdd} 0 0 40p 40p 210p 500p)
rck ck_src CK 100
rckb ckb_src CKB 100

* SAMPLE CONTROLS
* ARM rises at 4.1 ns and falls at 15 ns, SEL selects slot 30 or 31.
vrsts rsts 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
varm arm 0 pwl(0 0 4.1n 0 4.14n {vdd} 15n {vdd} 15.04n 0)
vsel sel 0 0

* SAMPLE INSTANCE
xpgs vdd 0 CK CKB rsts low PS0 PS1 PS2 PS3 phase_generator
xseqs vdd 0 PS0 PS1 PS2 PS3 rsts low low low low low arm sel GS0 GS1 GS2 GS3 GS4 GS5 GS6 GS7 GS8 GS9 GS10 GS11 GS12 GS13 GS14 GS15 GS16 GS17 GS18 GS19 GS20 GS21 GS22 GS23 GS24 GS25 GS26 GS27 GS28 GS29 GS30 GS31 cclks START branch_sequencer
cgs0 GS0 0 45f
cgs1 GS1 0 45f
cgs2 GS2 0 45f
cgs3 GS3 0 45f
cgs4 GS4 0 45f
cgs5 GS5 0 45f
cgs6 GS6 0 45f
cgs7 GS7 0 45f
cgs8 GS8 0 45f
cgs9 GS9 0 45f
cgs10 GS10 0 45f
cgs11 GS11 0 45f
cgs12 GS12 0 45f
cgs13 GS13 0 45f
cgs14 GS14 0 45f
cgs15 GS15 0 45f
cgs16 GS16 0 45f
cgs17 GS17 0 45f
cgs18 GS18 0 45f
cgs19 GS19 0 45f
cgs20 GS20 0 45f
cgs21 GS21 0 45f
cgs22 GS22 0 45f
cgs23 GS23 0 45f
cgs24 GS24 0 45f
cgs25 GS25 0 45f
cgs26 GS26 0 45f
cgs27 GS27 0 45f
cgs28 GS28 0 45f
cgs29 GS29 0 45f
cgs30 GS30 0 45f
cgs31 GS31 0 45f
ccclks cclks 0 5f
cstart START 0 20f

.tran 5p 21.5n

.control
set num_threads=1
save vdd CLKR CLKBR PR2 GR0 GR1 GR2 GR3 GR4 GR5 GR6 GR7 GR8 GR9 GR10 GR11 GR12 GR13 GR14 GR15 GR16 GR17 GR18 GR19 GR20 GR21 GR22 GR23 GR24 GR25 GR26 GR27 GR28 GR29 GR30 GR31 GS30 GS31 PS2 PS3 START arm
let case = 1
while case <= 2
  if case = 2
    alter @vclkr[pulse] = [ 0 1.8 2.98n 40p 40p 210p 500p ]
    alter @vclkbr[pulse] = [ 0 1.8 3.23n 40p 40p 210p 500p ]
    alter @vhold[pulse] = [ 1.8 0 11n 40p 40p 100n 200n ]
    alter vsel dc = 1.8
  end
  run
  meas tran v_supply avg v(vdd) from=1n to=2n
  let v_mid = v_supply/2

* FIRST BRANCH AFTER START
  meas tran first_clk when v(clkr)=$&v_mid rise=1
  meas tran first_clkb when v(clkbr)=$&v_mid rise=1
  let first_g = -1
  let first_t = 1
  let i = 0
  while i < 32
    let tg = 1
    meas tran tg when v(gr$&i)=$&v_mid rise=1 td=2n
    if tg < first_t
      let first_t = tg
      let first_g = i
    end
    let i = i + 1
  end
  let first_g_after_clk_ps = (first_t - first_clk)*1e12
  let clkb_lead_ps = (first_clk - first_clkb)*1e12

* HOLD
* Slot 22 recurs every 8 ns. A change of HOLD repeats four slots once, so the
* interval across it is 9 ns and the sequence ends four slots behind.
  meas tran s22_1 when v(gr22)=$&v_mid rise=1
  meas tran s22_2 when v(gr22)=$&v_mid rise=2
  meas tran s22_3 when v(gr22)=$&v_mid rise=3
  let interval_before_ns = (s22_2 - s22_1)*1e9
  let interval_across_ns = (s22_3 - s22_2)*1e9
  let slots_behind = (s22_3 - s22_2 - 8e-9)/250e-12

* START MARKER
  if case = 1
    meas tran slot_g when v(gs30)=$&v_mid rise=1 td=4.1n
    meas tran slot_p when v(ps2)=$&v_mid rise=1 td=\{slot_g-150e-12\}
  else
    meas tran slot_g when v(gs31)=$&v_mid rise=1 td=4.1n
    meas tran slot_p when v(ps3)=$&v_mid rise=1 td=\{slot_g-150e-12\}
  end
  meas tran start_rise when v(start)=$&v_mid rise=1
  meas tran arm_fall when v(arm)=$&v_mid fall=1
  meas tran start_fall when v(start)=$&v_mid fall=1 td=arm_fall
  let start_after_slot_pulse_ps = (start_rise - slot_p)*1e12
  let start_after_branch_pulse_ps = (start_rise - slot_g)*1e12
  let start_fall_after_arm_ns = (start_fall - arm_fall)*1e9

  if case = 1
    echo "RESULTS CLKB line one slot ahead, PRE 5, START2 1, HOLD 0 to 1, SEL 0 (slot 30)"
  else
    echo "RESULTS CLKB line one slot behind, PRE 5, START2 1, HOLD 1 to 0, SEL 1 (slot 31)"
  end
  print clkb_lead_ps first_g first_g_after_clk_ps
  print interval_before_ns interval_across_ns slots_behind
  print start_after_slot_pulse_ps start_after_branch_pulse_ps start_fall_after_arm_ns
  let case = case + 1
end
.endc
.end
