* Passive adder and SAR capacitor DAC, Cu = 100 fF as two half units
.subckt passive_adder VDDA VSSA TOPP TOPN UP UN X1P X1N X2P X2N VCM VREFPQ VREFNQ
+ PH1 PH1B PH2 PH2B PH1E PH1EB TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB

* unit capacitors
* Every weight is built from one repeated half unit, so the MIM model's edge term cancels in
* every ratio. Half units let each weight sit in common centroid on its own side, and two of
* them hold the capacitance of a 6.9 um square. The top plate (c0) faces the comparator.
xcm1p TOPP bmp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcm2p TOPP bmp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcm3p TOPP bmp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcm4p TOPP bmp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcl1p TOPP blp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ U weight and LSB step, 1 Cu
xcl2p TOPP blp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ U weight and LSB step, 1 Cu
xcx1p TOPP bxp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X2 weight, 1 Cu
xcx2p TOPP bxp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X2 weight, 1 Cu
xcm1n TOPN bmn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcm2n TOPN bmn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcm3n TOPN bmn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcm4n TOPN bmn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X1 weight, 2 Cu
xcl1n TOPN bln sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ U weight and LSB step, 1 Cu
xcl2n TOPN bln sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ U weight and LSB step, 1 Cu
xcx1n TOPN bxn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X2 weight, 1 Cu
xcx2n TOPN bxn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=3.37 $ X2 weight, 1 Cu

* antenna diodes
* PH1E runs the width of the switch rows on met3 into two small gates, and Magic's antenna
* check fails it without a diode. PH1 and PH2 also end on small gates and take the same diode,
* which clears even a track the width of the array. A 0.6 um square loads each phase with
* under a femtofarad.
xdph1e VSSA PH1E sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
xdph1 VSSA PH1 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
xdph2 VSSA PH2 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4

* top-plate reset
xtoppn TOPP PH1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, to keep its charge injection low
xtoppp TOPP PH1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the n side for a flat on-resistance at VCM
xtopnn TOPN PH1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xtoppn, so both top plates take the same charge
xtopnp TOPN PH1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtoppp

* X1 bottom plates
xmtpn bmp TRACKM X1P VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 200 fF within Phi1 with margin
xmtpp bmp TRACKMB X1P VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xmtnn bmn TRACKM X1N VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmtpn
xmtnp bmn TRACKMB X1N VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmtpp
xmcpn bmp MIDM VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the DAC step settling, 0.25 mV within the settle delay
xmcpp bmp MIDMB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, so the gate's resistance is alike at VREFPQ and VREFNQ and the comparator's kick stays common-mode
xmcnn bmn MIDM VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmcpn
xmcnp bmn MIDMB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcpp
xmupn bmp UPM VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same step settling as xmcpn
xmupp bmp UPMB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcpp
xmunn bmn UPM VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmupn
xmunp bmn UPMB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcpp
xmdpn bmp DOWNM VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same step settling as xmcpn
xmdpp bmp DOWNMB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcpp
xmdnn bmn DOWNM VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmdpn
xmdnp bmn DOWNMB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcpp

* U unit bottom plates
xltpn blp TRACKL UP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 100 fF through the 1 kOhm source within Phi1
xltpp blp TRACKLB UP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xltnn bln TRACKL UN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xltpn
xltnp bln TRACKLB UN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xltpp
xlcpn blp MIDL VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the X1 switch for half its capacitance
xlcpp blp MIDLB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xmcpp for half its capacitance
xlcnn bln MIDL VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xlcpn
xlcnp bln MIDLB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xlcpp
xlupn blp UPL VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the X1 switch for half its capacitance
xlupp blp UPLB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xmupp for half its capacitance
xlunn bln UPL VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xlupn
xlunp bln UPLB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xlupp
xldpn blp DOWNL VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the X1 switch for half its capacitance
xldpp blp DOWNLB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xmdpp for half its capacitance
xldnn bln DOWNL VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xldpn
xldnp bln DOWNLB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xldpp

* X2 unit bottom plates
xxtpn bxp PH1 X2P VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 100 fF within Phi1 with margin
xxtpp bxp PH1B X2P VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xxtnn bxn PH1 X2N VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xxtpn
xxtnp bxn PH1B X2N VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xxtpp
xxcpn bxp PH2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles before the first decision
xxcpp bxp PH2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xxcnn bxn PH2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xxcpn
xxcnp bxn PH2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xxcpp
.ends
