* Conversion logic in the loop: rtl/ cosimulated through benches/column_logic.sv

* Every input enters the logic through a kit buffer at VDDL, whose output the bridge
* samples at half supply, and every output leaves through a kit buffer that drives
* the column line. The reset pointer runs one row ahead (ahead = 1).
.subckt logic_drive vddl vss reset_n sleep hit
+ sel0 sel1 sel2 sel3 sel4 sel5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rst0 rst1 rst2 rst3 rst4 rst5
+ pre_n ramp_rst valid code7 code6 code5 code4 code3 code2 code1 code0 others

* The 4 MHz count clock reaches the cosimulated logic alone, so it is a digital
* source. As an analog source its 2640 edges through a kit buffer made the column
* transient N times slower.
aclock vss dclock count_clock
.model count_clock d_osc cntl_array=[-1 1] freq_array=[4Meg 4Meg] init_phase=180

* inputs
xbreset reset_n vss vss vddl vddl reset_b sky130_fd_sc_hd__buf_2
xbsleep sleep vss vss vddl vddl sleep_b sky130_fd_sc_hd__buf_2
xbhit hit vss vss vddl vddl hit_b sky130_fd_sc_hd__buf_2
ainputs [reset_b sleep_b hit_b vss vss vss vss vss vss vddl]
+ [dreset dsleep dhit da6 da5 da4 da3 da2 da1 da0] input_bridge
.model input_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n

* logic
alogic [dclock dreset dsleep dhit da6 da5 da4 da3 da2 da1 da0]
+ [ds5 ds4 ds3 ds2 ds1 ds0 dw5 dw4 dw3 dw2 dw1 dw0 dr5 dr4 dr3 dr2 dr1 dr0
+ dpre dramp dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dothers] column_logic
.model column_logic d_cosim simulation="$ROOT/build/cosim/column_logic.so"

* outputs to the column, through kit buffers, and pre_n and ramp_rst through
* inverters from the inverted bits of the cosimulation top
aoutputs [ds0 ds1 ds2 ds3 ds4 ds5 dw0 dw1 dw2 dw3 dw4 dw5 dr0 dr1 dr2 dr3 dr4 dr5 dpre dramp]
+ [gs0 gs1 gs2 gs3 gs4 gs5 gw0 gw1 gw2 gw3 gw4 gw5 gr0 gr1 gr2 gr3 gr4 gr5 gpre gramp] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n
xbs0 gs0 vss vss vddl vddl sel0 sky130_fd_sc_hd__buf_2
xbs1 gs1 vss vss vddl vddl sel1 sky130_fd_sc_hd__buf_2
xbs2 gs2 vss vss vddl vddl sel2 sky130_fd_sc_hd__buf_2
xbs3 gs3 vss vss vddl vddl sel3 sky130_fd_sc_hd__buf_2
xbs4 gs4 vss vss vddl vddl sel4 sky130_fd_sc_hd__buf_2
xbs5 gs5 vss vss vddl vddl sel5 sky130_fd_sc_hd__buf_2
xbw0 gw0 vss vss vddl vddl rwl0 sky130_fd_sc_hd__buf_2
xbw1 gw1 vss vss vddl vddl rwl1 sky130_fd_sc_hd__buf_2
xbw2 gw2 vss vss vddl vddl rwl2 sky130_fd_sc_hd__buf_2
xbw3 gw3 vss vss vddl vddl rwl3 sky130_fd_sc_hd__buf_2
xbw4 gw4 vss vss vddl vddl rwl4 sky130_fd_sc_hd__buf_2
xbw5 gw5 vss vss vddl vddl rwl5 sky130_fd_sc_hd__buf_2
xbr0 gr0 vss vss vddl vddl rst0 sky130_fd_sc_hd__buf_2
xbr1 gr1 vss vss vddl vddl rst1 sky130_fd_sc_hd__buf_2
xbr2 gr2 vss vss vddl vddl rst2 sky130_fd_sc_hd__buf_2
xbr3 gr3 vss vss vddl vddl rst3 sky130_fd_sc_hd__buf_2
xbr4 gr4 vss vss vddl vddl rst4 sky130_fd_sc_hd__buf_2
xbr5 gr5 vss vss vddl vddl rst5 sky130_fd_sc_hd__buf_2
xbpre gpre vss vss vddl vddl pre_n sky130_fd_sc_hd__inv_2
xbramp gramp vss vss vddl vddl ramp_rst sky130_fd_sc_hd__inv_2

* code and flags for the post script, read at VDDL levels
aflags [dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dothers]
+ [valid code7 code6 code5 code4 code3 code2 code1 code0 others] output_bridge
.ends
