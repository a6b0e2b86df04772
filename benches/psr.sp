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

vdd VDD 0 {supply}
vtrack TRACK 0 {supply}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

.control
set t = $temp
foreach s 3.0 3.6
  alterparam supply = $s
  alterparam tg = $t
  alterparam ph = 1
  reset
  set temp = $t
  op
  let v1 = v(vout)
  set v1 = "$&v1"
  alterparam ph = 0
  reset
  set temp = $t
  op
  let vavg = (v(vout) + $v1) / 2
  set vout_$s = "$&vavg"
end
let shift_c = ($vout_3.6 - $vout_3.0) / 5m
print shift_c
.endc
.end
