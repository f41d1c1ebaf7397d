.subckt input_buffer VDDA VSS RFIN BUS IB

* FOLLOWER
xm_follower VDDA RFIN BUS VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=49.3 as=46.4 pd=349.9 ps=329.3 $ wide for low Vgs, so BUS keeps 0.3 V at ss_cold

* SINK REFERENCE
* Self-cascode from one current. The cascode is five times the W/L of the bottom
* device, so the bottom device sits near 0.15 V and the sink leaves the bus low.
xm_ref_bot XR IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ref_cas IB IB XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc_ib IB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filters mirror noise, which the 90x ratio multiplies

* SINK, 90 x 20 uA
xm_sink_bot XS IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=90 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sink_cas BUS IB XS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=90 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends input_buffer
