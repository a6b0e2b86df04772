martemp slope: dc at -40, 27 and 105 C, chopper held in each phase and averaged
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

* this deck has no .noise
.options klu

vdd VDD 0 {vdd}
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

.control
* each temperature solved as in terr: both phases held in turn in one transient from the node
* guesses, checked, and averaged
echo "temp vout" > slope.txt
foreach t -40 27 105
  alterparam tg = $t
  reset
  set temp = $t

  let hold = const.hold
  let end1 = hold
  let rise = hold + 1u
  let end2 = 2 * hold + 1u
  let before1 = end1 - hold / 5
  let before2 = end2 - hold / 5
  alter vph pwl = [ 0 1 $&end1 1 $&rise 0 $&end2 0 ]
  save v(vout) v(xdut.vb) v(xdut.vam)
  tran 1u $&end2 0 10u uic

  let dvb = v(xdut.vb) - v(xdut.vam)
  let points = length(time)
  let at1 = points * mean(time le end1 + 1n) - 1
  let at2 = points - 1
  let early1 = points * mean(time le before1) - 1
  let early2 = points * mean(time le before2) - 1
  let vout_avg = (v(vout)[at1] + v(vout)[at2]) / 2
  let balance_uv = 1e6 * (dvb[at1] + dvb[at2]) / 2
  let drift_p1 = 1e6 * abs(v(vout)[at1] - v(vout)[early1])
  let drift_p2 = 1e6 * abs(v(vout)[at2] - v(vout)[early2])
  let drift_uv = drift_p1 gt drift_p2 ? drift_p1 : drift_p2
  print balance_uv drift_uv

  * the state checks of terr
  if abs(balance_uv) > 20
    echo "error: at $t C the held phases are off the loop's equilibrium, mean VB - VAM is $&balance_uv uV"
  else
    if drift_uv > 5
      echo "error: at $t C the held phases have not settled, VOUT moves by $&drift_uv uV"
    else
      echo "$t $&vout_avg" >> slope.txt
    end
  end
end
.endc
.end
