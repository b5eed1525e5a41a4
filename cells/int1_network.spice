* Sampling, DAC and feedback capacitors of integrator 1 with their switches and DAC logic
.subckt int1_network VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN SP SN X1P X1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN

* input capacitors Cs1, 16 units a side
xcsp01 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 125 fF unit, the one drawn unit of every ratio in this integrator
xcsp02 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp03 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp04 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp05 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp06 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp07 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp08 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp09 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp10 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp11 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp12 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp13 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp14 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp15 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsp16 inp_plate topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn01 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn02 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn03 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn04 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn05 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn06 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn07 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn08 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn09 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn10 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn11 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn12 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn13 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn14 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn15 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcsn16 inn_plate topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit

* feedback capacitors Cf1, 16 units a side
xcfp01 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ same unit, so Cs1/Cf1 holds at every cap corner
xcfp02 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp03 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp04 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp05 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp06 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp07 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp08 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp09 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp10 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp11 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp12 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp13 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp14 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp15 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfp16 SP X1P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn01 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn02 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn03 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn04 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn05 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn06 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn07 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn08 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn09 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn10 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn11 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn12 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn13 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn14 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn15 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xcfn16 SN X1N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit

* input sampling in phase 2, return to VCM in phase 1
xinsp inp_plate PH2 INP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair, so the gate conducts at mid-rail on 1.62 V; 0.3 to 1 kohm at tt, up to 2.3 kohm at ss_cold near mid-rail
xinspp inp_plate PH2B INP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half for inputs up to 1.3 V
xinsn inn_plate PH2 INN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinsp
xinsnp inn_plate PH2B INN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xinspp
xincp inp_plate PH1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the phase-1 feedback path, kept far above the loop bandwidth
xincpp inp_plate PH1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half
xincn inn_plate PH1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xincp
xincnp inn_plate PH1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xincpp

* shared top plates of Cs1 and the DAC, early phases for bottom-plate sampling
xtsp topp PH1E SP VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries 3.75 pF into the summing node, pole near 200 MHz
xtsn topn PH1E SN VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xtsp
xtvp topp PH2E VCMI VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCMI is low, NMOS alone is enough
xtvn topn PH2E VCMI VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtvp

* reset, Cf1 held between VCMI and VCM while RUN is low
xrsp SP run_n VCMI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only holds the node
xrsn SN run_n VCMI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrsp
xrop X1P run_n VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the OTA sees no differential drive in reset
xropp X1P RUN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of xrop
xron X1N run_n VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrop
xronp X1N RUN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xropp

* shared DAC control
* The VCM switches close in phase 2 and whenever RUN is low, so the bottom plates stay at VCM through reset.
* Gates are transistors with the logic library's sizes (nfet 0.65 um, hvt pfet 1 um a unit),
* fingers as nf, junction areas ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
xrunnn run_n RUN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xrunnp run_n RUN VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenna enable_n PH1 enable_1 VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2 units: drives 7 NOR inputs and the enable inverter
xennb enable_1 RUN VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xennc enable_n PH1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xennd enable_n RUN VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn enable enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2 units: drives 7 NAND inputs
xenp enable enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcma to_vcm PH2B to_vcm_1 VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2 units: drives 14 switch gates
xvcmb to_vcm_1 RUN VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
xvcmc to_vcm PH2B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcmd to_vcm RUN VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcmnn to_vcm_n to_vcm VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2 units: drives 14 switch gates
xvcmnp to_vcm_n to_vcm VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC element 6, 2 units a side
xdp6a dacp6 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ two units make Cs1/8
xdp6b dacp6 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn6a dacn6 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn6b dacn6 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn6a high_n6 enable high_6m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ single unit: one switch gate and its wire
xhn6b high_6m SEL6 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn6c high_n6 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn6d high_n6 SEL6 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh6n high6 high_n6 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh6p high6 high_n6 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6a low6 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl6b low6 SEL6 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl6c low_6m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6d low6 SEL6 low_6m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln6n low_n6 low6 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln6p low_n6 low6 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp6 dacp6 high_n6 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 fF settles in well under a nanosecond
xpn6 dacp6 low6 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREFN is low, NMOS alone is enough
xpc6 dacp6 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt transmission gate, standard devices barely conduct at 0.9 V on 1.62 V
xpcp6 dacp6 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of xpc6
xnp6 dacn6 low_n6 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N side takes the opposite reference
xnn6 dacn6 high6 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc6 dacn6 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp6 dacn6 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6

* DAC element 5, 2 units a side
xdp5a dacp5 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdp5b dacp5 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn5a dacn5 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn5b dacn5 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn5a high_n5 enable high_5m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn5b high_5m SEL5 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn5c high_n5 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn5d high_n5 SEL5 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh5n high5 high_n5 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh5p high5 high_n5 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5a low5 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl5b low5 SEL5 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl5c low_5m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5d low5 SEL5 low_5m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln5n low_n5 low5 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln5p low_n5 low5 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp5 dacp5 high_n5 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpp6
xpn5 dacp5 low5 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xpc5 dacp5 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xpcp5 dacp5 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
xnp5 dacn5 low_n5 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnp6
xnn5 dacn5 high5 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc5 dacn5 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp5 dacn5 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6

* DAC element 4, 2 units a side
xdp4a dacp4 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdp4b dacp4 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn4a dacn4 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn4b dacn4 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn4a high_n4 enable high_4m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn4b high_4m SEL4 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn4c high_n4 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn4d high_n4 SEL4 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh4n high4 high_n4 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh4p high4 high_n4 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4a low4 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl4b low4 SEL4 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl4c low_4m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4d low4 SEL4 low_4m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4n low_n4 low4 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln4p low_n4 low4 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp4 dacp4 high_n4 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpp6
xpn4 dacp4 low4 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xpc4 dacp4 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xpcp4 dacp4 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
xnp4 dacn4 low_n4 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnp6
xnn4 dacn4 high4 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc4 dacn4 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp4 dacn4 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6

* DAC element 3, 2 units a side
xdp3a dacp3 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdp3b dacp3 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn3a dacn3 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn3b dacn3 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn3a high_n3 enable high_3m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn3b high_3m SEL3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn3c high_n3 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn3d high_n3 SEL3 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh3n high3 high_n3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh3p high3 high_n3 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3a low3 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl3b low3 SEL3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl3c low_3m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3d low3 SEL3 low_3m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3n low_n3 low3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln3p low_n3 low3 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp3 dacp3 high_n3 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpp6
xpn3 dacp3 low3 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xpc3 dacp3 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xpcp3 dacp3 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
xnp3 dacn3 low_n3 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnp6
xnn3 dacn3 high3 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc3 dacn3 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp3 dacn3 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6

* DAC element 2, 2 units a side
xdp2a dacp2 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdp2b dacp2 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn2a dacn2 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn2b dacn2 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn2a high_n2 enable high_2m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn2b high_2m SEL2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn2c high_n2 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2d high_n2 SEL2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2n high2 high_n2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh2p high2 high_n2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2a low2 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl2b low2 SEL2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl2c low_2m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2d low2 SEL2 low_2m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2n low_n2 low2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln2p low_n2 low2 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp2 dacp2 high_n2 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpp6
xpn2 dacp2 low2 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xpc2 dacp2 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xpcp2 dacp2 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
xnp2 dacn2 low_n2 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnp6
xnn2 dacn2 high2 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc2 dacn2 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp2 dacn2 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6

* DAC element 1, 2 units a side
xdp1a dacp1 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdp1b dacp1 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn1a dacn1 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn1b dacn1 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn1a high_n1 enable high_1m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn1b high_1m SEL1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn1c high_n1 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn1d high_n1 SEL1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1n high1 high_n1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh1p high1 high_n1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1a low1 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1b low1 SEL1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1c low_1m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1d low1 SEL1 low_1m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln1n low_n1 low1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln1p low_n1 low1 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1 dacp1 high_n1 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpp6
xpn1 dacp1 low1 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xpc1 dacp1 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xpcp1 dacp1 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
xnp1 dacn1 low_n1 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnp6
xnn1 dacn1 high1 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc1 dacn1 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp1 dacn1 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6

* DAC element 0, 2 units a side
xdp0a dacp0 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdp0b dacp0 topp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn0a dacn0 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xdn0b dacn0 topn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ unit
xhn0a high_n0 enable high_0m VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn0b high_0m SEL0 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xhn0c high_n0 enable VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn0d high_n0 SEL0 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh0n high0 high_n0 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xh0p high0 high_n0 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0a low0 enable_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0b low0 SEL0 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0c low_0m enable_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0d low0 SEL0 low_0m VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln0n low_n0 low0 VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xln0p low_n0 low0 VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp0 dacp0 high_n0 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpp6
xpn0 dacp0 low0 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xpc0 dacp0 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xpcp0 dacp0 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
xnp0 dacn0 low_n0 VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnp6
xnn0 dacn0 high0 VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpn6
xnc0 dacn0 to_vcm VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc6
xncp0 dacn0 to_vcm_n VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcp6
.ends
