phase generator alone, rising-edge lines of two high times
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/phase_generator.spice

* SUPPLIES
vdd70 vdd70 0 {vdd}
vdd350 vdd350 0 {vdd}
vlow low 0 0

* LINES
* Rising edges 250 ps apart at 2 GHz with 20 ps source edges. The high time at
* half swing is 70 ps on one pair and 350 ps on the other, so the second pair
* has both lines high together for 100 ps in every slot. Both pairs sit low
* through the reset, and the CLKB line starts one slot ahead of the CLK line.
vclk70 CLK70 0 pulse(0 {vdd} 3n 20p 20p 50p 500p)
vclkb70 CLKB70 0 pulse(0 {vdd} 2.75n 20p 20p 50p 500p)
vclk350 CLK350 0 pulse(0 {vdd} 3n 20p 20p 330p 500p)
vclkb350 CLKB350 0 pulse(0 {vdd} 2.75n 20p 20p 330p 500p)
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)

* GENERATORS
x70 vdd70 0 CLK70 CLKB70 rst low P70_0 P70_1 P70_2 P70_3 phase_generator
x350 vdd350 0 CLK350 CLKB350 rst low P350_0 P350_1 P350_2 P350_3 phase_generator

* LOADS
* Sequencer gates and wire on each phase
cp70_0 P70_0 0 80f
cp70_1 P70_1 0 80f
cp70_2 P70_2 0 80f
cp70_3 P70_3 0 80f
cp350_0 P350_0 0 80f
cp350_1 P350_1 0 80f
cp350_2 P350_2 0 80f
cp350_3 P350_3 0 80f

.tran 5p 16n

.control
set num_threads=1
save P70_0 P70_1 P70_2 P70_3 P350_0 P350_1 P350_2 P350_3 i(vdd70) i(vdd350) vdd70
run

* THRESHOLDS
meas tran v_supply avg v(vdd70) from=6n to=14n
let v_mid = v_supply/2

foreach high 70 350

* FIRST PULSE
* The CLKB edge at 2.75 ns must give nothing, and the CLK edge at 3 ns must give P0.
  let first_0 = 1
  let first_1 = 0
  let first_2 = 0
  let first_3 = 0
  meas tran first_0 when v(P{$high}_0)=$&v_mid rise=1
  meas tran first_1 when v(P{$high}_1)=$&v_mid rise=1
  meas tran first_2 when v(P{$high}_2)=$&v_mid rise=1
  meas tran first_3 when v(P{$high}_3)=$&v_mid rise=1
  let first_p0_delay_ps = (first_0 - 3.01e-9)*1e12
  let first_order_ok = (first_0 lt first_1) and (first_1 lt first_2) and (first_2 lt first_3)
  echo "first_p0_delay_ps_{$high} = $&first_p0_delay_ps"
  echo "first_order_ok_{$high} = $&first_order_ok"

* SEQUENCE
* Eight cycles of P0 to P3 from 6 ns. Each rising edge must follow the one of
* the phase before by one slot within 10 ps, each phase must repeat after one
* cycle, swing rail to rail within 10 %, and end before the next one starts.
  let start = 1
  meas tran start when v(P{$high}_0)=$&v_mid rise=1 td=6n
  let previous = start
  let step_error_ps = 0
  let min_high = v_supply
  let max_low = 0
  let min_width_ps = 1e3
  let max_width_ps = 0
  let min_gap_ps = 1e3
  let max_gap_ps = 0
  let fall_before = 0
  repeat 8
    foreach phase 1 2 3 0
      let edge = 1
      let edge_fall = 1
      meas tran edge when v(P{$high}_$phase)=$&v_mid rise=1 td=$&previous
      meas tran edge_fall when v(P{$high}_$phase)=$&v_mid fall=1 td=$&edge
      let step = (edge - previous)*1e12
      let error = abs(step - 250)
      let step_error_ps = error*(error gt step_error_ps) + step_error_ps*(error le step_error_ps)
      let width = (edge_fall - edge)*1e12
      let min_width_ps = width*(width lt min_width_ps) + min_width_ps*(width ge min_width_ps)
      let max_width_ps = width*(width gt max_width_ps) + max_width_ps*(width le max_width_ps)
      if fall_before > 0
        let gap = (edge - fall_before)*1e12
        let min_gap_ps = gap*(gap lt min_gap_ps) + min_gap_ps*(gap ge min_gap_ps)
        let max_gap_ps = gap*(gap gt max_gap_ps) + max_gap_ps*(gap le max_gap_ps)
      end
      let fall_before = edge_fall
      let top_to = edge + 150e-12
      let top = 0
      meas tran top max v(P{$high}_$phase) from=$&edge to=$&top_to
      let min_high = top*(top lt min_high) + min_high*(top ge min_high)
      let low_from = edge + 350e-12
      let low_to = edge + 900e-12
      let bottom = v_supply
      meas tran bottom max v(P{$high}_$phase) from=$&low_from to=$&low_to
      let max_low = bottom*(bottom gt max_low) + max_low*(bottom le max_low)
      let previous = edge
    end
  end

  let period_error_ps = 0
  foreach phase 0 1 2 3
    let first_edge = 0
    let last_edge = 1
    meas tran first_edge when v(P{$high}_$phase)=$&v_mid rise=1 td=6n
    meas tran last_edge when v(P{$high}_$phase)=$&v_mid rise=9 td=6n
    let error = abs((last_edge - first_edge)*1e12/8 - 1000)
    let period_error_ps = error*(error gt period_error_ps) + period_error_ps*(error le period_error_ps)
  end
  let min_high_fraction = min_high/v_supply
  let max_low_fraction = max_low/v_supply

  echo "step_error_ps_{$high} = $&step_error_ps"
  echo "period_error_ps_{$high} = $&period_error_ps"
  echo "min_high_fraction_{$high} = $&min_high_fraction"
  echo "max_low_fraction_{$high} = $&max_low_fraction"
  echo "min_width_ps_{$high} = $&min_width_ps"
  echo "max_width_ps_{$high} = $&max_width_ps"
  echo "min_gap_ps_{$high} = $&min_gap_ps"
  echo "max_gap_ps_{$high} = $&max_gap_ps"
  let pass = (step_error_ps le 10) and (period_error_ps le 10) and (min_high_fraction ge 0.9) and (max_low_fraction le 0.1) and (min_gap_ps gt 0) and first_order_ok
  echo "pass_{$high} = $&pass"

* SUPPLY
  meas tran i_supply avg i(vdd{$high}) from=6n to=14n
  let supply_current_ma = -i_supply*1e3
  echo "supply_current_ma_{$high} = $&supply_current_ma"
end

shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
