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
* EN is high from the start, so the run begins at the sensor's operating point, and CLK starts
* at once; the record used is ten whole chopper periods after the loop has settled into its
* chopping regime (more than three loop time constants: about 4 us fast, 30 us low power).
.param ten=0
.param tfrom={tclk0 + (speed ? 15u : 100u)}
.param tstop={tfrom + 10 * tchop}
.csparam tfrom={tfrom}
.csparam tstop={tstop}
* the chopper period is 1 us fast and 8 us low power; steps up to 20 ns hold its edges
.csparam tstep={speed ? 10n : 20n}

.control
save v(vout)
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vout)
echo "$&tfrom" > ripple_start.txt
echo "$&tchop" > chop_period.txt
.endc
.end
