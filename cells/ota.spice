* Folded-cascode OTA of integrator 1 with switched-capacitor common-mode feedback
.subckt ota VDDA VSSA INP INN OUTP OUTN IB VCM CMC PH1 PH1B PH2 PH2B

* PMOS reference, cascoded like the current sources it feeds
xbp nbp IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA reference, l=4 like every mirror on IB
xbpc IB vcp nbp VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds xbp at the Vds of the output sources

* NMOS reference, a replica of one folding node
xbn1 vbn IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, 1/10 of a folding node, uncascoded so the bias starts on its own
xbnc vbn vcn nbn VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the output cascode, so nbn sits at the folding-node voltage
xbn2 nbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica sink, one finger of xsfp, 1/10 of xsfp plus xscp

* cascode gate bias
xbc1 vcn IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA
xbc2 vcn vcn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode, leaves about 0.4 V on the sinks for their larger overdrive
xbc3 vcp vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA; below its Vdsat at ss_cold, which costs about 5 % of it
xbc4 vcp vcp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode, leaves about 0.3 V on the PMOS sources

* CMFB reference
* The refresh caps take their bottom plates to vbc, where one CMFB sink finger carries its share of the
* folding current. Referred to vbn, the 1 um fingers' own threshold left the output common mode up to
* 33 mV off VCM over the corners on the drawn OTA.
xbs vbc IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA, one finger of the reference
xbd vbc vbc VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of xscp, 1 um shorter, which takes out an output common-mode offset of about -25 mV that is the same at every corner

* input pair and tail
xtail ntail IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=4 nf=24 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 30 uA, 6x the reference
xtailc tail vcp ntail VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, so the tail matches the reference
xinp foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ lvt with its well on the source for headroom at VCMI; its gate area sets OTA1's flicker
xinn foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matches xinp

* folding sinks, fixed part and CMFB part
xsfp foldp vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=36 l=16 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 22.5 uA fixed; long, near 0.25 V overdrive, for low gm and flicker
xsfn foldn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=36 l=16 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xsfp
xscp foldp CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA when CMC sits at vbc; two 1 um fingers for a common centroid
xscn foldn CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xscp

* output branches
xcnp OUTP vcn foldp VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode; l=1 for the flicker it passes at ff_hot, where the pair's drain resistance is low
xcnn OUTN vcn foldn VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xcnp
xcpp OUTP vcp srcp VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode for output resistance
xcpn OUTN vcp srcn VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcpp
xtpp srcp IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA output branch; l=4 for flicker, overdrive of the reference since ss_cold leaves no more Vds
xtpn srcn IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xtpp

* common-mode sense
* CMC is a port only so that the loop-gain testbench can give it a DC level. The integrators keep it internal.
xccp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, small against the integrator loads
xccn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ matches xccp

* refresh capacitors, at VCM and vbn in phase 1 and across the sense caps in phase 2
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, equal to the sense cap for a fast start-up
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ matches xcrp
xr1p rtp PH1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the refresh caps are tens of fF; lvt so it conducts at VCM on 1.62 V
xr1pp rtp PH1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS half of xr1p
xr1n rtn PH1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xr1p
xr1np rtn PH1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xr1pp
xr2p rbp PH1 vbc VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, vbc sits near 0.8 V
xr2n rbn PH1 vbc VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xr2p
xr3p rtp PH2 OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmission gate to the output
xr3pp rtp PH2B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS half of xr3p
xr3n rtn PH2 OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xr3p
xr3np rtn PH2B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xr3pp
xr4p rbp PH2 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, CMC sits near 0.8 V
xr4n rbn PH2 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xr4p
.ends
