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
.include tran_fixture.spice

* EN rises with the supplies
.param tramp=1u
.param ten=1n
.param tedge={tramp}

.options reltol=1e-4

.control
save v(vout)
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
end
.endc
.end
