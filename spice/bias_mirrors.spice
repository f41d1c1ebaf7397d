.subckt bias_mirrors VDDA VSS IREF IB_BUF IB_SL0 IB_SL1 IB_SL2 IB_SL3 IB_OTA IB_CLK IB_DAC

* REFERENCE
xn_ref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_fold PG IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS SELF-CASCODE REFERENCE
* The cascode device is four times wider than the bottom device, so the bottom
* device keeps about 0.3 V and one reference current biases both gates.
xp_ref_bot XR PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ref_cas PG PG XR VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc_pg VDDA PG sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* OUTPUTS
xp_buf_bot XBUF PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_buf_cas IB_BUF PG XBUF VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_sl0_bot XSL0 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_sl0_cas IB_SL0 PG XSL0 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_sl1_bot XSL1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_sl1_cas IB_SL1 PG XSL1 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_sl2_bot XSL2 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_sl2_cas IB_SL2 PG XSL2 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_sl3_bot XSL3 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_sl3_cas IB_SL3 PG XSL3 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_ota_bot XOTA PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ota_cas IB_OTA PG XOTA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_clk_bot XCLK PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_clk_cas IB_CLK PG XCLK VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_dac_bot XDAC PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_dac_cas IB_DAC PG XDAC VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends bias_mirrors
