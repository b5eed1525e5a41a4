* Sampling and feedback capacitors of integrator 2 with their switches
.subckt int2_network VDDA VSSA VDDD VSSD X1P X1N VCM VCMI S2P S2N X2P X2N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN

* input capacitors Cs2, 2 units a side
xcsp01 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 125 fF unit, shared with integrator 1
xcsp02 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn01 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn02 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit

* feedback capacitors Cf2, 2 units a side
xcfp01 S2P X2P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ same unit, so Cs2/Cf2 holds at every cap corner
xcfp02 S2P X2P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn01 S2N X2N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn02 S2N X2N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit

* X1 sampled in phase 2, input plates to VCM in phase 1
xinsp inp_plate PH2 X1P VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pair, so the gate conducts at mid-rail on 1.62 V; 250 fF settles in a few ns
xinspp inp_plate PH2B X1P VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half
xinsn inn_plate PH2 X1N VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xinsp
xinsnp inn_plate PH2B X1N VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinspp
xincp inp_plate PH1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinsp
xincpp inp_plate PH1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xinspp
xincn inn_plate PH1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xincp
xincnp inn_plate PH1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xincpp

* top plates, early phases for bottom-plate sampling
xtsp topp PH1E S2P VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF into the summing node, pole far above the loop
xtsn topn PH1E S2N VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtsp
xtvp topp PH2E VCMI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VCMI is low, NMOS alone is enough
xtvn topn PH2E VCMI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xtvp

* reset, Cf2 held between VCMI and VCM while RUN is low
xrunnn run_n RUN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic unit inverter
xrunnp run_n RUN VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp S2P run_n VCMI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only holds the node
xrsn S2N run_n VCMI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrsp
xrop X2P run_n VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the OTA sees no differential drive in reset
xropp X2P RUN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of xrop
xron X2N run_n VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrop
xronp X2N RUN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xropp
.ends
