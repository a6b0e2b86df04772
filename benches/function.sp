martemp function: from power-down to a settled reading
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1
* wake-up takes up to 40 us and 400 us at the limits, about 30 us and 150 us in this circuit
.param tstop={speed ? 55u : 255u}
.csparam tstop={tstop}
.csparam supply={vdd}
.include tran_fixture.spice

.control
save v(vout) v(xdut.xcore.p1)
tran $&tstep $&tstop
let tk = $temp + 273.15
let tfrom = tstop - 8 * tchop
meas tran vout_avg avg v(vout) from=$&tfrom to=$&tstop
let err_c = vout_avg / 5m - tk

* the chopper period over the averaging window shows that the chopper runs
let half = supply / 2
meas tran p1_first when v(xdut.xcore.p1) = $&half rise=1 td=$&tfrom
meas tran p1_last when v(xdut.xcore.p1) = $&half rise=7 td=$&tfrom
let chop_period_ns = (p1_last - p1_first) / 6 * 1e9
print err_c chop_period_ns
.endc
.end
