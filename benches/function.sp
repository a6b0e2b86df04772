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
* the reading is the mean of the last eight chopper periods, which start after the wake-up limits
* (40 and 400 us after EN at 5 us), so the sensor has settled at every corner by the rows' own
* measure; at 255 us the low-power reading at ss_cold began before its wake-up (287 us) ended
.param tstop={speed ? 55u : 470u}
.csparam tstop={tstop}
.csparam supply={vdd}
.include tran_fixture.spice

* truncation-error factor 1 in place of the fixture's 40: in the crossing runs (typical passives,
* schematic of every cell) 6 of 8 runs stopped with "timestep too small", in a Q1 unit of the
* npn13G2 array or in the EN level shifter. At 7, all four at ss, 3.0 V, -40 C ended, but both at ff,
* 3.0 V, 105 C with 10 ns CLK edges still stopped in Q1, 1.8 and 4.7 us after EN; at 1 both ended,
* in 707 and 745 s, against 843 and 855 s at 7 with reltol 1e-4, which ended too (design note
* "Clocked transients stopping in the simulator")
.options trtol=1

.control
save v(vout) v(xdut.xcore.p1)
tran $&tstep $&tstop
let tk = $temp + 273.15
let tfrom = tstop - 8 * tchop
meas tran vout_avg avg v(vout) from=$&tfrom to=$&tstop
let err_c = vout_avg / 5m - tk

* the chopper period over the averaging window shows that the chopper runs
let half = supply / 2
meas tran p1_first when v(xdut.xcore.p1) = $&half rise=1 td=$&tfrom
meas tran p1_last when v(xdut.xcore.p1) = $&half rise=7 td=$&tfrom
let chop_period_ns = (p1_last - p1_first) / 6 * 1e9
print err_c chop_period_ns
.endc
.end
