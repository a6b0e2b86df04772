martemp start-up from zero state: supplies and EN ramp together, fast and slow
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1
* the ratio is held to 5 %, far wider than the 0.5 C of the wake-up rows, so the output is read
* before it has settled to wake-up accuracy
.param tsettle={speed ? 30u : 150u}
.csparam tsettle={tsettle}
.csparam supply={vdd}
.include tran_fixture.spice

* EN rises with the supplies
.param tramp=1u
.param ten=1n
.param tedge={tramp}

* ngspice's own truncation-error factor 7 in place of the fixture's 40: with 40, clkgen's nodes ran
* away a CLK edge into the 20 us ramp (tt, fast, at 12.12 us, VDD near 2 V), as at the edges of
* design note "Clocked transients stopping in the simulator"; with 7 that run ends
.options reltol=1e-4 trtol=7

.control
save v(vout) v(xdut.xcore.p1)
let tk = $temp + 273.15
foreach ramp 1u 20u
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + tsettle
  tran $&tstep $&tstop uic
  let tfrom = tstop - 4 * tchop
  meas tran vout_avg avg v(vout) from=$&tfrom to=$&tstop
  let vout_ratio = vout_avg / (5m * tk)
  print vout_ratio
  * the chopper period over the averaging window shows that the chopper runs
  let half = supply / 2
  meas tran p1_first when v(xdut.xcore.p1) = $&half rise=1 td=$&tfrom
  meas tran p1_last when v(xdut.xcore.p1) = $&half rise=3 td=$&tfrom
  let chop_period_ns = (p1_last - p1_first) / 2 * 1e9
  print chop_period_ns
end
.endc
.end
