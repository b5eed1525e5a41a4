* Non-overlapping phases, early copies and SAR comparator clock
.subckt clock_phases VDDD VSSD CLK READY DONE SETTLED PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CMPCLK

* Gates are drawn as transistors with the logic library's sizes (nfet 0.65 um and hvt pfet
* 1 um a drive unit) and one instance a device, fingers as nf. Junction areas take one
* 0.29 um diffusion strip a terminal: ad = as = 0.29 w, pd = ps = 2 (w + 0.29).

* clock input, two inverters of 2 units
xclkinn clk_n CLK VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xclkinp clk_n CLK VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkbufn clk_p clk_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xclkbufp clk_p clk_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled NOR pair
* Each phase may rise only after the other's buffered output has fallen,
* so the non-overlap includes the output buffers and their load.
xnor1a raw1 clk_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnor1b raw1 PH2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnor1c nor1_mid clk_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor1d raw1 PH2 nor1_mid VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2a raw2 clk_p VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnor2b raw2 PH1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnor2c nor2_mid clk_p VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2d raw2 PH1 nor2_mid VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 chain
* One MIM-loaded inverter pair sets each of the gaps, about 1 ns at tt.
xa1n a1n raw1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xa1p a1n raw1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1c a1n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xa2n early1 a1n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xa2p early1 a1n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n b1n early1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb1p b1n early1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1c b1n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n late1 b1n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb2p late1 b1n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 chain
xa3n a2n raw2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xa3p a2n raw2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3c a2n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xa4n early2 a2n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xa4p early2 a2n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n b2n early2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb3p b2n early2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3c b2n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb4n late2 b2n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb4p late2 b2n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 drivers
* PH1 and PH1B reach every switch of both integrators and the adder (about 1 mm of wire),
* so PH1 takes a 3-unit stage into an 8-unit one and PH1B one 4-unit inverter. The early
* copies drive the top-plate switches only.
xph1an ph1_pre late1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=3 ad=0.566 as=0.566 pd=4.48 ps=4.48
xph1ap ph1_pre late1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph1n PH1 ph1_pre VSSD VSSD sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=1.508 as=1.508 pd=10.98 ps=10.98
xph1p PH1 ph1_pre VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xph1bn PH1B late1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.754 as=0.754 pd=5.78 ps=5.78
xph1bp PH1B late1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph1ean ph1e_pre early1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xph1eap ph1e_pre early1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1en PH1E ph1e_pre VSSD VSSD sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.754 as=0.754 pd=5.78 ps=5.78
xph1ep PH1E ph1e_pre VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph1ebn PH1EB early1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xph1ebp PH1EB early1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 drivers
xph2an ph2_pre late2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=3 ad=0.566 as=0.566 pd=4.48 ps=4.48
xph2ap ph2_pre late2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph2n PH2 ph2_pre VSSD VSSD sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=1.508 as=1.508 pd=10.98 ps=10.98
xph2p PH2 ph2_pre VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xph2bn PH2B late2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.754 as=0.754 pd=5.78 ps=5.78
xph2bp PH2B late2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph2ean ph2e_pre early2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xph2eap ph2e_pre early2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2en PH2E ph2e_pre VSSD VSSD sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.754 as=0.754 pd=5.78 ps=5.78
xph2ep PH2E ph2e_pre VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph2ebn PH2EB early2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xph2ebp PH2EB early2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision hold
* READY empties hold_n at once through the wide nfet, and after READY falls the narrow pfet
* refills it into the MIM load, so the comparator stays in reset for one fixed ramp (a few ns)
* after any READY pulse, until the controller's next request has reached the DAC flag. The
* stage has a single stable state, so no solver step can leave it set with READY low, as the
* cross-coupled latch it replaces could be.
xholdn hold_n READY VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 200 fF within a 1 ns READY pulse
xholdp hold_n READY VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest device, sets the hold's ramp
xholdc hold_n VSSD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhldn hold hold_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhldp hold hold_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator idle, NOR of READY, hold and DONE
xidlea idle READY VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xidleb idle hold VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xidlec idle DONE VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xidled idle_m1 READY VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidlee idle_m2 hold idle_m1 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidlef idle DONE idle_m2 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator clock, NAND of PH2, SETTLED, idle and CLK low, then a 2-unit inverter
* clk_n ends the conversion window at CLK rise: there the controller clears DONE while PH2 is
* still high, and without it the comparator fired a fourth time at the start of Phi1.
xgoa go_n PH2 go_m1 VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of four, twice the single-gate width
xgob go_m1 SETTLED go_m2 VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgoc go_m2 idle go_m3 VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgod go_m3 clk_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgoe go_n PH2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgof go_n SETTLED VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgog go_n idle VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgoh go_n clk_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpn CMPCLK go_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xcmpp CMPCLK go_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
