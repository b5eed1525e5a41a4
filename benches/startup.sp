* Output common-mode start-up of both integrators after a 10 us supply ramp

.include ../cells/ota.spice
.include ../cells/ota2.spice
.include ../cells/bias_tree.spice
.include ../cells/int1_network.spice
.include ../cells/int2_network.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/clock_phases.spice

.param tclk=781.25n
.param tramp=10u
.param cycles=128

* supplies and references ramp together
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vdd})
vcm vcm 0 pwl(0 0 {tramp} 0.9)
vcmi vcmi 0 pwl(0 0 {tramp} 0.5)
vrefp vrefp 0 pwl(0 0 {tramp} 1.3)
vrefn vrefn 0 pwl(0 0 {tramp} 0.5)
ibias vdda ibias 5u

* zero input through the channel amplifier's 1 kohm
rinp vcm inp 1k
rinn vcm inn 1k

* clock through a kit buffer on the ramping supply
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xclkbuf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphases vddd 0 clk 0 vddd 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
ccmpclk cmpclk 0 5f

* RUN rises four cycles after the ramp; codes k = 3, 4, 4, 3 keep both integrators bounded
vrun run_src 0 pwl(0 0 {tramp+4*tclk} 0 {tramp+4*tclk+1n} {vdd})
rrun run_src run 100
vsel3 sel3_src 0 pulse(0 {vdd} {tramp+4.75*tclk} 1n 1n {2*tclk-1n} {4*tclk})
rsel3 sel3_src sel3 100
vsel012 sel_high_src 0 pwl(0 0 {tramp} {vdd})
rsel012 sel_high_src sel_high 100

xbias vdda 0 ibias ib1 ib2 bias_tree
xint1 vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn ib1 x1p x1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ 0 0 0 sel3 sel_high sel_high sel_high run integrator1
xint2 vdda 0 vddd 0 x1p x1n vcm vcmi ib2 x2p x2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run integrator2

* adder bottom plates
xa1p1 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1p2 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n1 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n2 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2p x2p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2n x2n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.tran 2n {tramp+cycles*tclk} 0 5n

.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) v(vddd) v(ph1e) v(ph2e)
run

* The common mode is read just before each phase ends, where the outputs are sampled.
* Charge injection moves it for a few ns after each edge, and that is not counted.
let half = 0.5 * vecmax(v(vddd))
let err1 = abs(0.5 * (v(x1p) + v(x1n)) - v(vcm))
let err2 = abs(0.5 * (v(x2p) + v(x2n)) - v(vcm))
let err = 0.5 * (err1 + err2 + abs(err1 - err2))
let tbad = 0
let worst_late = 0
let k = 1
while k <= 126
  meas tran tend1 when v(ph1e)=$&half fall=$&k from=10u
  let tprobe = tend1 - 3n
  meas tran e1 find err at=$&tprobe
  if e1 > 0.02
    let tbad = tend1
  end
  meas tran tend2 when v(ph2e)=$&half fall=$&k from=10u
  let tprobe = tend2 - 3n
  meas tran e2 find err at=$&tprobe
  if e2 > 0.02
    let tbad = tend2
  end
  if k > 96
    let worst_late = 0.5 * (worst_late + e1 + abs(worst_late - e1))
    let worst_late = 0.5 * (worst_late + e2 + abs(worst_late - e2))
  end
  let k = k + 1
end
let cm_cycles = 0
if tbad > 10u
  let cm_cycles = ceil((tbad - 10u) / 781.25n)
end
let cm_error_late_mv = 1e3 * worst_late
print cm_cycles cm_error_late_mv
.endc
.end
