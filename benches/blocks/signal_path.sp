Signal path with bench slot clocks at 1 GHz

.param vdd=1.8
.param k=4
.param gcode=3
.param ts=250p edge=30p gap=20p start=0.5n
.param fin=1e9 amp=63.2m
.param settle={start+8n+k*ts}
.param tone={settle+1n}
.param win_start={tone+9n+k*ts}
.param win_stop={win_start+10/fin}

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias_mirrors.spice
.include ../../spice/input_buffer.spice
.include ../../spice/phase_slice.spice
.include ../../spice/output_transconductor.spice
.temp 27

* SUPPLIES
* One source per block, so each block's current is measured on its own.
vdd_bias vdd_bias 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vdd_slices vdd_slices 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vdd_load vdd_load 0 {vdd}

* BIAS
iref vdd_bias iref 20u
xbias vdd_bias 0 iref ib_buf ib_sl0 ib_sl1 ib_sl2 ib_sl3 ib_ota ib_clk ib_dac bias_mirrors
xclk_diode ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_diode ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TONE
* The tone starts once every branch has been sampled and released, so the first
* output excursion marks the delay in whole periods.
vrf rf_source 0 sin(1.1 {amp} {fin} {tone})
rrf rf_source rfin 50

* SIGNAL PATH
xbuffer vdd_buffer 0 rfin bus ib_buf input_buffer
xslice0 vdd_slices 0 bus sum ib_sl0 s0 s4 s8 s12 s16 s20 s24 s28 r0 r4 r8 r12 r16 r20 r24 r28 phase_slice
xslice1 vdd_slices 0 bus sum ib_sl1 s1 s5 s9 s13 s17 s21 s25 s29 r1 r5 r9 r13 r17 r21 r25 r29 phase_slice
xslice2 vdd_slices 0 bus sum ib_sl2 s2 s6 s10 s14 s18 s22 s26 s30 r2 r6 r10 r14 r18 r22 r26 r30 phase_slice
xslice3 vdd_slices 0 bus sum ib_sl3 s3 s7 s11 s15 s19 s23 s27 s31 r3 r7 r11 r15 r19 r23 r27 r31 phase_slice
xota vdd_ota 0 sum bus outp outn g0 g1 ib_ota output_transconductor
vg0 g0 0 {vdd*(gcode-2*floor(gcode/2))}
vg1 g1 0 {vdd*floor(gcode/2)}

* LOADS
rload_p vdd_load outp 200
cload_p vdd_load outp 0.3p
rload_n vdd_load outn 200
cload_n vdd_load outn 0.3p

* SAMPLE GATES
* Branch s = 4b + p tracks in slot s of the 8 ns cycle, with a {gap} gap at each end of the slot.
vsample0 sd0 0 pulse(0 {vdd} {start+0*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample0 sd0 s0 100
vsample1 sd1 0 pulse(0 {vdd} {start+1*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample1 sd1 s1 100
vsample2 sd2 0 pulse(0 {vdd} {start+2*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample2 sd2 s2 100
vsample3 sd3 0 pulse(0 {vdd} {start+3*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample3 sd3 s3 100
vsample4 sd4 0 pulse(0 {vdd} {start+4*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample4 sd4 s4 100
vsample5 sd5 0 pulse(0 {vdd} {start+5*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample5 sd5 s5 100
vsample6 sd6 0 pulse(0 {vdd} {start+6*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample6 sd6 s6 100
vsample7 sd7 0 pulse(0 {vdd} {start+7*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample7 sd7 s7 100
vsample8 sd8 0 pulse(0 {vdd} {start+8*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample8 sd8 s8 100
vsample9 sd9 0 pulse(0 {vdd} {start+9*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample9 sd9 s9 100
vsample10 sd10 0 pulse(0 {vdd} {start+10*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample10 sd10 s10 100
vsample11 sd11 0 pulse(0 {vdd} {start+11*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample11 sd11 s11 100
vsample12 sd12 0 pulse(0 {vdd} {start+12*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample12 sd12 s12 100
vsample13 sd13 0 pulse(0 {vdd} {start+13*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample13 sd13 s13 100
vsample14 sd14 0 pulse(0 {vdd} {start+14*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample14 sd14 s14 100
vsample15 sd15 0 pulse(0 {vdd} {start+15*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample15 sd15 s15 100
vsample16 sd16 0 pulse(0 {vdd} {start+16*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample16 sd16 s16 100
vsample17 sd17 0 pulse(0 {vdd} {start+17*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample17 sd17 s17 100
vsample18 sd18 0 pulse(0 {vdd} {start+18*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample18 sd18 s18 100
vsample19 sd19 0 pulse(0 {vdd} {start+19*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample19 sd19 s19 100
vsample20 sd20 0 pulse(0 {vdd} {start+20*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample20 sd20 s20 100
vsample21 sd21 0 pulse(0 {vdd} {start+21*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample21 sd21 s21 100
vsample22 sd22 0 pulse(0 {vdd} {start+22*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample22 sd22 s22 100
vsample23 sd23 0 pulse(0 {vdd} {start+23*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample23 sd23 s23 100
vsample24 sd24 0 pulse(0 {vdd} {start+24*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample24 sd24 s24 100
vsample25 sd25 0 pulse(0 {vdd} {start+25*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample25 sd25 s25 100
vsample26 sd26 0 pulse(0 {vdd} {start+26*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample26 sd26 s26 100
vsample27 sd27 0 pulse(0 {vdd} {start+27*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample27 sd27 s27 100
vsample28 sd28 0 pulse(0 {vdd} {start+28*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample28 sd28 s28 100
vsample29 sd29 0 pulse(0 {vdd} {start+29*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample29 sd29 s29 100
vsample30 sd30 0 pulse(0 {vdd} {start+30*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample30 sd30 s30 100
vsample31 sd31 0 pulse(0 {vdd} {start+31*ts+gap-edge/2} {edge} {edge} {ts-2*gap-edge} {32*ts})
rsample31 sd31 s31 100

* RELEASE ENABLES
* Branch s is released in slot s + k, modulo 32.
vrelease0 rd0 0 pulse(0 {vdd} {start+(0+k-32*floor((0+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease0 rd0 r0 100
vrelease1 rd1 0 pulse(0 {vdd} {start+(1+k-32*floor((1+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease1 rd1 r1 100
vrelease2 rd2 0 pulse(0 {vdd} {start+(2+k-32*floor((2+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease2 rd2 r2 100
vrelease3 rd3 0 pulse(0 {vdd} {start+(3+k-32*floor((3+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease3 rd3 r3 100
vrelease4 rd4 0 pulse(0 {vdd} {start+(4+k-32*floor((4+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease4 rd4 r4 100
vrelease5 rd5 0 pulse(0 {vdd} {start+(5+k-32*floor((5+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease5 rd5 r5 100
vrelease6 rd6 0 pulse(0 {vdd} {start+(6+k-32*floor((6+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease6 rd6 r6 100
vrelease7 rd7 0 pulse(0 {vdd} {start+(7+k-32*floor((7+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease7 rd7 r7 100
vrelease8 rd8 0 pulse(0 {vdd} {start+(8+k-32*floor((8+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease8 rd8 r8 100
vrelease9 rd9 0 pulse(0 {vdd} {start+(9+k-32*floor((9+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease9 rd9 r9 100
vrelease10 rd10 0 pulse(0 {vdd} {start+(10+k-32*floor((10+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease10 rd10 r10 100
vrelease11 rd11 0 pulse(0 {vdd} {start+(11+k-32*floor((11+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease11 rd11 r11 100
vrelease12 rd12 0 pulse(0 {vdd} {start+(12+k-32*floor((12+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease12 rd12 r12 100
vrelease13 rd13 0 pulse(0 {vdd} {start+(13+k-32*floor((13+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease13 rd13 r13 100
vrelease14 rd14 0 pulse(0 {vdd} {start+(14+k-32*floor((14+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease14 rd14 r14 100
vrelease15 rd15 0 pulse(0 {vdd} {start+(15+k-32*floor((15+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease15 rd15 r15 100
vrelease16 rd16 0 pulse(0 {vdd} {start+(16+k-32*floor((16+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease16 rd16 r16 100
vrelease17 rd17 0 pulse(0 {vdd} {start+(17+k-32*floor((17+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease17 rd17 r17 100
vrelease18 rd18 0 pulse(0 {vdd} {start+(18+k-32*floor((18+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease18 rd18 r18 100
vrelease19 rd19 0 pulse(0 {vdd} {start+(19+k-32*floor((19+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease19 rd19 r19 100
vrelease20 rd20 0 pulse(0 {vdd} {start+(20+k-32*floor((20+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease20 rd20 r20 100
vrelease21 rd21 0 pulse(0 {vdd} {start+(21+k-32*floor((21+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease21 rd21 r21 100
vrelease22 rd22 0 pulse(0 {vdd} {start+(22+k-32*floor((22+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease22 rd22 r22 100
vrelease23 rd23 0 pulse(0 {vdd} {start+(23+k-32*floor((23+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease23 rd23 r23 100
vrelease24 rd24 0 pulse(0 {vdd} {start+(24+k-32*floor((24+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease24 rd24 r24 100
vrelease25 rd25 0 pulse(0 {vdd} {start+(25+k-32*floor((25+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease25 rd25 r25 100
vrelease26 rd26 0 pulse(0 {vdd} {start+(26+k-32*floor((26+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease26 rd26 r26 100
vrelease27 rd27 0 pulse(0 {vdd} {start+(27+k-32*floor((27+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease27 rd27 r27 100
vrelease28 rd28 0 pulse(0 {vdd} {start+(28+k-32*floor((28+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease28 rd28 r28 100
vrelease29 rd29 0 pulse(0 {vdd} {start+(29+k-32*floor((29+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease29 rd29 r29 100
vrelease30 rd30 0 pulse(0 {vdd} {start+(30+k-32*floor((30+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease30 rd30 r30 100
vrelease31 rd31 0 pulse(0 {vdd} {start+(31+k-32*floor((31+k)/32))*ts-edge/2} {edge} {edge} {ts-edge} {32*ts})
rrelease31 rd31 r31 100

* CONTROL PARAMETERS
.csparam vdd={vdd} fin={fin} amp={amp} settle={settle} tone={tone} win_start={win_start} win_stop={win_stop}

* FOURIER PRODUCTS
bin_cos in_cos 0 v = (v(rfin)-1.1)*cos(2*pi*fin*time)
bin_sin in_sin 0 v = (v(rfin)-1.1)*sin(2*pi*fin*time)
bout_cos out_cos 0 v = v(outp,outn)*cos(2*pi*fin*time)
bout_sin out_sin 0 v = v(outp,outn)*sin(2*pi*fin*time)

* ENVELOPE FILTERS
* Two poles at 1.6 GHz on both sides take the 4 GHz slot ripple off the
* envelope marker. They delay input and output alike.
bin_f0 in_f0 0 v = v(rfin)-1.1
rin_f1 in_f0 in_f1 1k
cin_f1 in_f1 0 0.1p
bin_f2 in_f2 0 v = v(in_f1)
rin_f3 in_f2 in_f3 1k
cin_f3 in_f3 0 0.1p
bout_f0 out_f0 0 v = v(outp,outn)
rout_f1 out_f0 out_f1 1k
cout_f1 out_f1 0 0.1p
bout_f2 out_f2 0 v = v(out_f1)
rout_f3 out_f2 out_f3 1k
cout_f3 out_f3 0 0.1p

.control
set num_threads=1
save v(rfin) v(bus) v(sum) v(outp) v(outn) v(xslice0.f0) v(xota.ref) v(in_cos) v(in_sin) v(out_cos) v(out_sin) v(in_f3) v(out_f3)
save i(vdd_bias) i(vdd_buffer) i(vdd_slices) i(vdd_ota) i(vdd_load)
tran 2p $&win_stop

* LEVELS AND CURRENTS
meas tran bus_v avg v(bus) from=$&win_start to=$&win_stop
meas tran follower_v avg v(xslice0.f0) from=$&win_start to=$&win_stop
meas tran sum_v avg v(sum) from=$&win_start to=$&win_stop
meas tran ref_v avg v(xota.ref) from=$&win_start to=$&win_stop
meas tran outp_v avg v(outp) from=$&win_start to=$&win_stop
meas tran outn_v avg v(outn) from=$&win_start to=$&win_stop
meas tran i_bias avg i(vdd_bias) from=$&win_start to=$&win_stop
meas tran i_buffer avg i(vdd_buffer) from=$&win_start to=$&win_stop
meas tran i_slices avg i(vdd_slices) from=$&win_start to=$&win_stop
meas tran i_ota avg i(vdd_ota) from=$&win_start to=$&win_stop
meas tran i_load avg i(vdd_load) from=$&win_start to=$&win_stop
let vdda_ma = -1e3*(i_bias+i_buffer+i_slices+i_ota+i_load)
let bias_mw = -vdd*1e3*i_bias
let buffer_mw = -vdd*1e3*i_buffer
let slices_mw = -vdd*1e3*i_slices
let ota_mw = -vdd*1e3*(i_ota+i_load)
let vdda_mw = vdd*vdda_ma

* GAIN AND DELAY
meas tran in_c avg v(in_cos) from=$&win_start to=$&win_stop
meas tran in_s avg v(in_sin) from=$&win_start to=$&win_stop
meas tran out_c avg v(out_cos) from=$&win_start to=$&win_stop
meas tran out_s avg v(out_sin) from=$&win_start to=$&win_stop
let in_amp = 2*sqrt(in_c^2+in_s^2)
let out_amp = 2*sqrt(out_c^2+out_s^2)
let gain_db = 20*log10(out_amp/amp)
let pin_gain_db = 20*log10(out_amp/in_amp)
let phase_in = ph(in_s+j(in_c))
let phase_out = ph(out_s+j(out_c))
let period = 1/fin
let lag = (phase_in-phase_out)/(2*pi*fin)
let lag = lag-period*floor(lag/period)

* ENVELOPE MARKER
* Half the settled amplitude after the envelope filters, on the input and on
* the output after its quiet offset is removed.
meas tran out_quiet avg v(out_f3) from=$&settle to=$&tone
let in_dev = abs(v(in_f3))
let out_dev = abs(v(out_f3)-out_quiet)
let filter_gain = 1/(1+(fin*2*pi*1e3*0.1e-12)^2)
let in_mark = filter_gain*in_amp/2
let out_mark = filter_gain*out_amp/2
meas tran in_edge when in_dev=in_mark rise=1 from=$&tone
meas tran out_edge when out_dev=out_mark rise=1 from=$&tone
let coarse = out_edge-in_edge
let delay_ns = 1e9*(lag+period*floor((coarse-lag)/period+0.5))

echo "gain_db = $&gain_db"
echo "pin_gain_db = $&pin_gain_db"
let coarse_ns = 1e9*coarse
echo "envelope_delay_ns = $&coarse_ns"
echo "delay_ns = $&delay_ns"

* POLARITY
* The carrier phase and the envelope marker agree within a quarter period only
* when OUTP - OUTN follows RFIN without inversion.
let polarity = 1-2*(abs(delay_ns-coarse_ns) gt 0.25e9*period)
echo "polarity = $&polarity"
echo "bus_v = $&bus_v"
echo "follower_v = $&follower_v"
echo "sum_v = $&sum_v"
echo "ref_v = $&ref_v"
let pair_offset_mv = 1e3*(sum_v-ref_v)
echo "pair_offset_mv = $&pair_offset_mv"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "vdda_ma = $&vdda_ma"
echo "vdda_mw = $&vdda_mw"
echo "bias_mw = $&bias_mw"
echo "buffer_mw = $&buffer_mw"
echo "slices_mw = $&slices_mw"
echo "ota_mw = $&ota_mw"
.endc

.end
