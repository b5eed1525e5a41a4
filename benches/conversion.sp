* SAR conversion time and quantizer transfer

.include ../cells/clock_phases.spice
.include ../cells/comparator.spice
.include ../cells/passive_adder.spice
.include ../cells/adder_drivers.spice
.include ../cells/quantizer.spice
.include ../cells/controller_cosim.spice

.param tclk=781.25n
.param tdel=100n

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 50
vrefpq vrefpq_src 0 1.0
rrefpq vrefpq_src vrefpq 50
vrefnq vrefnq_src 0 0.8
rrefnq vrefnq_src vrefnq 50

* clock and reset through kit buffers
vclk clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 {tdel+tclk/4} 0 {tdel+tclk/4+1n} {vdd})
xrst rst_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* Input Y on the U branch, one value per conversion from the third CLK fall on:
* the 8 code centres, then 1 mV at the comparator above and below each threshold.
* X1 and X2 rest at VCM through the same source resistance.
vup up_src 0 pwl(
+ 0 0.9
+ {tdel+tclk/2+1*tclk+300n} 0.9 {tdel+tclk/2+1*tclk+301n} 0.55
+ {tdel+tclk/2+2*tclk+300n} 0.55 {tdel+tclk/2+2*tclk+301n} 0.65
+ {tdel+tclk/2+3*tclk+300n} 0.65 {tdel+tclk/2+3*tclk+301n} 0.75
+ {tdel+tclk/2+4*tclk+300n} 0.75 {tdel+tclk/2+4*tclk+301n} 0.85
+ {tdel+tclk/2+5*tclk+300n} 0.85 {tdel+tclk/2+5*tclk+301n} 0.95
+ {tdel+tclk/2+6*tclk+300n} 0.95 {tdel+tclk/2+6*tclk+301n} 1.05
+ {tdel+tclk/2+7*tclk+300n} 1.05 {tdel+tclk/2+7*tclk+301n} 1.15
+ {tdel+tclk/2+8*tclk+300n} 1.15 {tdel+tclk/2+8*tclk+301n} 1.25
+ {tdel+tclk/2+9*tclk+300n} 1.25 {tdel+tclk/2+9*tclk+301n} 1.20215
+ {tdel+tclk/2+10*tclk+300n} 1.20215 {tdel+tclk/2+10*tclk+301n} 1.19785
+ {tdel+tclk/2+11*tclk+300n} 1.19785 {tdel+tclk/2+11*tclk+301n} 0.702151
+ {tdel+tclk/2+12*tclk+300n} 0.702151 {tdel+tclk/2+12*tclk+301n} 0.697849
+ {tdel+tclk/2+13*tclk+300n} 0.697849 {tdel+tclk/2+13*tclk+301n} 1.00215
+ {tdel+tclk/2+14*tclk+300n} 1.00215 {tdel+tclk/2+14*tclk+301n} 0.99785
+ {tdel+tclk/2+15*tclk+300n} 0.99785 {tdel+tclk/2+15*tclk+301n} 0.902151
+ {tdel+tclk/2+16*tclk+300n} 0.902151 {tdel+tclk/2+16*tclk+301n} 0.897849
+ {tdel+tclk/2+17*tclk+300n} 0.897849 {tdel+tclk/2+17*tclk+301n} 0.80215
+ {tdel+tclk/2+18*tclk+300n} 0.80215 {tdel+tclk/2+18*tclk+301n} 0.797849
+ {tdel+tclk/2+19*tclk+300n} 0.797849 {tdel+tclk/2+19*tclk+301n} 1.10215
+ {tdel+tclk/2+20*tclk+300n} 1.10215 {tdel+tclk/2+20*tclk+301n} 1.09785
+ {tdel+tclk/2+21*tclk+300n} 1.09785 {tdel+tclk/2+21*tclk+301n} 0.602151
+ {tdel+tclk/2+22*tclk+300n} 0.602151 {tdel+tclk/2+22*tclk+301n} 0.597849)
vun un_src 0 pwl(
+ 0 0.9
+ {tdel+tclk/2+1*tclk+300n} 0.9 {tdel+tclk/2+1*tclk+301n} 1.25
+ {tdel+tclk/2+2*tclk+300n} 1.25 {tdel+tclk/2+2*tclk+301n} 1.15
+ {tdel+tclk/2+3*tclk+300n} 1.15 {tdel+tclk/2+3*tclk+301n} 1.05
+ {tdel+tclk/2+4*tclk+300n} 1.05 {tdel+tclk/2+4*tclk+301n} 0.95
+ {tdel+tclk/2+5*tclk+300n} 0.95 {tdel+tclk/2+5*tclk+301n} 0.85
+ {tdel+tclk/2+6*tclk+300n} 0.85 {tdel+tclk/2+6*tclk+301n} 0.75
+ {tdel+tclk/2+7*tclk+300n} 0.75 {tdel+tclk/2+7*tclk+301n} 0.65
+ {tdel+tclk/2+8*tclk+300n} 0.65 {tdel+tclk/2+8*tclk+301n} 0.55
+ {tdel+tclk/2+9*tclk+300n} 0.55 {tdel+tclk/2+9*tclk+301n} 0.597849
+ {tdel+tclk/2+10*tclk+300n} 0.597849 {tdel+tclk/2+10*tclk+301n} 0.602151
+ {tdel+tclk/2+11*tclk+300n} 0.602151 {tdel+tclk/2+11*tclk+301n} 1.09785
+ {tdel+tclk/2+12*tclk+300n} 1.09785 {tdel+tclk/2+12*tclk+301n} 1.10215
+ {tdel+tclk/2+13*tclk+300n} 1.10215 {tdel+tclk/2+13*tclk+301n} 0.797849
+ {tdel+tclk/2+14*tclk+300n} 0.797849 {tdel+tclk/2+14*tclk+301n} 0.80215
+ {tdel+tclk/2+15*tclk+300n} 0.80215 {tdel+tclk/2+15*tclk+301n} 0.897849
+ {tdel+tclk/2+16*tclk+300n} 0.897849 {tdel+tclk/2+16*tclk+301n} 0.902151
+ {tdel+tclk/2+17*tclk+300n} 0.902151 {tdel+tclk/2+17*tclk+301n} 0.99785
+ {tdel+tclk/2+18*tclk+300n} 0.99785 {tdel+tclk/2+18*tclk+301n} 1.00215
+ {tdel+tclk/2+19*tclk+300n} 1.00215 {tdel+tclk/2+19*tclk+301n} 0.697849
+ {tdel+tclk/2+20*tclk+300n} 0.697849 {tdel+tclk/2+20*tclk+301n} 0.702151
+ {tdel+tclk/2+21*tclk+300n} 0.702151 {tdel+tclk/2+21*tclk+301n} 1.19785
+ {tdel+tclk/2+22*tclk+300n} 1.19785 {tdel+tclk/2+22*tclk+301n} 1.20215)
rup up_src up 1k
run un_src un 1k
rx1p vcm x1p 1k
rx1n vcm x1n 1k
rx2p vcm x2p 1k
rx2n vcm x2n 1k

* quantizer with its clock generator and controller
xphases vddd 0 clk ready done ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
xdut vdda 0 vddd 0 up un x1p x1n x2p x2n vcm vrefpq vrefnq
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk mup mdn lup ldn data ready quantizer
xlogic vddd 0 clk rst_n ready data dout2 dout1 dout0 done mup mdn lup ldn
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 run controller

* DWA selection loads, one integrator DAC element each
csel6 sel6 0 10f
csel5 sel5 0 10f
csel4 sel4 0 10f
csel3 sel3 0 10f
csel2 sel2 0 10f
csel1 sel1 0 10f
csel0 sel0 0 10f
crun run 0 10f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f

* The run starts from zero node voltages (uic): the operating point never converged (gmin and
* source stepping fail, and the transient operating point ran for over 9 minutes at tt). Two
* reset cycles pass before the first conversion. xtrtol=7 keeps SPICE's usual truncation-error
* tolerance, which ngspice otherwise lowers to 1 for the whole deck once an XSPICE device is in it.
.option klu reltol=1e-4 vntol=1e-6
.tran 0.5n {tdel+24.6*tclk} 0 2n uic

.control
set xtrtol=7
run
let vd = v(xdut.topn) - v(xdut.topp)
meas tran supply find v(vddd) at=10n
let half = supply / 2
let ys = vector(22)
* compose would read '-0.7 -0.5' as one difference, so each value is set on its own
let ys[0] = -0.7
let ys[1] = -0.5
let ys[2] = -0.3
let ys[3] = -0.1
let ys[4] = 0.1
let ys[5] = 0.3
let ys[6] = 0.5
let ys[7] = 0.7
let ys[8] = 0.604301
let ys[9] = 0.595699
let ys[10] = -0.395699
let ys[11] = -0.404301
let ys[12] = 0.204301
let ys[13] = 0.195699
let ys[14] = 0.00430108
let ys[15] = -0.00430108
let ys[16] = -0.195699
let ys[17] = -0.204301
let ys[18] = 0.404301
let ys[19] = 0.395699
let ys[20] = -0.595699
let ys[21] = -0.604301
let vs = vector(22)
let codes = vector(22)
let times = vector(22)

* sampling edge, sampled top plates, third ready edge and output code of each conversion
let i = 0
while i < 22
  let k = i + 2
  let kf = k + 1
  * the clock buffer starts from zero node voltages, so its edges are counted after 50 ns
  meas tran tsamp when v(clk)=$&half fall=$&kf td=50n
  let tdec = tsamp + 1n
  meas tran tfirst when v(cmpclk)=$&half rise=1 td=$&tdec
  meas tran tthird when v(ready)=$&half rise=3 td=$&tdec
  let tpre = tfirst - 0.5n
  meas tran vpre find vd at=$&tpre
  let tread = tsamp + 7.8125e-07 - 5n
  meas tran b2 find v(dout2) at=$&tread
  meas tran b1 find v(dout1) at=$&tread
  meas tran b0 find v(dout0) at=$&tread
  let vs[i] = vpre
  let times[i] = tthird - tsamp
  let codes[i] = 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  let i = i + 1
end

* ideal codes from the measured top-plate gain, which the DAC steps share
let gain = (vs[7] - vs[0]) / (ys[7] - ys[0])
let wrong = 0
let i = 0
while i < 22
  let ideal = 0
  let near = 0
  let j = -3
  while j <= 3
    let threshold = gain * j * 0.2
    if vs[i] gt threshold
      let ideal = ideal + 1
    end
    if abs(vs[i] - threshold) lt 0.5m
      let near = 1
    end
    let j = j + 1
  end
  if near = 0
    if codes[i] ne ideal
      let wrong = wrong + 1
    end
  end
  let y = ys[i]
  let top = vs[i]
  let code = codes[i]
  let took = times[i]
  echo conversion $&i y $&y top $&top code $&code ideal $&ideal time $&took
  let i = i + 1
end
let time_ns = 1e9 * vecmax(times)
let top_gain = 4 * gain
echo "time_ns = $&time_ns"
echo "wrong_codes = $&wrong"
echo "top_gain = $&top_gain"
.endc
.end
