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
* before it has settled to wake-up accuracy: over the four chopper periods before 30 us (fast) or
* 150 us (low power) after the ramp. Read after the wake-up limits (design review R2.5) a run cost
* too much or stopped at every set tried (startup-read in signoff/pending)
.param tsettle={speed ? 30u : 150u}
.csparam tsettle={tsettle}
.csparam supply={vdd}
.include tran_fixture.spice

* EN rises with the supplies
.param tramp=1u
.param ten=1n
.param tedge={tramp}

* Low power: gear with reltol 1e-4 and ngspice's own truncation-error factor 7, tighter than the
* transient options of the sensor: at those (reltol 1e-3, trtol 40) the low-power runs at tt stopped
* at CLK edges after the loop had woken, the CLK shifter's latch running away first (design note
* "Clocked transients stopping in the simulator", section "One set of options"); with these every
* run ends. Fast mode runs at the transient options (set again in the control block below): its
* runs there ended, and at the tighter set a fast-mode run took longer than a low-power one
.options method=gear reltol=1e-4 trtol=7
.csparam fast={speed}

.control
save v(vout) v(xdut.xcore.p1)
let tk = $temp + 273.15
foreach ramp 1u 20u
  alterparam tramp = $ramp
  reset
  if fast > 0.5
    option reltol=1e-3 trtol=40
  end
  let tstop = $ramp + tsettle
  let tfrom = tstop - 4 * tchop
  tran $&tstep $&tstop uic
  * a run that the simulator stopped before the end of its window prints no ratio
  let reached = time[length(time) - 1]
  if reached < 0.999 * tstop
    echo "startup: the run stopped at $&reached s, before the end of its window at $&tstop s; no ratio"
  else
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
end
.endc
.end
