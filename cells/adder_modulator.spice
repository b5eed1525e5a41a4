* Second-order feed-forward modulator with the SAR DAC as passive adder
.subckt adder_modulator VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN VREFPQ VREFNQ IBIAS CLK RST_N
+ DOUT2 DOUT1 DOUT0

xbias VDDA VSSA IBIAS ib1 ib2 bias_tree

xphases VDDD VSSD CLK ready done settled ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases

xint1 VDDA VSSA VDDD VSSD INP INN VCM VCMI VREFP VREFN ib1 x1p x1n
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel6 sel5 sel4 sel3 sel2 sel1 sel0 run integrator1

xint2 VDDA VSSA VDDD VSSD x1p x1n VCM VCMI ib2 x2p x2n
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run integrator2

xquant VDDA VSSA VDDD VSSD INP INN x1p x1n x2p x2n VCM VREFPQ VREFNQ
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk mup mdn lup ldn data ready settled quantizer

xcontrol VDDD VSSD CLK RST_N ready data DOUT2 DOUT1 DOUT0 done mup mdn lup ldn
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 run controller

* estimated wire loads
* Phase nets run across both integrators and the adder, about 1 mm of metal each.
cph1 ph1 VSSD 100f
cph1b ph1b VSSD 100f
cph1e ph1e VSSD 60f
cph1eb ph1eb VSSD 60f
cph2 ph2 VSSD 100f
cph2b ph2b VSSD 100f
cph2e ph2e VSSD 60f
cph2eb ph2eb VSSD 60f
cx1p x1p VSSA 20f
cx1n x1n VSSA 20f
cx2p x2p VSSA 20f
cx2n x2n VSSA 20f
cinp INP VSSA 20f
cinn INN VSSA 20f
ccmp cmpclk VSSD 10f
cready ready VSSD 10f
cdata data VSSD 10f
.ends
