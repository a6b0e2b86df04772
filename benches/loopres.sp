martemp loop residual: VB - VAM of the whole sensor averaged over whole chopper periods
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
* phase; CLK starts at once and the loop settles into chopping (loop time constant about 2.5 us fast
* and 6.5 us in low power)
.param ten=0
.param tsettled={tclk0 + (speed ? 15u : 60u)}
.param periods={speed ? 6 : 3}
.param tstop={tsettled + periods * tchop}
.csparam tsettled={tsettled}
.csparam tstop={tstop}
.csparam periods={periods}
.csparam supply={vdd}

* a mean of a few tens of uV on 0.6 V nodes needs ten times the fixture's tolerance
.options reltol=1e-4

.control
alterparam tg = $temp
reset
save v(xdut.xcore.xanalog.vb) v(xdut.xcore.xanalog.vam) v(xdut.xcore.p1)
tran $&tstep $&tstop
let offset = v(xdut.xcore.xanalog.vb) - v(xdut.xcore.xanalog.vam)
meas tran residual avg offset from=$&tsettled to=$&tstop
let residual_uv = residual * 1e6

let half = supply / 2
meas tran p1_first when v(xdut.xcore.p1) = $&half rise=1 td=$&tsettled
let last = periods
meas tran p1_last when v(xdut.xcore.p1) = $&half rise=$&last td=$&tsettled
let chop_period_ns = (p1_last - p1_first) / (periods - 1) * 1e9
print residual_uv chop_period_ns
.endc
.end
