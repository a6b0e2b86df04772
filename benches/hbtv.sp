martemp bipolar junctions: vdd first with vddd absent, vddd, EN, SPEED down and up, power-down
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1
.include tran_fixture.spice

* vdd ramps up in 1 us with vddd absent until 5 us; SPEED falls at 30 us and rises at 45 us; EN falls at 60 us
.param tramp=1u
.param tvddd=5u
.param ten=10u
.param tslow=30u
.param tfast=45u
.param toff=60u
.csparam supply={vdd}

* the transient fixture's options and its plain CLK pulse: the three corners end in about 9 minutes
* a run and give 0.624, 0.734 and 0.495 V at tt, ss_cold and ff_hot (signoff sim of hbtv,
* 2026-12-27), where reltol 1e-4 and trtol 7 had given 0.736 V worst (CI run of 59e4eda)

.control
save v(xdut.xcore.xanalog.xptat.va) v(xdut.xcore.xanalog.xptat.q2) i(vdd) v(xdut.xcore.p1)
tran $&tstep 70u
meas tran va_max max v(xdut.xcore.xanalog.xptat.va)
meas tran q2_max max v(xdut.xcore.xanalog.xptat.q2)
meas tran va_min min v(xdut.xcore.xanalog.xptat.va)
meas tran q2_min min v(xdut.xcore.xanalog.xptat.q2)
meas tran i_novddd avg i(vdd) from=2u to=4.5u
let vmax_v = max(max(va_max, q2_max), -min(va_min, q2_min))
let idd_novddd_ua = -i_novddd * 1e6
print va_max q2_max vmax_v idd_novddd_ua

* the chopper period in fast mode, 20 to 29 us, shows that the chopper runs after EN rises
let half = supply / 2
meas tran p1_first when v(xdut.xcore.p1) = $&half rise=1 td=20u
meas tran p1_last when v(xdut.xcore.p1) = $&half rise=8 td=20u
let chop_period_ns = (p1_last - p1_first) / 7 * 1e9
print chop_period_ns
.endc
.end
