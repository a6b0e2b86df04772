martemp supply current: vdd first with vddd absent, then power-down, then running
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1
.param tstop={speed ? 60u : 300u}
.csparam tstop={tstop}
.csparam supply={vdd}
.include tran_fixture.spice
.param tvddd=5u
.param ten=10u

.control
save i(vdd) v(xdut.xcore.p1)
tran $&tstep $&tstop
let tfrom = tstop - 16 * tchop
meas tran i_novddd avg i(vdd) from=2u to=4.5u
meas tran i_off avg i(vdd) from=7u to=9.5u
meas tran i_on avg i(vdd) from=$&tfrom to=$&tstop
let idd_novddd_ua = -i_novddd * 1e6
let idd_off_ua = -i_off * 1e6
let idd_ua = -i_on * 1e6
print idd_novddd_ua idd_off_ua idd_ua

* the chopper period over the averaging window shows that the chopper runs
let half = supply / 2
meas tran p1_first when v(xdut.xcore.p1) = $&half rise=1 td=$&tfrom
meas tran p1_last when v(xdut.xcore.p1) = $&half rise=15 td=$&tfrom
let chop_period_ns = (p1_last - p1_first) / 14 * 1e9
print chop_period_ns
.endc
.end
