martemp output ripple: settled output into the sampling load, recorded for the ripple measurement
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
.include tran_nodeset.spice

* EN is high from the start, so the run begins at the operating point with the chopper held in one
* phase and CLK starts at once. The record is four whole chopper periods once the loop and the filter
* are near the chopped equilibrium (about three of their time constants); what remains of their
* settling is a slow drift, which the measurement removes with its trend line.
.param ten=0
.param tfrom={tclk0 + (speed ? 8u : 50u)}
.param tstop={tfrom + 4 * tchop}
.csparam tfrom={tfrom}
.csparam tstop={tstop}

.control
alterparam tg = $temp
reset
save v(vout)
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vout)
echo "$&tfrom" > ripple_start.txt
echo "$&tchop" > chop_period.txt
.endc
.end
