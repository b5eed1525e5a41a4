* StrongARM comparator with output latch and ready flag
.subckt comparator VDDA VSSA VDDD VSSD INP INN CLK DATA READY

* One instance a drawn finger, with the drawn junctions (a strip between two gates is split between
* them). The kit draws mismatch once an instance and widens it for a narrow nfet, so nf would give
* the fingers one draw at their whole width and predict a better match than the layout has.

* tail
xtail tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ weak on purpose: the pair's sources then drop little at the clock edge, which keeps the kick on the top plates small (about 5 ns a decision at ss_cold)

* input pair, 8 um a side in four 2 um fingers, ABBA in each half
xinp1 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ 8 um in all for a 5 mV offset sigma with margin
xinp2 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ as xinp1
xinp3 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ as xinp1
xinp4 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ as xinp1
xinn1 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ matches xinp1
xinn2 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ matches xinp1
xinn3 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ matches xinp1
xinn4 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 $ matches xinp1

* dummies at the ends of the pair, shorted to the drain beside them
xdummy_dp1 dp dp dp VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.28 pd=4.57 ps=2.28 $ same finger as the pair, so the outer fingers see the same edge
xdummy_dp2 dp dp dp VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.28 pd=4.57 ps=2.28 $ as xdummy_dp1
xdummy_dn1 dn dn dn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.28 pd=4.57 ps=2.28 $ as xdummy_dp1
xdummy_dn2 dn dn dn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.57 as=0.28 pd=4.57 ps=2.28 $ as xdummy_dp1

* nmos latch, 2 um a side in four 0.5 um fingers
xln1 outn outp dp VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ longer than minimum to keep its offset below the pair's
xln2 outn outp dp VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ as xln1
xln3 outn outp dp VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ as xln1
xln4 outn outp dp VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ as xln1
xlp1 outp outn dn VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ matches xln1
xlp2 outp outn dn VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ matches xln1
xlp3 outp outn dn VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ matches xln1
xlp4 outp outn dn VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ matches xln1
xdummy_n1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ edge dummy, one latch finger
xdummy_n2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ edge dummy, one latch finger

* pmos latch, 2 um a side in four 0.5 um fingers on shared sources
xpn1 outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ longer than minimum for matching
xpn2 outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ as xpn1
xpn3 outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ as xpn1
xpn4 outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ as xpn1
xpp1 outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ matches xpn1
xpp2 outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.07 pd=1.57 ps=0.78 $ matches xpn1
xpp3 outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ matches xpn1
xpp4 outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ matches xpn1
xdummy_p1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ edge dummy, one latch finger
xdummy_p2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ edge dummy, one latch finger

* reset switches, each pair of them on a shared VDDA strip
xrdp dp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.14 pd=2.57 ps=1.28 $ small, restores the pair's drain within the reset time
xrdn dn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.14 pd=2.57 ps=1.28 $ matches xrdp
xron outn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.14 pd=2.57 ps=1.28 $ small, restores the output within the reset time
xrop outp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.14 pd=2.57 ps=1.28 $ matches xron

* output inverters
xap seta outn VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ weak pull-up puts the threshold low, so a common dip of both outputs is not taken as a decision
xan seta outn VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ strong pull-down, same reason
xbp setb outp VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ matches xap, so both latch outputs see the same load
xbn setb outp VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ matches xan

* output latch, set when outn falls
xq1p q1 setb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2394 pd=1.09 ps=2.25 $ minimum logic size for a series pair
xq2p q qb q1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.105 pd=2.25 ps=1.09 $ minimum logic size for a series pair
xq1n q setb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 $ minimum logic size
xq2n q qb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 $ minimum logic size
xb1p qb1 seta VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2394 pd=1.09 ps=2.25 $ minimum logic size for a series pair
xb2p qb q qb1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.105 pd=2.25 ps=1.09 $ minimum logic size for a series pair
xb1n qb seta VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 $ minimum logic size
xb2n qb q VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 $ minimum logic size

* data output
xdp DATA qb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 $ drives one kit gate and the wire
xdn DATA qb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ drives one kit gate and the wire

* ready flag
xy1p y1 seta VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2394 pd=1.09 ps=2.25 $ minimum logic size for a series pair
xy2p ready_n setb y1 VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.105 pd=2.25 ps=1.09 $ minimum logic size for a series pair
xy1n ready_n seta VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 $ minimum logic size
xy2n ready_n setb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 $ minimum logic size
xyp READY ready_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4788 as=0.4788 pd=3.93 ps=3.93 $ drives the clock generator and the controller
xyn READY ready_n VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ drives the clock generator and the controller
.ends
