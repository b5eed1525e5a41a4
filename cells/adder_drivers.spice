* Interlocked gate drivers for the adder's bottom-plate switches
.subckt adder_drivers VDDD VSSD PH1B PH2B MUP MDN LUP LDN
+ TRACKM TRACKMB MIDM MIDMB UPM UPMB DOWNM DOWNMB
+ TRACKL TRACKLB MIDL MIDLB UPL UPLB DOWNL DOWNLB SETTLED

* A reference switch closes only after the VCM switch has opened and while PH1 is low,
* and tracking waits for both reference switches, so no two inputs ever share a plate.
* Gates are transistors with the logic library's sizes (nfet 0.65 um, hvt pfet 1 um a unit,
* 0.42 um inside a stack of three), junction areas ad = as = 0.29 w, pd = ps = 2 (w + 0.29).

* X1 pair, VCM switch: MIDM = NOR(PH2B, MUP, MDN)
xmmida MIDM PH2B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmmidb MIDM MUP VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmmidc MIDM MDN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmmidd mmid_1 PH2B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmide mmid_2 MUP mmid_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmidf MIDM MDN mmid_2 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmidbn MIDMB MIDM VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmmidbp MIDMB MIDM VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X1 pair, up switch: UPMB = NAND(MUP, MIDMB, PH1B)
xmupa UPMB MUP mup_1 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmupb mup_1 MIDMB mup_2 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmupc mup_2 PH1B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmupd UPMB MUP VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmupe UPMB MIDMB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmupf UPMB PH1B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmupbn UPM UPMB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmupbp UPM UPMB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X1 pair, down switch: DOWNMB = NAND(MDN, MIDMB, PH1B)
xmdna DOWNMB MDN mdn_1 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmdnb mdn_1 MIDMB mdn_2 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmdnc mdn_2 PH1B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmdnd DOWNMB MDN VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdne DOWNMB MIDMB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdnf DOWNMB PH1B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdnbn DOWNM DOWNMB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmdnbp DOWNM DOWNMB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X1 pair, track switch: TRACKM = NOR(PH1B, UPM, DOWNM)
xmtra TRACKM PH1B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmtrb TRACKM UPM VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmtrc TRACKM DOWNM VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmtrd mtr_1 PH1B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtre mtr_2 UPM mtr_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrf TRACKM DOWNM mtr_2 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrbn TRACKMB TRACKM VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmtrbp TRACKMB TRACKM VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* U unit, VCM switch: MIDL = NOR(PH2B, LUP, LDN)
xlmida MIDL PH2B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlmidb MIDL LUP VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlmidc MIDL LDN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlmidd lmid_1 PH2B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmide lmid_2 LUP lmid_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmidf MIDL LDN lmid_2 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmidbn MIDLB MIDL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlmidbp MIDLB MIDL VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* U unit, up switch: UPLB = NAND(LUP, MIDLB, PH1B)
xlupa UPLB LUP lup_1 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlupb lup_1 MIDLB lup_2 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlupc lup_2 PH1B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlupd UPLB LUP VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlupe UPLB MIDLB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlupf UPLB PH1B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlupbn UPL UPLB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlupbp UPL UPLB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* U unit, down switch: DOWNLB = NAND(LDN, MIDLB, PH1B)
xldna DOWNLB LDN ldn_1 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xldnb ldn_1 MIDLB ldn_2 VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xldnc ldn_2 PH1B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xldnd DOWNLB LDN VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldne DOWNLB MIDLB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldnf DOWNLB PH1B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldnbn DOWNL DOWNLB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xldnbp DOWNL DOWNLB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* U unit, track switch: TRACKL = NOR(PH1B, UPL, DOWNL)
xltra TRACKL PH1B VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xltrb TRACKL UPL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xltrc TRACKL DOWNL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xltrd ltr_1 PH1B VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltre ltr_2 UPL ltr_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltrf TRACKL DOWNL ltr_2 VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltrbn TRACKLB TRACKL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xltrbp TRACKLB TRACKL VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC settled flag
* Each group's flag rises once the switch gates that it was asked for have turned and a
* settle delay has passed. The delay is one x1-buffer output stage into a 16 um MIM unit, so
* it slows with the switches at the slow corners; the gate that feeds it takes the switch
* gates of the sense that turns last.

* plates at VCM: vcm_ok = AND(MIDM, MIDL)
xvcma vcm_busy MIDM vcm_1 VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcmb vcm_1 MIDL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcmc vcm_busy MIDM VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcmd vcm_busy MIDL VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcmn vcm_ok vcm_busy VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ x1 buffer's output stage, sets the settle delay
xvcmp vcm_ok vcm_busy VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.229 as=0.229 pd=2.16 ps=2.16 $ as xvcmn
xvcmk vcm_ok VSSD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* X1 pair on its reference: refm_ok = OR(UPM, DOWNM)
xrefma refm_busy UPM VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefmb refm_busy DOWNM VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefmc refm_1 UPM VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefmd refm_busy DOWNM refm_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefmn refm_ok refm_busy VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ as xvcmn
xrefmp refm_ok refm_busy VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.229 as=0.229 pd=2.16 ps=2.16 $ as xvcmn
xrefmk refm_ok VSSD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* U unit on its reference: refl_ok = OR(UPL, DOWNL)
xrefla refl_busy UPL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreflb refl_busy DOWNL VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreflc refl_1 UPL VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefld refl_busy DOWNL refl_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefln refl_ok refl_busy VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ as xvcmn
xreflp refl_ok refl_busy VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.229 as=0.229 pd=2.16 ps=2.16 $ as xvcmn
xreflk refl_ok VSSD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* flag of the step the controller is on
* Before the first decision the plates must be at VCM; after it the X1 pair must be on its
* reference, and after the second the U unit too:
* SETTLED = (m_idle AND vcm_ok) OR (NOT m_idle AND refm_ok AND (l_idle OR refl_ok)),
* with m_idle = NOR(MUP, MDN) and l_idle = NOR(LUP, LDN).
xmida m_idle MUP VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidb m_idle MDN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidc m_idle_1 MUP VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidd m_idle MDN m_idle_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidn m_asked m_idle VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmidp m_asked m_idle VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlida l_idle LUP VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlidb l_idle LDN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlidc l_idle_1 LUP VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlidd l_idle LDN l_idle_1 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* settled_n, complex gate: pull-down (m_idle vcm_ok) | (m_asked refm_ok (l_idle | refl_ok))
xsta settled_n m_idle st_1 VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstb st_1 vcm_ok VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstc settled_n m_asked st_2 VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstd st_2 refm_ok st_3 VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xste st_3 l_idle VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstf st_3 refl_ok VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstg st_4 m_idle VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsth st_4 vcm_ok VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsti settled_n m_asked st_4 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstj settled_n refm_ok st_4 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstk st_5 l_idle st_4 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstl settled_n refl_ok st_5 VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstn SETTLED settled_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xstp SETTLED settled_n VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
