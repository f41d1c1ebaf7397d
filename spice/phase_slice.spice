.subckt phase_slice VDDA VSS BUS SUM IB S0 S1 S2 S3 S4 S5 S6 S7 R0 R1 R2 R3 R4 R5 R6 R7

* FOLLOWER BIAS
xn_ib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_fold PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_diode PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.64 l=1 ad=3.376 as=3.376 pd=23.86 ps=23.86 $ 20 uA, 1/2.75 of a branch source
xc_pb VDDA PB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ keeps bias noise off all eight followers

* BRANCHES
* Each follower idles at 55 uA and takes a 165 uA boost only in its release
* slot, which moves its pole with the summing node near 450 MHz at little power.
* The enable switch carries no DC current, so its Ron mismatch adds no offset.

* BRANCH 0
xs0 BUS S0 H0 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 30 um for a track time constant near 60 ps
xd0 H0 SB0 H0 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half the sample switch, takes back its channel charge
xsp0 SB0 S0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn0 SB0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch0 H0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 500 fF
xf0 VSS H0 F0 F0 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1 $ 20 um2 for 1.3 mV offset sigma, minimum L for the lowest Vsg
xi0 F0 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 55 uA, 32 um2 keeps bias mismatch near 0.5 mV
xb0 X0 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3 $ 165 uA boost, three branch sources, only while released
xbs0 F0 RB0 X0 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries no signal, sized for 60 mV drop at ss_cold
xe0 SUM RB0 F0 F0 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ in the follower well, carries no DC, 12 um balances Ron against 32 drains on SUM
xrp0 RB0 R0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn0 RB0 R0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h0 H0 VSS 3f $ estimated wire
cw_f0 F0 VSS 25f $ estimated wire and n-well

* BRANCH 1
xs1 BUS S1 H1 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd1 H1 SB1 H1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp1 SB1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 SB1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch1 H1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf1 VSS H1 F1 F1 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi1 F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb1 X1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs1 F1 RB1 X1 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe1 SUM RB1 F1 F1 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp1 RB1 R1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 RB1 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h1 H1 VSS 3f $ estimated wire
cw_f1 F1 VSS 25f $ estimated wire and n-well

* BRANCH 2
xs2 BUS S2 H2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd2 H2 SB2 H2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp2 SB2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 SB2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2 H2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf2 VSS H2 F2 F2 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi2 F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb2 X2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs2 F2 RB2 X2 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe2 SUM RB2 F2 F2 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp2 RB2 R2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 RB2 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h2 H2 VSS 3f $ estimated wire
cw_f2 F2 VSS 25f $ estimated wire and n-well

* BRANCH 3
xs3 BUS S3 H3 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd3 H3 SB3 H3 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp3 SB3 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 SB3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch3 H3 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf3 VSS H3 F3 F3 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi3 F3 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb3 X3 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs3 F3 RB3 X3 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe3 SUM RB3 F3 F3 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp3 RB3 R3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn3 RB3 R3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h3 H3 VSS 3f $ estimated wire
cw_f3 F3 VSS 25f $ estimated wire and n-well

* BRANCH 4
xs4 BUS S4 H4 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd4 H4 SB4 H4 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp4 SB4 S4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn4 SB4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch4 H4 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf4 VSS H4 F4 F4 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi4 F4 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb4 X4 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs4 F4 RB4 X4 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe4 SUM RB4 F4 F4 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp4 RB4 R4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn4 RB4 R4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h4 H4 VSS 3f $ estimated wire
cw_f4 F4 VSS 25f $ estimated wire and n-well

* BRANCH 5
xs5 BUS S5 H5 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd5 H5 SB5 H5 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp5 SB5 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn5 SB5 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch5 H5 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf5 VSS H5 F5 F5 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi5 F5 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb5 X5 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs5 F5 RB5 X5 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe5 SUM RB5 F5 F5 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp5 RB5 R5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn5 RB5 R5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h5 H5 VSS 3f $ estimated wire
cw_f5 F5 VSS 25f $ estimated wire and n-well

* BRANCH 6
xs6 BUS S6 H6 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd6 H6 SB6 H6 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp6 SB6 S6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn6 SB6 S6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch6 H6 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf6 VSS H6 F6 F6 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi6 F6 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb6 X6 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs6 F6 RB6 X6 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe6 SUM RB6 F6 F6 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp6 RB6 R6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn6 RB6 R6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h6 H6 VSS 3f $ estimated wire
cw_f6 F6 VSS 25f $ estimated wire and n-well

* BRANCH 7
xs7 BUS S7 H7 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xd7 H7 SB7 H7 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp7 SB7 S7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn7 SB7 S7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch7 H7 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xf7 VSS H7 F7 F7 sky130_fd_pr__pfet_01v8 w=133 l=0.15 nf=8 ad=19.29 as=24.11 pd=135.3 ps=169.1
xi7 F7 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xb7 X7 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xbs7 F7 RB7 X7 VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe7 SUM RB7 F7 F7 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrp7 RB7 R7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn7 RB7 R7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_h7 H7 VSS 3f $ estimated wire
cw_f7 F7 VSS 25f $ estimated wire and n-well

* ROW WIRES
cw_bus BUS VSS 60f $ estimated wire
cw_sum SUM VSS 20f $ estimated wire

.ends phase_slice
