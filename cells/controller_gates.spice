* SAR and DWA controller as synthesized kit cells
.subckt controller_gates VDDD VSSD CLK RST_N READY DATA DOUT2 DOUT1 DOUT0 DONE MUP MDN LUP LDN
+ SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN

* input gates
Xin_clk CLK VSSD VSSD VDDD VDDD clk_gate sky130_fd_sc_hd__buf_1 $ x1: least load on the driving net
Xin_rst RST_N VSSD VSSD VDDD VDDD rst_gate sky130_fd_sc_hd__buf_1 $ x1: least load on the driving net
Xin_ready READY VSSD VSSD VDDD VDDD ready_gate sky130_fd_sc_hd__buf_1 $ x1: least load on the driving net
Xin_data DATA VSSD VSSD VDDD VDDD data_gate sky130_fd_sc_hd__buf_1 $ x1: least load on the driving net

* synthesized logic
Xlogic VDDD VSSD clk_gate rst_gate ready_gate data_gate
+ dout2_a dout1_a dout0_a done_a mup_a mdn_a lup_a ldn_a
+ sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a run_a sar_dwa_controller

* output buffers
Xout_dout2 dout2_a VSSD VSSD VDDD VDDD DOUT2 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_dout1 dout1_a VSSD VSSD VDDD VDDD DOUT1 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_dout0 dout0_a VSSD VSSD VDDD VDDD DOUT0 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_done done_a VSSD VSSD VDDD VDDD DONE sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_mup mup_a VSSD VSSD VDDD VDDD MUP sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_mdn mdn_a VSSD VSSD VDDD VDDD MDN sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_lup lup_a VSSD VSSD VDDD VDDD LUP sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_ldn ldn_a VSSD VSSD VDDD VDDD LDN sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel6 sel6_a VSSD VSSD VDDD VDDD SEL6 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel5 sel5_a VSSD VSSD VDDD VDDD SEL5 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel4 sel4_a VSSD VSSD VDDD VDDD SEL4 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel3 sel3_a VSSD VSSD VDDD VDDD SEL3 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel2 sel2_a VSSD VSSD VDDD VDDD SEL2 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel1 sel1_a VSSD VSSD VDDD VDDD SEL1 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_sel0 sel0_a VSSD VSSD VDDD VDDD SEL0 sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
Xout_run run_a VSSD VSSD VDDD VDDD RUN sky130_fd_sc_hd__buf_2 $ x2: drives the next stage and its wire
.ends
