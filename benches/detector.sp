phase detector balance point
* A recorded measurement that gates nothing. INB trails INA by a skew that ramps slowly over
* 80 ps, one decision per 500 ps cycle, first upwards and then downwards. The arbiter remembers
* its last decision by a few ps, so the balance is the mean of the two flips and the half
* difference is printed as hysteresis.
.param vdd=1.8 skew0=-40p rate=1m t0=1n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/phase_detector.spice

vdd vdd 0 {vdd}

* INPUTS
* Both clocks are smooth 2 GHz squares of the same shape, each through its own line-like buffer.
bsa sa 0 v = {vdd} * 0.5 * (1 + tanh(3 * sin(2 * pi * 2e9 * (time - t0))))
bsb sb 0 v = {vdd} * 0.5 * (1 + tanh(3 * sin(2 * pi * 2e9 * (time - t0 - skew0 - rate * (time - t0)))))
.subckt linebuf vdd in out
xp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1 o1 in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
c1 o1 0 5f
xp2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 out o1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends linebuf
rsa sa sa1 50
rsb sb sb1 50
xba vdd sa1 ina linebuf
xbb vdd sb1 inb linebuf

xdet vdd 0 ina inb dec phase_detector
cdec dec 0 5f
.ic v(xdet.sl)=0 v(xdet.m)={vdd}

.control
set num_threads=1

* UPWARD SWEEP
tran 2p 82n uic
meas tran up_start find v(dec) at=2n
meas tran up_end find v(dec) at=81.9n
meas tran t_up when v(dec)=0.5 rise=1 from=1.5n
* The decision behind a DEC edge was taken about 0.35 ns before it.
let up_ps = 1e12 * (-40e-12 + 1e-3 * (t_up - 1.35e-9))

* DOWNWARD SWEEP
alterparam skew0=40p
alterparam rate=-1m
reset
tran 2p 82n uic
meas tran down_start find v(dec) at=2n
meas tran down_end find v(dec) at=81.9n
meas tran t_down when v(dec)=0.5 fall=1 from=1.5n
let down_ps = 1e12 * (40e-12 - 1e-3 * (t_down - 1.35e-9))

let balance_ps = (tran1.up_ps + down_ps) / 2
let hysteresis_ps = (tran1.up_ps - down_ps) / 2
let sign_ok = (tran1.up_start lt 0.5) * (tran1.up_end gt 0.5) * (down_start gt 0.5) * (down_end lt 0.5)
print balance_ps
print hysteresis_ps
print sign_ok
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
