* Integrator settling to 0.1 percent with a 2 us phase 1

.include ../cells/ota.spice
.include ../cells/ota2.spice
.include ../cells/bias_tree.spice
.include ../cells/int1_network.spice
.include ../cells/int2_network.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/clock_phases.spice

.param tclk=4u
.param tfast=781.25n
.param nfast=24
.param tslow={nfast*tfast+tclk/2}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
ibias vdda ibias 5u

* input U = +FS/8 through the channel amplifier's 1 kohm
vinp inp_src 0 0.95
vinn inn_src 0 0.85
rinp inp_src inp 1k
rinn inn_src inn 1k

* clock, phase 1 is CLK high
* Normal cycles in reset come first, so the CMFB has settled from power-up before the slow cycles.
vclkfast clk_fast 0 pulse(0 {vdd} {tfast/2} 1n 1n {tfast/2-1n} {tfast} {nfast})
vclkslow clk_src clk_fast pulse(0 {vdd} {tslow} 1n 1n {tclk/2-1n} {tclk})
xclkbuf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphases vddd 0 clk 0 vddd 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
ccmpclk cmpclk 0 5f

* DAC codes k = 5 in the first integration and k = 2 in the second, so X1 steps by
* -FS/4 and then +FS/2, and X2 by X1 = -FS/4 in the second integration
vhigh sel_high 0 {vdd}
vlow sel_low 0 0
vmid sel_mid_src 0 pwl(0 {vdd} {tslow+0.75*tclk} {vdd} {tslow+0.75*tclk+1n} 0)
rmid sel_mid_src sel_mid 100
vrun run_src 0 pwl(0 0 {tslow} 0 {tslow+1n} {vdd})
rrun run_src run 100

* blocks under test, integrator 2 and the adder units load integrator 1
xbias vdda 0 ibias ib1 ib2 bias_tree
xint1 vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn ib1 x1p x1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ sel_low sel_low sel_mid sel_mid sel_mid sel_high sel_high run integrator1
xint2 vdda 0 vddd 0 x1p x1n vcm vcmi ib2 x2p x2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run integrator2

* adder bottom plates, two 100 fF units on X1 and one on X2 per side
xa1p1 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1p2 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n1 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n2 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2p x2p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2n x2n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.tran 1n {tslow+1.5*tclk+100n} 0 1n

.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(ph1e) v(vddd) v(run) v(ph1) v(ph2) v(ph2e) v(xint1.sp) v(xint1.sn) v(xint1.xnetwork.topp) v(xint1.xnetwork.topn) v(xint1.xnetwork.dacp0) v(xint1.xnetwork.dacp6) v(xint1.xnetwork.inp_plate) v(xint1.cmc)
run
let half = 0.5 * vecmax(v(vddd))
meas tran tstart when v(ph1e)=$&half rise=last
meas tran tstop when v(ph1e)=$&half fall=last
let tbefore = tstart - 10n
let tlate = tstop - 5n
let vd1 = v(x1p) - v(x1n)
let vd2 = v(x2p) - v(x2n)
meas tran v1before find vd1 at=$&tbefore
meas tran v1end find vd1 at=$&tlate
meas tran v2before find vd2 at=$&tbefore
meas tran v2end find vd2 at=$&tlate
let tol1 = 0.001 * abs(v1end - v1before)
let tol2 = 0.001 * abs(v2end - v2before)
let err1 = abs(vd1 - v1end)
let err2 = abs(vd2 - v2end)
meas tran t1 when err1=$&tol1 cross=last from=$&tstart to=$&tlate
meas tran t2 when err2=$&tol2 cross=last from=$&tstart to=$&tlate
let int1_ns = 1e9 * (t1 - tstart)
let int2_ns = 1e9 * (t2 - tstart)
let int1_step_mv = 1e3 * (v1end - v1before)
let int2_step_mv = 1e3 * (v2end - v2before)
print int1_ns int2_ns int1_step_mv int2_step_mv
.endc
.end
