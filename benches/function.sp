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
.param tstop={speed ? 100u : 400u}
.csparam tstop={tstop}
.include tran_fixture.spice

.control
save v(vout)
tran 10n $&tstop
let tk = $temp + 273.15
let tfrom = tstop - 8 * tchop
meas tran vout_avg avg v(vout) from=$&tfrom to=$&tstop
let err_c = vout_avg / 5m - tk
print err_c
.endc
.end
