.subckt output_transconductor VDDA VSS SUM BUS OUTP OUTN G0 G1 IB

* BIAS
xn_ib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_fold PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_diode PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.64 l=1 ad=3.376 as=3.376 pd=23.86 ps=23.86
xc_ib IB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_pb VDDA PB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BUS LEVEL FILTER
xr_bus BUS BF VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kohm, corner near 1 MHz with 1 pF
xc_bf BF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* REFERENCE FOLLOWER
* Half a released branch follower at half its current, so both pair gates sit
* at the same level. The boost part keeps a series device like the branch's
* boost switch. The 2 pF on its output keeps its noise out of the pair at 1 GHz.
xf_ref VSS BF REF REF sky130_fd_pr__pfet_01v8 w=66.5 l=0.15 nf=4 ad=9.643 as=14.46 pd=67.66 ps=101.5 $ half of the 20 um2 branch follower
xi_ref REF PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half a branch source
xb_ref XB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ half a branch boost
xbs_ref REF VSS XB VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the boost switch, always on
xc_ref REF VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* PAIR SEGMENTS
* Segment 0 is always on, G0 adds segment 1 and G1 adds segments 2 and 3.
xa0 OUTN SUM T0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 um raises gm/Id at 225 uA a side
xb0 OUTP REF T0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs0 T0 VDDA M0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xt0 M0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.3 $ 450 uA, 22.5 x IB
xa1 OUTN SUM T1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xb1 OUTP REF T1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs1 T1 G0 M1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xt1 M1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.3
xa2 OUTN SUM T2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xb2 OUTP REF T2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs2 T2 G1 M2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xt2 M2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.3
xa3 OUTN SUM T3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xb3 OUTP REF T3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs3 T3 G1 M3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xt3 M3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.3

* WIRES
cw_outp OUTP VSS 20f $ estimated wire
cw_outn OUTN VSS 20f $ estimated wire
cw_ref REF VSS 10f $ estimated wire

.ends output_transconductor
