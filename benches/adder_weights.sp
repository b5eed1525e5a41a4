* Passive adder weights from top-plate samples

.include ../cells/clock_phases.spice
.include ../cells/comparator.spice
.include ../cells/passive_adder.spice
.include ../cells/adder_drivers.spice
.include ../cells/quantizer.spice

.param tclk=781.25n
.param tdel=100n
.param step=50m

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 50
vrefpq vrefpq_src 0 1.0
rrefpq vrefpq_src vrefpq 50
vrefnq vrefnq_src 0 0.8
rrefnq vrefnq_src vrefnq 50

* clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* Each input steps by 100 mV differential in its own cycle, after a zero cycle.
* Steps land in Phi2, 300 ns after the sampling edge.
.param t1={tdel+1.5*tclk+300n}
.param t2={t1+tclk}
.param t3={t2+tclk}
.param t4={t3+tclk}
vup up_src 0 pwl(0 0.9 {t1} 0.9 {t1+1n} {0.9+step} {t2} {0.9+step} {t2+1n} 0.9)
vun un_src 0 pwl(0 0.9 {t1} 0.9 {t1+1n} {0.9-step} {t2} {0.9-step} {t2+1n} 0.9)
vx1p x1p_src 0 pwl(0 0.9 {t2} 0.9 {t2+1n} {0.9+step} {t3} {0.9+step} {t3+1n} 0.9)
vx1n x1n_src 0 pwl(0 0.9 {t2} 0.9 {t2+1n} {0.9-step} {t3} {0.9-step} {t3+1n} 0.9)
vx2p x2p_src 0 pwl(0 0.9 {t3} 0.9 {t3+1n} {0.9+step} {t4} {0.9+step} {t4+1n} 0.9)
vx2n x2n_src 0 pwl(0 0.9 {t3} 0.9 {t3+1n} {0.9-step} {t4} {0.9-step} {t4+1n} 0.9)
rup up_src up 1k
run un_src un 1k
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k
rx2p x2p_src x2p 1k
rx2n x2n_src x2n 1k

* phases, with DONE held high so that the comparator stays in reset
xphases vddd 0 clk ready vddd settled ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
xdut vdda 0 vddd 0 up un x1p x1n x2p x2n vcm vrefpq vrefnq
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk 0 0 0 0 data ready settled quantizer

* A 5 ns step moved both weights by under 0.001 % from a 0.5 ns step at all three corners
* and is faster, which the mismatch samples need.

* samples, 200 ns into each Phi2
.option reltol=1e-5 vntol=1e-8
.tran 5n {t4+200n}
.meas tran pzero find v(xdut.topp) at={t1-100n}
.meas tran nzero find v(xdut.topn) at={t1-100n}
.meas tran pu find v(xdut.topp) at={t2-100n}
.meas tran nu find v(xdut.topn) at={t2-100n}
.meas tran px1 find v(xdut.topp) at={t3-100n}
.meas tran nx1 find v(xdut.topn) at={t3-100n}
.meas tran px2 find v(xdut.topp) at={t4-100n}
.meas tran nx2 find v(xdut.topn) at={t4-100n}
.meas tran vzero param={pzero-nzero}
.meas tran vu param={pu-nu}
.meas tran vx1 param={px1-nx1}
.meas tran vx2 param={px2-nx2}
.meas tran x1_error_pct param={100*abs((vx1-vzero)/(2*(vu-vzero))-1)}
.meas tran x2_error_pct param={100*abs((vx2-vzero)/(vu-vzero)-1)}
.meas tran x1_signed_error_pct param={100*((vx1-vzero)/(2*(vu-vzero))-1)}
.meas tran x2_signed_error_pct param={100*((vx2-vzero)/(vu-vzero)-1)}
.meas tran top_gain param={(vu-vzero)/(-2*step)}

* each side's weights from its own top-plate steps, and the offset left at zero input
.meas tran x1_weight_p param={(px1-pzero)/(pu-pzero)}
.meas tran x1_weight_n param={(nx1-nzero)/(nu-nzero)}
.meas tran x2_weight_p param={(px2-pzero)/(pu-pzero)}
.meas tran x2_weight_n param={(nx2-nzero)/(nu-nzero)}
.meas tran top_difference_mv param={1000*abs(vzero)}
.end
