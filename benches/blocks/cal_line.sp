fine delay line and bias DAC at three trim codes
.param vdd=1.8 trim=64
.csparam vdd_value={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias_dac.spice
.include ../../spice/fine_delay_line.spice

.param b0={floor(trim/1)-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)} b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)-2*floor(trim/16)} b4={floor(trim/16)-2*floor(trim/32)} b5={floor(trim/32)-2*floor(trim/64)}
.param b6={floor(trim/64)-2*floor(trim/128)}

vdd vdd 0 {vdd}

* CLOCK
* 2 GHz pair with 40 ps source edges, sharpened through two inverters as from the clock receiver.
.subckt ckbuf vdd in out
xp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 o1 in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ckbuf
vck ckr 0 pulse(0 {vdd} 0.2n 40p 40p 210p 500p)
vckb ckbr 0 pulse({vdd} 0 0.2n 40p 40p 210p 500p)
xck vdd ckr ck ckbuf
xckb vdd ckbr ckb ckbuf

* CONTROLS
* EN rises while CK is high, so the first edge through is the CK rise at 1.27 ns.
ven en 0 pwl(0 0 0.9n 0 0.95n {vdd})
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}
vt5 t5 0 {vdd*b5}
vt6 t6 0 {vdd*b6}
iib vdd ib 20u

* BLOCKS
* Line z runs at F = 0, line f at F = 31 and line r, the replica, with all 64 units.
xdac vdd 0 ib t0 t1 t2 t3 t4 t5 t6 vbn vbp bias_dac
xz vdd 0 ck ckb 0 en 0 0 0 0 0 0 0 vbn vbp outz fine_delay_line
xf vdd 0 ck ckb 0 en vdd vdd vdd vdd vdd 0 0 vbn vbp outf fine_delay_line
xr vdd 0 ck ckb 0 en vdd vdd vdd vdd vdd vdd vdd vbn vbp outr fine_delay_line
cz outz 0 15f
cf outf 0 15f
cr outr 0 15f

.control
set num_threads=1
let best_err = 1
let trim_500 = -1
foreach code 0 64 127
  alterparam trim = $code
  reset
  tran 2p 9n
  echo trim = $code

  * Edge 6 of every line comes from the CK rise 2.5 ns after the first one passed.
  meas tran ck_first when v(ck)=0.9 rise=1 from=1.2n
  meas tran tz when v(outz)=0.9 rise=6 from=1.2n
  meas tran z_min min v(outz) from=6n to=9n
  meas tran z_max max v(outz) from=6n to=9n
  meas tran f_min min v(outf) from=6n to=9n
  meas tran f_max max v(outf) from=6n to=9n
  meas tran r_min min v(outr) from=6n to=9n
  meas tran r_max max v(outr) from=6n to=9n
  meas tran idd avg i(vdd) from=6n to=9n
  let t0_ns = 1e9 * (tz - ck_first - 2.5e-9)
  let survive_z = (z_max - z_min) gt 0.8 * $&vdd_value
  let survive_f = (f_max - f_min) gt 0.8 * $&vdd_value
  let survive_r = (r_max - r_min) gt 0.8 * $&vdd_value
  print t0_ns
  print survive_z
  print survive_f
  print survive_r
  if survive_f
    meas tran tf when v(outf)=0.9 rise=6 from=1.2n
    let unit_ps = 1e12 * (tf - tz) / 31
    print unit_ps
  end
  if survive_r
    meas tran tr when v(outr)=0.9 rise=6 from=1.2n
    let t64_ps = 1e12 * (tr - tz)
    print t64_ps
  end
end
.endc
.end
