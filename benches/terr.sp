martemp temperature error: dc at the run's temperature, chopper held in each phase and averaged
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 speed=1
.include dc_fixture.spice

* klu cuts the factor time of the 729-unit array by a third; this deck has no .noise
.options klu

vdd VDD 0 {vdd}
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

.control
* Only a Newton solution (direct, gmin or source stepping) is taken. ngspice's last fallback, the
* state 10 us into a transient from power-up, finds the held-phase loop still ringing, and the
* ringing passes through balance, so the check below cannot tell such a state from the operating
* point; a 300 us transient made the bench cost 235 core-minutes and still stopped in 8 runs (design
* note "Operating points of the dc benches"). With the fallback off, such a run gives no value.
optran 1 1 1 0 0 0
set t = $temp
alterparam tg = $t
reset
set temp = $t

* phase 1 solved from the node guesses, phase 2 continued from it in the same load
save v(vout) v(xdut.vptat) v(xdut.vb) v(xdut.vam) v(xdut.xptat.q2)
dc vph 1 0 -1
let vout_avg = mean(v(vout))
let err_held = vout_avg / 5m - ($t + 273.15)

* The held phases leave out the residual that chopping leaves. Each sample adds the chop_offset
* limit (60 uV at the amplifier's input) through the loop gain from VB - VAM to VPTAT, in the
* direction that makes its error larger.
let gain = mean(v(xdut.vptat) / (v(xdut.vb) - v(xdut.xptat.q2)))
let residual_c = 60u * gain / 5m
let err_c = err_held >= 0 ? err_held + residual_c : err_held - residual_c

* A state with VB more than 10 mV from VAM, five times the amplifier's frozen offset at 3 sigma, is
* not the sensor's operating point, and the run prints no temperature error.
let balance_mv = 1e3 * vecmax(abs(v(xdut.vb) - v(xdut.vam)))
print balance_mv
if balance_mv > 10
  echo "error: the loop is out of regulation at the solved point, VB - VAM reaches $&balance_mv mV"
else
  print err_held residual_c err_c
end
.endc
.end
