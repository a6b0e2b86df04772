martemp sensor: woken from power-down by EN with CLK running, one record for every figure
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1

* CLK with 1 ns edges and 60 % duty in fast mode, 10 ns edges and 40 % duty in low power; the
* slow edges cost fewer steps where CLK runs eight times slower
.include tran_fixture.spice
.param edge={speed ? 1n : 10n}
.param duty={speed ? 0.6 : 0.4}

* The final window is the last eight chopper periods. It must open four loop time constants
* (2.5 us fast, 6.5 us low power) after the measured wake-up, which took up to 46 and 287 us
* (CI run of 6780389); meas/sensor.py refuses a window that opens earlier.
.param tstop={speed ? 80u : 420u}
.param twindow={tstop - 8*tchop}
.param tau={speed ? 2.5u : 6.5u}

.csparam tstop={tstop}
.csparam twindow={twindow}
.csparam tau={tau}

.control
save v(vout) i(vdd) v(xdut.xcore.p1) v(xdut.xcore.xanalog.vb) v(xdut.xcore.xanalog.vam)
tran $&tstep $&tstop

* final window: output, supply current, loop residual in two halves
let thalf = twindow + 4 * tchop
let offset = v(xdut.xcore.xanalog.vb) - v(xdut.xcore.xanalog.vam)
meas tran vout_avg avg v(vout) from=$&twindow to=$&tstop
meas tran i_avg avg i(vdd) from=$&twindow to=$&tstop
meas tran residual avg offset from=$&twindow to=$&tstop
meas tran residual_first avg offset from=$&twindow to=$&thalf
meas tran residual_second avg offset from=$&thalf to=$&tstop

let tk = $temp + 273.15
let err_c = vout_avg / 5m - tk
let idd_ua = -i_avg * 1e6
let residual_uv = residual * 1e6
let residual_first_uv = residual_first * 1e6
let residual_second_uv = residual_second * 1e6

* the figures go to meas/sensor.py, which prints them once the wake-up, the window and the chopper
* period counted from P1's edges agree
echo "window_start $&twindow" > window.txt
echo "enable $&ten" >> window.txt
echo "chopper_period $&tchop" >> window.txt
echo "loop_tau $&tau" >> window.txt
echo "err_c $&err_c" >> window.txt
echo "idd_ua $&idd_ua" >> window.txt
echo "residual_uv $&residual_uv" >> window.txt
echo "residual_first_uv $&residual_first_uv" >> window.txt
echo "residual_second_uv $&residual_second_uv" >> window.txt
set wr_singlescale
set wr_vecnames
wrdata sensor.txt v(vout) v(xdut.xcore.p1)
.endc
.end
