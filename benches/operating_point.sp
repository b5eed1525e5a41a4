* Input-pair tail headroom and supply current of both OTAs, in reset and in operation

.include ../cells/ota.spice
.include ../cells/ota2.spice
.include ../cells/bias_tree.spice
.include ../cells/int1_network.spice
.include ../cells/int2_network.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/clock_phases.spice

.param tclk=781.25n
.param nreset=30
.param nrun=10
.param nswing=8

* each integrator on its own analog supply, so its OTA current can be read
vdda vdda 0 {vdd}
vdda1 vdda1 0 {vdd}
vdda2 vdda2 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
ibias vdda ibias 5u

* zero input through the channel amplifier's 1 kohm
rinp vcm inp 1k
rinn vcm inn 1k

* clock
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xclkbuf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphases vddd 0 clk 0 vddd 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
ccmpclk cmpclk 0 5f

* reset first, then codes k = 3, 4, 4, 3
vrun run_src 0 pwl(0 0 {nreset*tclk} 0 {nreset*tclk+1n} {vdd})
rrun run_src run 100
vsel3 sel3_run 0 pulse(0 {vdd} {(nreset+0.75)*tclk} 1n 1n {2*tclk-1n} {4*tclk} 3)
rsel3 sel3_src sel3 100

* From cycle nreset+11 on, four codes 3, then four 4s and four 3s in turn, which swing X1 between about
* -0.2 and +0.2 V differential, for the sinks' and sources' headroom at X1's peak
vswing sel3_src sel3_run pulse(0 {vdd} {(nreset+14.75)*tclk} 1n 1n {4*tclk-1n} {8*tclk})

xbias vdda 0 ibias ib1 ib2 bias_tree
xint1 vdda1 0 vddd 0 inp inn vcm vcmi vrefp vrefn ib1 x1p x1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ 0 0 0 sel3 vddd vddd vddd run integrator1
xint2 vdda2 0 vddd 0 x1p x1n vcm vcmi ib2 x2p x2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run integrator2

* adder bottom plates
xa1p1 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1p2 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n1 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n2 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2p x2p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2n x2n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.tran 2n {(nreset+12+nswing)*tclk} 0 5n

* tail figures are the |Vds| of the cascode next to the pair, the device that runs out first
.meas tran tail1_vds_reset min par('v(xint1.xota.ntail)-v(xint1.xota.tail)') from={(nreset-2)*tclk} to={nreset*tclk}
.meas tran tail1_vds_run min par('v(xint1.xota.ntail)-v(xint1.xota.tail)') from={(nreset+nrun-2)*tclk} to={(nreset+nrun)*tclk}
.meas tran tail2_vds_reset min par('v(xint2.xota.ntail)-v(xint2.xota.tail)') from={(nreset-2)*tclk} to={nreset*tclk}
.meas tran tail2_vds_run min par('v(xint2.xota.ntail)-v(xint2.xota.tail)') from={(nreset+nrun-2)*tclk} to={(nreset+nrun)*tclk}
.meas tran tail1_source_vds_run min par('v(vdda1)-v(xint1.xota.ntail)') from={(nreset+nrun-2)*tclk} to={(nreset+nrun)*tclk}
.meas tran tail2_source_vds_run min par('v(vdda2)-v(xint2.xota.ntail)') from={(nreset+nrun-2)*tclk} to={(nreset+nrun)*tclk}
.meas tran input_cm1_reset avg par('0.5*(v(xint1.sp)+v(xint1.sn))') from={(nreset-2)*tclk} to={nreset*tclk}
.meas tran input_cm1_run avg par('0.5*(v(xint1.sp)+v(xint1.sn))') from={(nreset+nrun-2)*tclk} to={(nreset+nrun)*tclk}
.meas tran ota1_ua avg par('-1e6*i(vdda1)') from={(nreset+nrun-4)*tclk} to={(nreset+nrun)*tclk}
.meas tran ota2_ua avg par('-1e6*i(vdda2)') from={(nreset+nrun-4)*tclk} to={(nreset+nrun)*tclk}
.meas tran bias_tree_ua avg par('-1e6*i(vdda)') from={(nreset+nrun-4)*tclk} to={(nreset+nrun)*tclk}

* X1 at its two settled extremes, then the sinks' |Vds| (the folding nodes' voltage) and the output
* sources' |Vds| (VDDA less srcp or srcn). The minimum is taken over the whole swing phase, so it
* includes the switches' kicks on X1.
.meas tran ota1_x1_high find par('v(x1p)-v(x1n)') at={(nreset+13.95)*tclk}
.meas tran ota1_x1_low find par('v(x1p)-v(x1n)') at={(nreset+17.95)*tclk}
.meas tran ota1_sink_vds_peak min par('min(v(xint1.xota.foldp),v(xint1.xota.foldn))') from={(nreset+12)*tclk} to={(nreset+12+nswing)*tclk}
.meas tran ota1_source_vds_peak min par('min(v(vdda1)-v(xint1.xota.srcp),v(vdda1)-v(xint1.xota.srcn))') from={(nreset+12)*tclk} to={(nreset+12+nswing)*tclk}
.end
