.subckt banlag_clock VDDD VSS CLKP CLKN IB_CLK IB_DAC RST_S CCLK DEC ARM SEL SELB RRST START2 PRE0 PRE1 PRE2 HOLD CAL_EN F0 F1 F2 F3 F4 T0 T1 T2 T3 T4 T5 T6 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31

* CLOCK RECEIVER
xreceiver VDDD VSS CLKP CLKN IB_CLK CK CKB clock_receiver

* SAMPLE SIDE
xgen_s VDDD VSS CK CKB RST_S VSS PS0 PS1 PS2 PS3 phase_generator
xseq_s VDDD VSS PS0 PS1 PS2 PS3 RST_S VSS VSS VSS VSS VSS ARM SEL S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 CCLK_S START branch_sequencer

* RELEASE LINES AND REPLICA
xline_a VDDD VSS CK CKB SEL START F0 F1 F2 F3 F4 VSS VSS VBN VBP LINE_A fine_delay_line
xline_b VDDD VSS CK CKB SELB START F0 F1 F2 F3 F4 VSS VSS VBN VBP LINE_B fine_delay_line
xline_r VDDD VSS CK CKB VSS CAL_EN VDDD VDDD VDDD VDDD VDDD VDDD VDDD VBN VBP LINE_R fine_delay_line
xdac VDDD VSS IB_DAC T0 T1 T2 T3 T4 T5 T6 VBN VBP bias_dac
xdetector VDDD VSS LINE_R LINE_A DEC phase_detector

* RELEASE SIDE
xgen_r VDDD VSS LINE_A LINE_B RRST START2 PR0 PR1 PR2 PR3 phase_generator
xseq_r VDDD VSS PR0 PR1 PR2 PR3 RRST START2 PRE0 PRE1 PRE2 HOLD VSS VSS R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 CCLK_R START_R branch_sequencer

* CONTROLLER CLOCK
xbuf_cclk CCLK_S VSS VSS VDDD VDDD CCLK sky130_fd_sc_hd__buf_2
.ends banlag_clock

.subckt banlag_control VDDD VSS CCLK DEC RSTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 LOAD GAIN0 GAIN1 TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TRIM_USE TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 TRIM_OUT6 CAL_DONE CAL_FAIL ERR GQ0 GQ1 ARM SEL SELB RRST START2 PRE0 PRE1 PRE2 HOLD CAL_EN F0 F1 F2 F3 F4 T0 T1 T2 T3 T4 T5 T6

* Vectors run from the most significant bit down, as d_cosim expects.
actrl_in [DEC TRIM_USE TRIM_IN6 TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 GAIN1 GAIN0 LOAD CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RSTN CCLK] [DEC_D TRIM_USE_D TRIM_IN6_D TRIM_IN5_D TRIM_IN4_D TRIM_IN3_D TRIM_IN2_D TRIM_IN1_D TRIM_IN0_D GAIN1_D GAIN0_D LOAD_D CODE9_D CODE8_D CODE7_D CODE6_D CODE5_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D RSTN_D CCLK_D] banlag_ctrl_in
actrl [DEC_D TRIM_USE_D TRIM_IN6_D TRIM_IN5_D TRIM_IN4_D TRIM_IN3_D TRIM_IN2_D TRIM_IN1_D TRIM_IN0_D GAIN1_D GAIN0_D LOAD_D CODE9_D CODE8_D CODE7_D CODE6_D CODE5_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D RSTN_D CCLK_D] [CAL_EN_Q HOLD_Q START2_Q PRE2_Q PRE1_Q PRE0_Q RRST_Q ARM_Q SELB_Q SEL_Q F4_Q F3_Q F2_Q F1_Q F0_Q GQ1_Q GQ0_Q ERR_Q CAL_FAIL_Q CAL_DONE_Q TRIM_OUT6_Q TRIM_OUT5_Q TRIM_OUT4_Q TRIM_OUT3_Q TRIM_OUT2_Q TRIM_OUT1_Q TRIM_OUT0_Q T6_Q T5_Q T4_Q T3_Q T2_Q T1_Q T0_Q] null banlag_ctrl_sim
adelay_cal_en CAL_EN_Q CAL_EN_QD banlag_ctrl_q
adelay_hold HOLD_Q HOLD_QD banlag_ctrl_q
adelay_start2 START2_Q START2_QD banlag_ctrl_q
adelay_pre2 PRE2_Q PRE2_QD banlag_ctrl_q
adelay_pre1 PRE1_Q PRE1_QD banlag_ctrl_q
adelay_pre0 PRE0_Q PRE0_QD banlag_ctrl_q
adelay_rrst RRST_Q RRST_QD banlag_ctrl_q
adelay_arm ARM_Q ARM_QD banlag_ctrl_q
adelay_selb SELB_Q SELB_QD banlag_ctrl_q
adelay_sel SEL_Q SEL_QD banlag_ctrl_q
adelay_f4 F4_Q F4_QD banlag_ctrl_q
adelay_f3 F3_Q F3_QD banlag_ctrl_q
adelay_f2 F2_Q F2_QD banlag_ctrl_q
adelay_f1 F1_Q F1_QD banlag_ctrl_q
adelay_f0 F0_Q F0_QD banlag_ctrl_q
adelay_gq1 GQ1_Q GQ1_QD banlag_ctrl_q
adelay_gq0 GQ0_Q GQ0_QD banlag_ctrl_q
adelay_err ERR_Q ERR_QD banlag_ctrl_q
adelay_cal_fail CAL_FAIL_Q CAL_FAIL_QD banlag_ctrl_q
adelay_cal_done CAL_DONE_Q CAL_DONE_QD banlag_ctrl_q
adelay_trim_out6 TRIM_OUT6_Q TRIM_OUT6_QD banlag_ctrl_q
adelay_trim_out5 TRIM_OUT5_Q TRIM_OUT5_QD banlag_ctrl_q
adelay_trim_out4 TRIM_OUT4_Q TRIM_OUT4_QD banlag_ctrl_q
adelay_trim_out3 TRIM_OUT3_Q TRIM_OUT3_QD banlag_ctrl_q
adelay_trim_out2 TRIM_OUT2_Q TRIM_OUT2_QD banlag_ctrl_q
adelay_trim_out1 TRIM_OUT1_Q TRIM_OUT1_QD banlag_ctrl_q
adelay_trim_out0 TRIM_OUT0_Q TRIM_OUT0_QD banlag_ctrl_q
adelay_t6 T6_Q T6_QD banlag_ctrl_q
adelay_t5 T5_Q T5_QD banlag_ctrl_q
adelay_t4 T4_Q T4_QD banlag_ctrl_q
adelay_t3 T3_Q T3_QD banlag_ctrl_q
adelay_t2 T2_Q T2_QD banlag_ctrl_q
adelay_t1 T1_Q T1_QD banlag_ctrl_q
adelay_t0 T0_Q T0_QD banlag_ctrl_q
actrl_out [CAL_EN_QD HOLD_QD START2_QD PRE2_QD PRE1_QD PRE0_QD RRST_QD ARM_QD SELB_QD SEL_QD F4_QD F3_QD F2_QD F1_QD F0_QD GQ1_QD GQ0_QD ERR_QD CAL_FAIL_QD CAL_DONE_QD TRIM_OUT6_QD TRIM_OUT5_QD TRIM_OUT4_QD TRIM_OUT3_QD TRIM_OUT2_QD TRIM_OUT1_QD TRIM_OUT0_QD T6_QD T5_QD T4_QD T3_QD T2_QD T1_QD T0_QD] [CAL_EN_A HOLD_A START2_A PRE2_A PRE1_A PRE0_A RRST_A ARM_A SELB_A SEL_A F4_A F3_A F2_A F1_A F0_A GQ1_A GQ0_A ERR_A CAL_FAIL_A CAL_DONE_A TRIM_OUT6_A TRIM_OUT5_A TRIM_OUT4_A TRIM_OUT3_A TRIM_OUT2_A TRIM_OUT1_A TRIM_OUT0_A T6_A T5_A T4_A T3_A T2_A T1_A T0_A] banlag_ctrl_out

* Kit buffers give every controller output real CMOS drive.
xbuf_cal_en CAL_EN_A VSS VSS VDDD VDDD CAL_EN sky130_fd_sc_hd__buf_2
xbuf_hold HOLD_A VSS VSS VDDD VDDD HOLD sky130_fd_sc_hd__buf_2
xbuf_start2 START2_A VSS VSS VDDD VDDD START2 sky130_fd_sc_hd__buf_2
xbuf_pre2 PRE2_A VSS VSS VDDD VDDD PRE2 sky130_fd_sc_hd__buf_2
xbuf_pre1 PRE1_A VSS VSS VDDD VDDD PRE1 sky130_fd_sc_hd__buf_2
xbuf_pre0 PRE0_A VSS VSS VDDD VDDD PRE0 sky130_fd_sc_hd__buf_2
xbuf_rrst RRST_A VSS VSS VDDD VDDD RRST sky130_fd_sc_hd__buf_2
xbuf_arm ARM_A VSS VSS VDDD VDDD ARM sky130_fd_sc_hd__buf_2
xbuf_selb SELB_A VSS VSS VDDD VDDD SELB sky130_fd_sc_hd__buf_2
xbuf_sel SEL_A VSS VSS VDDD VDDD SEL sky130_fd_sc_hd__buf_2
xbuf_f4 F4_A VSS VSS VDDD VDDD F4 sky130_fd_sc_hd__buf_2
xbuf_f3 F3_A VSS VSS VDDD VDDD F3 sky130_fd_sc_hd__buf_2
xbuf_f2 F2_A VSS VSS VDDD VDDD F2 sky130_fd_sc_hd__buf_2
xbuf_f1 F1_A VSS VSS VDDD VDDD F1 sky130_fd_sc_hd__buf_2
xbuf_f0 F0_A VSS VSS VDDD VDDD F0 sky130_fd_sc_hd__buf_2
xbuf_gq1 GQ1_A VSS VSS VDDD VDDD GQ1 sky130_fd_sc_hd__buf_2
xbuf_gq0 GQ0_A VSS VSS VDDD VDDD GQ0 sky130_fd_sc_hd__buf_2
xbuf_err ERR_A VSS VSS VDDD VDDD ERR sky130_fd_sc_hd__buf_2
xbuf_cal_fail CAL_FAIL_A VSS VSS VDDD VDDD CAL_FAIL sky130_fd_sc_hd__buf_2
xbuf_cal_done CAL_DONE_A VSS VSS VDDD VDDD CAL_DONE sky130_fd_sc_hd__buf_2
xbuf_trim_out6 TRIM_OUT6_A VSS VSS VDDD VDDD TRIM_OUT6 sky130_fd_sc_hd__buf_2
xbuf_trim_out5 TRIM_OUT5_A VSS VSS VDDD VDDD TRIM_OUT5 sky130_fd_sc_hd__buf_2
xbuf_trim_out4 TRIM_OUT4_A VSS VSS VDDD VDDD TRIM_OUT4 sky130_fd_sc_hd__buf_2
xbuf_trim_out3 TRIM_OUT3_A VSS VSS VDDD VDDD TRIM_OUT3 sky130_fd_sc_hd__buf_2
xbuf_trim_out2 TRIM_OUT2_A VSS VSS VDDD VDDD TRIM_OUT2 sky130_fd_sc_hd__buf_2
xbuf_trim_out1 TRIM_OUT1_A VSS VSS VDDD VDDD TRIM_OUT1 sky130_fd_sc_hd__buf_2
xbuf_trim_out0 TRIM_OUT0_A VSS VSS VDDD VDDD TRIM_OUT0 sky130_fd_sc_hd__buf_2
xbuf_t6 T6_A VSS VSS VDDD VDDD T6 sky130_fd_sc_hd__buf_2
xbuf_t5 T5_A VSS VSS VDDD VDDD T5 sky130_fd_sc_hd__buf_2
xbuf_t4 T4_A VSS VSS VDDD VDDD T4 sky130_fd_sc_hd__buf_2
xbuf_t3 T3_A VSS VSS VDDD VDDD T3 sky130_fd_sc_hd__buf_2
xbuf_t2 T2_A VSS VSS VDDD VDDD T2 sky130_fd_sc_hd__buf_2
xbuf_t1 T1_A VSS VSS VDDD VDDD T1 sky130_fd_sc_hd__buf_2
xbuf_t0 T0_A VSS VSS VDDD VDDD T0 sky130_fd_sc_hd__buf_2
.ends banlag_control

.subckt banlag_top RFIN CLKP CLKN OUTP OUTN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 LOAD GAIN0 GAIN1 RSTN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TRIM_USE TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 TRIM_OUT6 CAL_DONE CAL_FAIL ERR VDDA VDDD VSS

* BIAS
xbias VDDA VSS IREF IB_BUF IB_SL0 IB_SL1 IB_SL2 IB_SL3 IB_OTA IB_CLK IB_DAC bias_mirrors

* SIGNAL PATH
xbuffer VDDA VSS RFIN BUS IB_BUF input_buffer
xslice0 VDDA VSS BUS SUM IB_SL0 S0 S4 S8 S12 S16 S20 S24 S28 R0 R4 R8 R12 R16 R20 R24 R28 phase_slice
xslice1 VDDA VSS BUS SUM IB_SL1 S1 S5 S9 S13 S17 S21 S25 S29 R1 R5 R9 R13 R17 R21 R25 R29 phase_slice
xslice2 VDDA VSS BUS SUM IB_SL2 S2 S6 S10 S14 S18 S22 S26 S30 R2 R6 R10 R14 R18 R22 R26 R30 phase_slice
xslice3 VDDA VSS BUS SUM IB_SL3 S3 S7 S11 S15 S19 S23 S27 S31 R3 R7 R11 R15 R19 R23 R27 R31 phase_slice
xgm VDDA VSS SUM BUS OUTP OUTN GQ0 GQ1 IB_OTA output_transconductor

* CLOCK, CALIBRATION AND CONTROL
* RSTN resets the sample side directly, because it runs the controller's clock.
xrstinv RSTN VSS VSS VDDD VDDD RST_S sky130_fd_sc_hd__inv_2
xclock VDDD VSS CLKP CLKN IB_CLK IB_DAC RST_S CCLK DEC ARM SEL SELB RRST START2 PRE0 PRE1 PRE2 HOLD CAL_EN F0 F1 F2 F3 F4 T0 T1 T2 T3 T4 T5 T6 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 banlag_clock
xcontrol VDDD VSS CCLK DEC RSTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 LOAD GAIN0 GAIN1 TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TRIM_USE TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 TRIM_OUT6 CAL_DONE CAL_FAIL ERR GQ0 GQ1 ARM SEL SELB RRST START2 PRE0 PRE1 PRE2 HOLD CAL_EN F0 F1 F2 F3 F4 T0 T1 T2 T3 T4 T5 T6 banlag_control
.ends banlag_top
