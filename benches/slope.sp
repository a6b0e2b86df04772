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
echo "temp vout" > slope.txt
foreach t -40 27 105
  alterparam tg = $t
  reset
  set temp = $t
  save v(vout)
  dc vph 1 0 -1
  let vout_avg = mean(v(vout))
  echo "$t $&vout_avg" >> slope.txt
end
.endc
.end
