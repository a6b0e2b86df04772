martemp loop amplifier offset: mean of VB - VAM with the chopper frozen, then over whole chopper periods chopping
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
* EN is high from the start and CLK is held low for one chopper period, so the run begins at the
* sensor's operating point with clkgen holding one phase: the mean of VB - VAM over that period is
* the frozen offset. CLK then starts, with a 45 % duty cycle, and after the loop has settled
* again the mean over five whole chopper periods is the residual offset.
.param duty=0.45 ten=0
.param tclk0={tchop}
* The offset is a few tens of uV on 0.7 V nodes, so reltol is ten times tighter than the fixture's.
* On tt sample 1, fast: -215.6 uV with trtol 7, -213.7 uV with trtol 40 (26 % less run time).
.options reltol=1e-4
* Settling after the clock starts, from the per-period means on tt sample 1: within 1 uV after
* 18 periods fast (time constant about 4 us) and after 2 periods in low power; 20 and 6 are used.
.param tchopped={tclk0 + (speed ? 20 : 6) * tchop}
.param tstop={tchopped + 5 * tchop}
.csparam tclk0={tclk0}
.csparam tchopped={tchopped}
.csparam tstop={tstop}
.csparam supply={vdd}
* the chopper period is 1 us fast and 8 us low power; steps up to 20 ns hold its edges
.csparam tstep={speed ? 5n : 20n}

.control
save v(xdut.xcore.xanalog.vb) v(xdut.xcore.xanalog.vam) v(xdut.xcore.p1) v(xdut.xcore.p2)
tran $&tstep $&tstop
let offset = v(xdut.xcore.xanalog.vb) - v(xdut.xcore.xanalog.vam)
meas tran frozen avg offset from=0 to=$&tclk0
meas tran chopped avg offset from=$&tchopped to=$&tstop
let half = supply / 2
meas tran p1_rise when v(xdut.xcore.p1) = $&half rise=1 td=$&tchopped
meas tran p1_fall when v(xdut.xcore.p1) = $&half fall=1 td=$&p1_rise
meas tran p2_rise when v(xdut.xcore.p2) = $&half rise=1 td=$&tchopped
meas tran p2_fall when v(xdut.xcore.p2) = $&half fall=1 td=$&p2_rise
let window_ns = ((p1_fall - p1_rise) - (p2_fall - p2_rise)) * 1e9
let offset_uv = chopped * 1e6
let frozen_mv = frozen * 1e3
print offset_uv frozen_mv window_ns
.endc
.end
