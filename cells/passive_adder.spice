* Passive adder and SAR capacitor DAC, four 100 fF units per side
.subckt passive_adder VDDA VSSA TOPP TOPN UP UN X1P X1N X2P X2N VCM VREFPQ VREFNQ
+ PH1 PH1B PH2 PH2B PH1E PH1EB TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB

* unit capacitors
* Every weight is a repeated 6.9 um square unit, so the edge term of the MIM
* model cancels in every ratio. The top plate (c0) faces the comparator.
xcm1p TOPP bmp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ X1 weight, unit 1 of 2
xcm2p TOPP bmp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ X1 weight, unit 2 of 2
xclp TOPP blp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ U weight and LSB step
xcxp TOPP bxp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ X2 weight
xcm1n TOPN bmn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ X1 weight, unit 1 of 2
xcm2n TOPN bmn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ X1 weight, unit 2 of 2
xcln TOPN bln sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ U weight and LSB step
xcxn TOPN bxn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ X2 weight

* top-plate reset
xtoppn TOPP PH1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, to keep its charge injection low
xtoppp TOPP PH1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the n side for a flat on-resistance at VCM
xtopnn TOPN PH1E VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xtopp
xtopnp TOPN PH1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the n side for a flat on-resistance at VCM

* X1 pair bottom plates
xmtpn bmp TRACKM X1P VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 200 fF within Phi1 with margin
xmtpp bmp TRACKMB X1P VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xmtnn bmn TRACKM X1N VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmtp
xmtnp bmn TRACKMB X1N VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xmcpn bmp MIDM VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the DAC step settling, 0.25 mV within the settle delay
xmcpp bmp MIDMB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xmcnn bmn MIDM VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmcp
xmcnp bmn MIDMB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xmupn bmp UPM VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same step settling as xmcp
xmupp bmp UPMB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xmunn bmn UPM VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmup
xmunp bmn UPMB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xmdpn bmp DOWNM VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same step settling as xmcp
xmdpp bmp DOWNMB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xmdnn bmn DOWNM VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmdp
xmdnp bmn DOWNMB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)

* U unit bottom plates
xltpn blp TRACKL UP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 100 fF through the 1 kOhm source within Phi1
xltpp blp TRACKLB UP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xltnn bln TRACKL UN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xltp
xltnp bln TRACKLB UN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xlcpn blp MIDL VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the X1 pair size for half its capacitance
xlcpp blp MIDLB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xlcnn bln MIDL VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlcp
xlcnp bln MIDLB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xlupn blp UPL VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the X1 pair size for half its capacitance
xlupp blp UPLB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xlunn bln UPL VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlup
xlunp bln UPLB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xldpn blp DOWNL VREFNQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the X1 pair size for half its capacitance
xldpp blp DOWNLB VREFNQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)
xldnn bln DOWNL VREFPQ VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xldp
xldnp bln DOWNLB VREFPQ VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the first cut, to balance the nfet's resistance between VREFNQ and VREFPQ so the comparator's kickback stays common (0 wrong codes at tt and ff_hot; ss_cold open)

* X2 unit bottom plates
xxtpn bxp PH1 X2P VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 100 fF within Phi1 with margin
xxtpp bxp PH1B X2P VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xxtnn bxn PH1 X2N VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xxtp
xxtnp bxn PH1B X2N VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xxcpn bxp PH2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles before the first decision
xxcpp bxp PH2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
xxcnn bxn PH2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xxcp
xxcnp bxn PH2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n side for a flat on-resistance at VCM
.ends
