* Quantizer core: passive adder, its switch drivers and the comparator
.subckt quantizer VDDA VSSA VDDD VSSD UP UN X1P X1N X2P X2N VCM VREFPQ VREFNQ
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMPCLK MUP MDN LUP LDN DATA READY SETTLED

* adder and DAC
xadder VDDA VSSA TOPP TOPN UP UN X1P X1N X2P X2N VCM VREFPQ VREFNQ
+ PH1 PH1B PH2 PH2B PH1E PH1EB TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB passive_adder

xdrivers VDDD VSSD PH1B PH2B MUP MDN LUP LDN
+ TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB SETTLED adder_drivers

* comparator
* The top plates carry -Y/4, so the negative plate goes to the positive input.
xcomp VDDA VSSA VDDD VSSD TOPN TOPP CMPCLK DATA READY comparator

* estimated wire loads
* The top plates' wiring comes with the drawn adder's extracted netlist. These are the
* driver nets' runs from the drivers to the adder.
ctrackm TRACKM VSSD 8f
ctrackmb TRACKMB VSSD 8f
cmidm MIDM VSSD 8f
cmidmb MIDMB VSSD 8f
cupm UPM VSSD 8f
cupmb UPMB VSSD 8f
cdownm DOWNM VSSD 8f
cdownmb DOWNMB VSSD 8f
ctrackl TRACKL VSSD 8f
ctracklb TRACKLB VSSD 8f
cmidl MIDL VSSD 8f
cmidlb MIDLB VSSD 8f
cupl UPL VSSD 8f
cuplb UPLB VSSD 8f
cdownl DOWNL VSSD 8f
cdownlb DOWNLB VSSD 8f
cdata DATA VSSD 5f
cready READY VSSD 5f
csettled SETTLED VSSD 5f
.ends
