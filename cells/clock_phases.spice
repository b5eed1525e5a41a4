* Non-overlapping phases, early copies and SAR comparator clock, built from kit cells
.subckt clock_phases VDDD VSSD CLK READY DONE SETTLED PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMPCLK

* clock input
xclkin CLK VSSD VSSD VDDD VDDD clk_n sky130_fd_sc_hd__inv_2
xclkbuf clk_n VSSD VSSD VDDD VDDD clk_p sky130_fd_sc_hd__inv_2

* cross-coupled NOR pair
* Each phase may rise only after the other's buffered output has fallen,
* so the non-overlap includes the output buffers and their load.
xnor1 clk_n PH2 VSSD VSSD VDDD VDDD raw1 sky130_fd_sc_hd__nor2_1
xnor2 clk_p PH1 VSSD VSSD VDDD VDDD raw2 sky130_fd_sc_hd__nor2_1

* phase 1 chain
xa1 raw1 VSSD VSSD VDDD VDDD a1n sky130_fd_sc_hd__inv_1
xa1c a1n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 10 um square unit: about 1 ns a stage pair at tt
xa2 a1n VSSD VSSD VDDD VDDD early1 sky130_fd_sc_hd__inv_1
xb1 early1 VSSD VSSD VDDD VDDD b1n sky130_fd_sc_hd__inv_1
xb1c b1n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2 b1n VSSD VSSD VDDD VDDD late1 sky130_fd_sc_hd__inv_1

* phase 2 chain
xa3 raw2 VSSD VSSD VDDD VDDD a2n sky130_fd_sc_hd__inv_1
xa3c a2n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xa4 a2n VSSD VSSD VDDD VDDD early2 sky130_fd_sc_hd__inv_1
xb3 early2 VSSD VSSD VDDD VDDD b2n sky130_fd_sc_hd__inv_1
xb3c b2n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb4 b2n VSSD VSSD VDDD VDDD late2 sky130_fd_sc_hd__inv_1

* phase drivers
* buf_8 on the main phases, which reach every switch of both integrators and the adder
xph1 late1 VSSD VSSD VDDD VDDD PH1 sky130_fd_sc_hd__buf_8
xph1b late1 VSSD VSSD VDDD VDDD PH1B sky130_fd_sc_hd__inv_4
xph1e early1 VSSD VSSD VDDD VDDD PH1E sky130_fd_sc_hd__buf_4
xph1eb early1 VSSD VSSD VDDD VDDD PH1EB sky130_fd_sc_hd__inv_2
xph2 late2 VSSD VSSD VDDD VDDD PH2 sky130_fd_sc_hd__buf_8
xph2b late2 VSSD VSSD VDDD VDDD PH2B sky130_fd_sc_hd__inv_4
xph2e early2 VSSD VSSD VDDD VDDD PH2E sky130_fd_sc_hd__buf_4
xph2eb early2 VSSD VSSD VDDD VDDD PH2EB sky130_fd_sc_hd__inv_2

* decision hold
* A latch set by READY and cleared one MIM-loaded gate after READY falls, for any width of
* the READY pulse. It keeps the comparator in reset until the controller's new request has
* reached the DAC flag, which then holds it until the switches have settled.
xrn READY VSSD VSSD VDDD VDDD ready_n sky130_fd_sc_hd__inv_1
xholdset READY hold VSSD VSSD VDDD VDDD hold_n sky130_fd_sc_hd__nor2_1
xholdq hold_n hold_clear VSSD VSSD VDDD VDDD hold sky130_fd_sc_hd__nor2_1
xhold1 hold ready_n VSSD VSSD VDDD VDDD hold1 sky130_fd_sc_hd__and2_1
xhold1c hold1 VSSD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhold2 ready_n hold1 VSSD VSSD VDDD VDDD hold_clear sky130_fd_sc_hd__and2_1

* comparator clock
xgate READY hold DONE VSSD VSSD VDDD VDDD idle sky130_fd_sc_hd__nor3_1
* clk_n ends the conversion window at CLK rise: there the controller clears DONE while PH2 is
* still high, and without it the comparator fired a fourth time at the start of Phi1.
xand PH2 SETTLED idle clk_n VSSD VSSD VDDD VDDD cmp_go sky130_fd_sc_hd__and4_1
xcmp cmp_go VSSD VSSD VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2
.ends
