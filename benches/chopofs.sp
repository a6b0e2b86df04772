martemp loop amplifier offset: mean of VB - VAM over whole chopper periods, chopping and then frozen
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

* the chip clock has a 45 % duty cycle; it stops low at tfreeze
.param vdd=3.3 vddd=1.2 speed=1
.include tran_fixture.spice
* the offset is a few tens of uV on 0.7 V nodes, so the tighter default tolerances apply
.options reltol=1e-4 trtol=7
.param duty=0.45
.param tsettle={speed ? 60u : 320u}
.param tfreeze={tsettle + 20 * tchop}
.param tstop={tfreeze + (speed ? 40u : 200u)}
.csparam tsettle={tsettle}
.csparam tfreeze={tfreeze}
.csparam tstop={tstop}
.csparam supply={vdd}
.param nclk={floor(tfreeze/tclk)}

.control
save v(xdut.xcore.xanalog.vb) v(xdut.xcore.xanalog.vam) v(xdut.xcore.p1) v(xdut.xcore.p2)
tran 5n $&tstop
let offset = v(xdut.xcore.xanalog.vb) - v(xdut.xcore.xanalog.vam)
let tchopped = tsettle + 20 * tchop
meas tran chopped avg offset from=$&tsettle to=$&tchopped
let tfrozen = tstop - 4 * tchop
meas tran frozen avg offset from=$&tfrozen to=$&tstop
let half = supply / 2
meas tran p1_rise when v(xdut.xcore.p1) = $&half rise=1 td=$&tsettle
meas tran p1_fall when v(xdut.xcore.p1) = $&half fall=1 td=$&p1_rise
meas tran p2_rise when v(xdut.xcore.p2) = $&half rise=1 td=$&tsettle
meas tran p2_fall when v(xdut.xcore.p2) = $&half fall=1 td=$&p2_rise
let window_ns = ((p1_fall - p1_rise) - (p2_fall - p2_rise)) * 1e9
let offset_uv = chopped * 1e6
let frozen_mv = frozen * 1e3
print offset_uv frozen_mv window_ns
.endc
.end
