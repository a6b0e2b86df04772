martemp buffer stability: middlebrook voltage injection between output and inverting input, 2 pF sampling load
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

vdd VDD 0 {vdd}
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG BUFINN martemp_analog
vinj BUFINN VOUT dc 0 ac 1
xadc VDD 0 VOUT TRACK adc_load

.control
* Where the direct solution fails, ngspice steps gmin, then the sources, and last takes the state
* of a transient from power-up; its default 10 us ends while the loop still rings, so that
* transient runs 1 ms in 1 us steps (design note "Operating points of the dc benches")
optran 1 1 1 1u 1m 0
set t = $temp
alterparam tg = $t
reset
set temp = $t
ac dec 20 1 1g
let loop = -v(vout) / v(bufinn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
* "gt", not ">": in a let command ngspice reads "> 0" as output sent to a file named 0
let dc_sign = real(loop[0]) gt 0 ? 1 : -1
meas ac f_cross when gain_db = 0 fall = 1
meas ac phase_cross find phase_deg at = f_cross
meas ac gain_low find gain_db at = 1
let pm_deg = dc_sign gt 0 ? 180 + phase_cross : -180
print dc_sign gain_low f_cross pm_deg
.endc
.end
