release lines A and B on complementary clocks, skew of their rising edges
.param vdd=1.8
.csparam half={vdd/2}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias_dac.spice
.include ../../spice/fine_delay_line.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib 20u
vt6 t6 0 {vdd}

* CLOCKS
* Ideal complementary 2 GHz pair, so any skew left between the lines is their own.
vck ck 0 pulse(0 {vdd} 0.2n 30p 30p 220p 500p)
vckb ckb 0 pulse({vdd} 0 0.2n 30p 30p 220p 500p)
ven en 0 pwl(0 0 0.9n 0 0.95n {vdd})

* LINES
* Line A takes CK (SEL low) and line B takes CKB (SEL high), as for an even code, at the reset
* trim and F = 0.
xdac vdd 0 ib 0 0 0 0 0 0 t6 vbn vbp bias_dac
xa vdd 0 ck ckb 0 en 0 0 0 0 0 0 0 vbn vbp outa fine_delay_line
xb vdd 0 ck ckb vdd en 0 0 0 0 0 0 0 vbn vbp outb fine_delay_line
ca outa 0 15f  ; estimated wire to the release generator
cb outb 0 15f

.control
set num_threads=1
tran 2p 7n

* The fifth rising edge of line A after 2 ns, and the first of line B after it.
meas tran ta when v(outa)=$&half rise=5 from=2n
meas tran tb when v(outb)=$&half rise=1 from=$&ta
let skew_ps = 1e12*(tb - ta) - 250
echo "skew_ps = $&skew_ps"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
