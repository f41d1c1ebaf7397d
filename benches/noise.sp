Input-referred noise at 1 GHz, track and hold estimate

.param vdd=1.8
.param fin=1e9 fs=4e9

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_mirrors.spice
.include ../spice/input_buffer.spice
.include ../spice/phase_slice.spice
.include ../spice/output_transconductor.spice
.option sparse

* ESTIMATE
* ngspice devices are silent in transient, so this is an estimate from .noise.
* The held part is the noise on the hold node in track, integrated to 200 GHz
* (kT/C of the switch and the buffer together), sampled at 4 GS/s and spread
* over the 2 GHz Nyquist band. The hold sinc then acts on it and on the signal
* alike. The release part (follower, its source, the enable switch, the
* transconductor and the loads) is taken in hold with the sample switch open,
* and is referred through the signal gain including the sinc. The 50 ohm source
* is made noiseless, so the figure excludes it. The sum is formed by the post
* script from the terms printed here.

* SUPPLIES
vdda vdda 0 {vdd}

* BIAS
iref vdda iref 20u
xbias vdda 0 iref ib_buf ib_sl0 ib_sl1 ib_sl2 ib_sl3 ib_ota ib_clk ib_dac bias_mirrors
xclk_diode ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_diode ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT
vrf rf_source 0 dc 1.1 ac 1
rrf rf_source rfin 50 noisy=0

* SIGNAL PATH
* Branch 0 of phase 0 tracks and is released at once, every other branch is idle.
xbuffer vdda 0 rfin bus ib_buf input_buffer
xslice0 vdda 0 bus sum ib_sl0 s0 0 0 0 0 0 0 0 r0 0 0 0 0 0 0 0 phase_slice
xslice1 vdda 0 bus sum ib_sl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phase_slice
xslice2 vdda 0 bus sum ib_sl2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phase_slice
xslice3 vdda 0 bus sum ib_sl3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phase_slice
xota vdda 0 sum bus outp outn g0 g1 ib_ota output_transconductor
vsample s0 0 {vdd}
vrelease r0 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* LOADS
rload_p vdda outp 200
cload_p vdda outp 0.3p
rload_n vdda outn 200
cload_n vdda outn 0.3p

.csparam fin={fin} fs={fs}

.control
set num_threads=1

* SIGNAL GAINS IN TRACK
ac lin 1 $&fin $&fin
let hold_gain = mag(v(xslice0.h0)/v(rfin))
let path_gain = mag((v(outp)-v(outn))/v(rfin))
set hold_gain = $&hold_gain
set path_gain = $&path_gain

* HELD PART
noise v(xslice0.h0) vrf dec 20 1e6 2e11
let held_uv = 1e6*onoise_total
set held_uv = $&held_uv

* RELEASE PART
alter vsample dc=0
noise v(outp,outn) vrf lin 1 $&fin $&fin
setplot noise3
let release_out = onoise_spectrum

* TERMS FOR THE POST SCRIPT
let release_out_nv = 1e9*release_out
echo "held_uv = $held_uv"
echo "hold_gain = $hold_gain"
echo "path_gain = $path_gain"
echo "release_out_nv = $&release_out_nv"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
