* Comparator offset by a successive-approximation search at VCM

.include ../cells/comparator.spice

.param tclk=50n
.param first_step=18m
.param radix=1.8
.param steps=13
.param reach={first_step*(1-pow(radix,-steps))/(1-1/radix)}
.param tend={steps*tclk+10n}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* search register
* The step is charged into servo 4 ns after the clock falls, because a decision near the trip point
* can still set the output latch just after the fall. A radix below two lets a later step undo a
* decision made before the last step had settled through the 10 kOhm and 400 fF. The step size
* changes at each clock rise, while the window is closed, and 1.5 ns is the window's area.
cservo servo 0 1p
rservo servo 0 1t
vwindow window 0 pulse(0 1 {tclk+4n} 0.5n 0.5n 1n {tclk})
bstep 0 servo i={1p/1.5n*first_step*pow(radix,1-floor(time/tclk+0.5))*v(window)*(1-2*v(data)/vdd)}

* differential input through the top-plate impedance
vcm cm 0 0.9
epos psrc cm servo 0 0.5
eneg nsrc cm servo 0 -0.5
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

* result
* A search that ends within 1 mV of its reach has not bracketed the trip point, so the measure
* finds nothing and the run fails.
vdone done 0 pwl(0 0 {tend-5n} 0 {tend-4n} 1)
bcheck check 0 v={v(done)*(abs(v(servo)) < reach-1m ? 1 : 0)}

.tran 0.2n {tend}
.meas tran offset_v find v(servo) when v(check)=0.5 rise=1
.meas tran offset_mv param={1000*offset_v}
.end
