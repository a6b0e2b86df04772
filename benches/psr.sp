martemp supply shift: dc at 3.0 V and 3.6 V, chopper held in each phase and averaged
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

vdd VDD 0 {supply}
vtrack TRACK 0 {supply}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

.control
* Where the direct solution fails, ngspice steps gmin, then the sources, and last takes the state
* of a transient from power-up; its default 10 us ends while the held-phase loop still rings, so
* that transient runs 1 ms in 1 us steps, long enough in both speeds (design note "Operating
* points of the dc benches")
optran 1 1 1 1u 1m 0
set t = $temp

* Both phases at 3.0 V, then both at 3.6 V, each supply solved afresh with its own node guesses.
* One sweep of both sources (phase inside, supply outside) failed its first operating point at
* ss_cold in fast mode in every method, where the same point of one sweep of the phase converged
* directly.
alterparam tg = $t
alterparam supply = 3.0
reset
set temp = $t
save v(vout) v(xdut.vb) v(xdut.vam)
dc vph 1 0 -1
let vout_avg = mean(v(vout))
let balance_mv = 1e3 * vecmax(abs(v(xdut.vb) - v(xdut.vam)))
set low_plot = $curplot

alterparam supply = 3.6
reset
set temp = $t
save v(vout) v(xdut.vb) v(xdut.vam)
dc vph 1 0 -1
let vout_avg = mean(v(vout))
let shift_c = (vout_avg - {$low_plot}.vout_avg) / 5m

* a state with VB more than 10 mV from VAM is not the sensor's operating point (see terr)
let balance_high = 1e3 * vecmax(abs(v(xdut.vb) - v(xdut.vam)))
let balance_low = {$low_plot}.balance_mv
* "gt", not ">": in a let command ngspice reads "> name" as output sent to a file
let balance_mv = balance_high gt balance_low ? balance_high : balance_low
print balance_mv
if balance_mv > 10
  echo "error: the loop is out of regulation at a solved point, VB - VAM reaches $&balance_mv mV"
else
  print shift_c
end
.endc
.end
