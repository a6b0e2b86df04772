martemp settled held phases: 2 ms in each phase from the node guesses, the reference of the dc benches' states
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
set t = $temp
alterparam tg = $t
reset
set temp = $t

* each phase held for 2 ms in steps of at most 1 us
alter vph pwl = [ 0 1 2m 1 2.001m 0 4.001m 0 ]
save v(vout) v(xdut.vb) v(xdut.vam)
tran 1u 4.001m 0 1u uic

let dvb = v(xdut.vb) - v(xdut.vam)
let points = length(time)
let at1 = points * mean(time le 2.000001m) - 1
let at2 = points - 1
let settled_p1 = v(vout)[at1]
let settled_p2 = v(vout)[at2]
let settled_err = (settled_p1 + settled_p2) / 2 / 5m - ($t + 273.15)
let settled_balance_uv = 1e6 * (dvb[at1] + dvb[at2]) / 2
print settled_p1 settled_p2 settled_err settled_balance_uv
.endc
.end
