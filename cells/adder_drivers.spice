* Interlocked gate drivers for the adder's bottom-plate switches
.subckt adder_drivers VDDD VSSD PH1B PH2B MUP MDN LUP LDN
+ TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB SETTLED

* A reference switch closes only after the VCM switch has opened and while PH1 is low,
* and tracking waits for both reference switches, so no two inputs ever share a plate.

* X1 pair
xmmid PH2B MUP MDN VSSD VSSD VDDD VDDD MIDM sky130_fd_sc_hd__nor3_1
xmmidb MIDM VSSD VSSD VDDD VDDD MIDMB sky130_fd_sc_hd__inv_1
xmup MUP MIDMB PH1B VSSD VSSD VDDD VDDD UPM sky130_fd_sc_hd__and3_1
xmupb UPM VSSD VSSD VDDD VDDD UPMB sky130_fd_sc_hd__inv_1
xmdown MDN MIDMB PH1B VSSD VSSD VDDD VDDD DOWNM sky130_fd_sc_hd__and3_1
xmdownb DOWNM VSSD VSSD VDDD VDDD DOWNMB sky130_fd_sc_hd__inv_1
xmtrack PH1B UPM DOWNM VSSD VSSD VDDD VDDD TRACKM sky130_fd_sc_hd__nor3_1
xmtrackb TRACKM VSSD VSSD VDDD VDDD TRACKMB sky130_fd_sc_hd__inv_1

* U unit
xlmid PH2B LUP LDN VSSD VSSD VDDD VDDD MIDL sky130_fd_sc_hd__nor3_1
xlmidb MIDL VSSD VSSD VDDD VDDD MIDLB sky130_fd_sc_hd__inv_1
xlup LUP MIDLB PH1B VSSD VSSD VDDD VDDD UPL sky130_fd_sc_hd__and3_1
xlupb UPL VSSD VSSD VDDD VDDD UPLB sky130_fd_sc_hd__inv_1
xldown LDN MIDLB PH1B VSSD VSSD VDDD VDDD DOWNL sky130_fd_sc_hd__and3_1
xldownb DOWNL VSSD VSSD VDDD VDDD DOWNLB sky130_fd_sc_hd__inv_1
xltrack PH1B UPL DOWNL VSSD VSSD VDDD VDDD TRACKL sky130_fd_sc_hd__nor3_1
xltrackb TRACKL VSSD VSSD VDDD VDDD TRACKLB sky130_fd_sc_hd__inv_1

* DAC settled flag
* Each group's flag rises once the pfet gates that its switches were asked for have fallen
* and a settle delay has passed. The delay is a kit buffer into a MIM load, so it slows with
* the switches at the slow corners, and it runs once a conversion: it is cleared in Phi1.
* With the 16 um load, READY's fall to the next comparator clock takes 11.3 to 11.8 ns at
* ss, 1.62 V, 85 C, where the top plates settle to 0.25 mV about 4 ns after the pfet gates
* fall. The next gate's input takes the slow ramp, and one stage costs the long runs far
* less than a chain of sharp ones.
xsettrig MIDMB MIDLB VSSD VSSD VDDD VDDD at_vcm sky130_fd_sc_hd__nor2_1
xmsettrig UPMB DOWNMB VSSD VSSD VDDD VDDD at_refm sky130_fd_sc_hd__nand2_1
xlsettrig UPLB DOWNLB VSSD VSSD VDDD VDDD at_refl sky130_fd_sc_hd__nand2_1

* bottom plates at VCM
xvcm at_vcm VSSD VSSD VDDD VDDD vcm_ok sky130_fd_sc_hd__buf_1
xvcmc vcm_ok VSSD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* X1 pair on its reference
xrefm at_refm VSSD VSSD VDDD VDDD refm_ok sky130_fd_sc_hd__buf_1
xrefmc refm_ok VSSD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* U unit on its reference
xrefl at_refl VSSD VSSD VDDD VDDD refl_ok sky130_fd_sc_hd__buf_1
xreflc refl_ok VSSD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* flag of the step the controller is on
* Before the first decision the plates must be at VCM; after it the X1 pair must be on its
* reference, and after the second the U unit too.
xmreq MUP MDN VSSD VSSD VDDD VDDD m_asked sky130_fd_sc_hd__or2_1
xlreqn LUP LDN VSSD VSSD VDDD VDDD l_not_asked sky130_fd_sc_hd__nor2_1
xafter l_not_asked refl_ok refm_ok VSSD VSSD VDDD VDDD refs_ok sky130_fd_sc_hd__o21a_1
xsettled vcm_ok refs_ok m_asked VSSD VSSD VDDD VDDD SETTLED sky130_fd_sc_hd__mux2_1
.ends
