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
set t = $temp
alterparam tg = $t
reset
set temp = $t

* both phases at 3.0 V, then both at 3.6 V, each continued from the last solution
save v(vout)
dc vph 1 0 -1 vdd 3.0 3.6 0.6
let shift_c = (mean(v(vout)[2,3]) - mean(v(vout)[0,1])) / 5m
print shift_c
.endc
.end
