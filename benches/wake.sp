martemp wake-up: EN rises at 5 us, output recorded for the settling measurement
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1
* each record runs past its row's limit after EN (40 and 400 us) by more than the two chopper
* periods whose mean is the final value, so any figure up to the limit is measured; at 255 us the
* low-power record ended before ss_cold had settled, and that row had no figure
.param tstop={speed ? 55u : 425u}
.csparam tstop={tstop}
.include tran_fixture.spice

.control
save v(vout)
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout)
echo "$&tchop" > chop_period.txt
.endc
.end
