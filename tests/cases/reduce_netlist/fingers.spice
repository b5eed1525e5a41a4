* mirror, extracted by Magic
.subckt mirror VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=2
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=2
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56
+ ps=4.28 w=4 l=2
X3 IN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=2
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=37.3 ps=287.9 w=1 l=2
X5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=2 l=2
X6 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=3.45 w=6.9
Cw0 IN VSS 1.25e-15
.ends mirror
