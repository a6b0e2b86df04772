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
* Where the direct solution fails, ngspice steps gmin, then the sources, and last takes the state
* of a transient from power-up; its default 10 us ends while the held-phase loop still rings, so
* that transient runs 1 ms in 1 us steps, long enough in both speeds (design note "Operating
* points of the dc benches")
optran 1 1 1 1u 1m 0
echo "temp vout" > slope.txt
foreach t -40 27 105
  alterparam tg = $t
  reset
  set temp = $t
  save v(vout) v(xdut.vb) v(xdut.vam)
  dc vph 1 0 -1
  let vout_avg = mean(v(vout))
  * a state with VB more than 10 mV from VAM is not the sensor's operating point (see terr)
  let balance_mv = 1e3 * vecmax(abs(v(xdut.vb) - v(xdut.vam)))
  if balance_mv > 10
    echo "error: at $t C the loop is out of regulation, VB - VAM reaches $&balance_mv mV"
  else
    echo "$t $&vout_avg" >> slope.txt
  end
end
.endc
.end
