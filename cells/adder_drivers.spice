* Interlocked gate drivers for the adder's bottom-plate switches
.subckt adder_drivers VDDD VSSD PH1B PH2B MUP MDN LUP LDN
+ TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB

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
.ends
