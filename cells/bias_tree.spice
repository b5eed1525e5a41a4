* Bias mirrors from the 5 uA reference to both OTAs
.subckt bias_tree VDDA VSSA IBIAS IB1 IB2
xref IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 5 uA diode in 1.25 uA fingers, long for matching
xib1 IB1 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 5 uA to the OTA1 reference
xib2 IB2 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 1.25 uA to the OTA2 reference
.ends
