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

* vddd rising under a held input stops the looser time-step control
.options reltol=1e-4 trtol=7

.control
save v(xdut.xcore.xanalog.xptat.va) v(xdut.xcore.xanalog.xptat.q2) i(vdd)
tran $&tstep 70u
meas tran va_max max v(xdut.xcore.xanalog.xptat.va)
meas tran q2_max max v(xdut.xcore.xanalog.xptat.q2)
meas tran va_min min v(xdut.xcore.xanalog.xptat.va)
meas tran q2_min min v(xdut.xcore.xanalog.xptat.q2)
meas tran i_novddd avg i(vdd) from=2u to=4.5u
let vmax_v = max(max(va_max, q2_max), -min(va_min, q2_min))
let idd_novddd_ua = -i_novddd * 1e6
print va_max q2_max vmax_v idd_novddd_ua
.endc
.end
