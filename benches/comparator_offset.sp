* Comparator offset on a slow differential ramp at VCM

.include ../cells/comparator.spice

.param tclk=50n
.param ramp=30m
.param cycles=300
.param tramp={cycles*tclk}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* differential ramp through the top-plate impedance
vinp psrc 0 pwl(0 {0.9-ramp/2} {tramp} {0.9+ramp/2})
vinn nsrc 0 pwl(0 {0.9+ramp/2} {tramp} {0.9-ramp/2})
rinp psrc inp 10k
rinn nsrc inn 10k
cinp inp 0 400f
cinn inn 0 400f

* comparator clock through a kit buffer, 25 ns evaluate and 25 ns reset
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

xdut vdda 0 vddd 0 inp inn clk data ready comparator
cdata data 0 5f
cready ready 0 10f

.tran 0.2n {tramp}
.meas tran tflip when v(data)={vdd/2} rise=last
.meas tran vpflip find v(psrc) when v(data)={vdd/2} rise=last
.meas tran vnflip find v(nsrc) when v(data)={vdd/2} rise=last
.meas tran offset_mv param={1000*(vpflip-vnflip)}
.end
