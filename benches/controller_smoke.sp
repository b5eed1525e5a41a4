Controller d_cosim smoke test

* build/controller comes from make controller and make controller-netlist
.include ../cells/controller_cosim.spice
.include ../cells/controller_gates.spice
.include $ROOT/build/controller/sar_dwa_controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* supplies
Vddd vddd 0 {vdd}
Vssd vssd 0 0

* clock and reset through 100 ohm
Vclk clk_source 0 PULSE(0 {vdd} 0 1n 1n 389.625n 781.25n)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 200n 0 201n {vdd})
Rrst rst_source rst_n 100

* comparator pulses, three a Phi2
* Codes 6 (in reset), 5, 2, 7 and 0, each bit set on DATA as READY rises.
Vready ready_source 0 PWL(0 0
+ 410.625n 0 411.625n {vdd} 416.625n {vdd} 417.625n 0
+ 428.625n 0 429.625n {vdd} 434.625n {vdd} 435.625n 0
+ 446.625n 0 447.625n {vdd} 452.625n {vdd} 453.625n 0
+ 1191.875n 0 1192.875n {vdd} 1197.875n {vdd} 1198.875n 0
+ 1209.875n 0 1210.875n {vdd} 1215.875n {vdd} 1216.875n 0
+ 1227.875n 0 1228.875n {vdd} 1233.875n {vdd} 1234.875n 0
+ 1973.125n 0 1974.125n {vdd} 1979.125n {vdd} 1980.125n 0
+ 1991.125n 0 1992.125n {vdd} 1997.125n {vdd} 1998.125n 0
+ 2009.125n 0 2010.125n {vdd} 2015.125n {vdd} 2016.125n 0
+ 2754.375n 0 2755.375n {vdd} 2760.375n {vdd} 2761.375n 0
+ 2772.375n 0 2773.375n {vdd} 2778.375n {vdd} 2779.375n 0
+ 2790.375n 0 2791.375n {vdd} 2796.375n {vdd} 2797.375n 0
+ 3535.625n 0 3536.625n {vdd} 3541.625n {vdd} 3542.625n 0
+ 3553.625n 0 3554.625n {vdd} 3559.625n {vdd} 3560.625n 0
+ 3571.625n 0 3572.625n {vdd} 3577.625n {vdd} 3578.625n 0)
Rready ready_source ready 100
Vdata data_source 0 PWL(0 0
+ 410.625n 0 411.625n {vdd} 446.625n {vdd} 447.625n 0
+ 1191.875n 0 1192.875n {vdd} 1209.875n {vdd} 1210.875n 0 1227.875n 0 1228.875n {vdd}
+ 1973.125n {vdd} 1974.125n 0 1991.125n 0 1992.125n {vdd} 2009.125n {vdd} 2010.125n 0
+ 2754.375n 0 2755.375n {vdd}
+ 3535.625n {vdd} 3536.625n 0)
Rdata data_source data 100

* both controllers with the next stage on every output
* The gate-level copy has a supply of its own, so its power can be read.
Vddg vddg 0 {vdd}
Xcosim vddd vssd clk rst_n ready data c_dout2 c_dout1 c_dout0 c_done c_mup c_mdn c_lup c_ldn
+ c_sel6 c_sel5 c_sel4 c_sel3 c_sel2 c_sel1 c_sel0 c_run controller
Xgates vddg vssd clk rst_n ready data g_dout2 g_dout1 g_dout0 g_done g_mup g_mdn g_lup g_ldn
+ g_sel6 g_sel5 g_sel4 g_sel3 g_sel2 g_sel1 g_sel0 g_run controller_gates
Xload_c_dout2 c_dout2 vssd vssd vddd vddd nc_c_dout2 sky130_fd_sc_hd__inv_1
Xload_c_dout1 c_dout1 vssd vssd vddd vddd nc_c_dout1 sky130_fd_sc_hd__inv_1
Xload_c_dout0 c_dout0 vssd vssd vddd vddd nc_c_dout0 sky130_fd_sc_hd__inv_1
Xload_c_done c_done vssd vssd vddd vddd nc_c_done sky130_fd_sc_hd__inv_1
Xload_c_run c_run vssd vssd vddd vddd nc_c_run sky130_fd_sc_hd__inv_1
Cload_c_mup c_mup 0 50f
Cload_c_mdn c_mdn 0 50f
Cload_c_lup c_lup 0 50f
Cload_c_ldn c_ldn 0 50f
Cload_c_sel6 c_sel6 0 50f
Cload_c_sel5 c_sel5 0 50f
Cload_c_sel4 c_sel4 0 50f
Cload_c_sel3 c_sel3 0 50f
Cload_c_sel2 c_sel2 0 50f
Cload_c_sel1 c_sel1 0 50f
Cload_c_sel0 c_sel0 0 50f
Xload_g_dout2 g_dout2 vssd vssd vddd vddd nc_g_dout2 sky130_fd_sc_hd__inv_1
Xload_g_dout1 g_dout1 vssd vssd vddd vddd nc_g_dout1 sky130_fd_sc_hd__inv_1
Xload_g_dout0 g_dout0 vssd vssd vddd vddd nc_g_dout0 sky130_fd_sc_hd__inv_1
Xload_g_done g_done vssd vssd vddd vddd nc_g_done sky130_fd_sc_hd__inv_1
Xload_g_run g_run vssd vssd vddd vddd nc_g_run sky130_fd_sc_hd__inv_1
Cload_g_mup g_mup 0 50f
Cload_g_mdn g_mdn 0 50f
Cload_g_lup g_lup 0 50f
Cload_g_ldn g_ldn 0 50f
Cload_g_sel6 g_sel6 0 50f
Cload_g_sel5 g_sel5 0 50f
Cload_g_sel4 g_sel4 0 50f
Cload_g_sel3 g_sel3 0 50f
Cload_g_sel2 g_sel2 0 50f
Cload_g_sel1 g_sel1 0 50f
Cload_g_sel0 g_sel0 0 50f

.control
save vddd clk rst_n ready data i(vddg)
+ c_dout2 c_dout1 c_dout0 c_done c_mup c_mdn c_lup c_ldn c_run
+ c_sel6 c_sel5 c_sel4 c_sel3 c_sel2 c_sel1 c_sel0
+ g_dout2 g_dout1 g_dout0 g_done g_mup g_mdn g_lup g_ldn g_run
+ g_sel6 g_sel5 g_sel4 g_sel3 g_sel2 g_sel1 g_sel0
tran 2n 4250n

* codes and selections late in Phi1, one conversion after another
compose times values 1900n 2680n 3460n 4240n
compose codes values 5 2 7 0
compose selections values 31 96 127 0
let half = v(vddd)[0] / 2
let errors = 0
foreach net c_ g_
  let index = 0
  while index lt 4
    let when = times[index]
    meas tran bit2 find v({$net}dout2) at=$&when
    meas tran bit1 find v({$net}dout1) at=$&when
    meas tran bit0 find v({$net}dout0) at=$&when
    let code = 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
    let selection = 0
    let weight = 1
    foreach element sel0 sel1 sel2 sel3 sel4 sel5 sel6
      meas tran level find v({$net}$element) at=$&when
      let selection = selection + weight * (level gt half)
      let weight = 2 * weight
    end
    if code ne codes[index]
      let errors = errors + 1
    end
    if selection ne selections[index]
      let errors = errors + 1
    end
    echo "$net code at $&when s: $&code, selection $&selection"
    let index = index + 1
  end
  meas tran run_early find v({$net}run) at=1500n
  meas tran run_late find v({$net}run) at=1600n
  if run_early gt half
    let errors = errors + 1
  end
  if run_late lt half
    let errors = errors + 1
  end
end
echo "smoke_errors = $&errors"

* gate-level power over the last four cycles
meas tran gates_current avg i(vddg) from=1125n to=4250n
let gates_power = -1e6 * gates_current * v(vddd)[0]
echo "controller_gates_uw = $&gates_power"
rusage time
.endc

.end
