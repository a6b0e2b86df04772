martemp output noise estimate: .noise with the chopper frozen, 1 Hz to 1 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 speed=0
.include dc_fixture.spice

vdd VDD 0 {vdd} ac 1
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

* ngspice sees the frozen chopper only, so the amplifier's flicker noise appears times the core gain
* and the figure is an upper estimate of the chopped sensor's noise
.control
* Where the direct solution fails, ngspice steps gmin, then the sources, and last takes the state
* of a transient from power-up; its default 10 us ends while the loop still rings, so that
* transient runs 1 ms in 1 us steps (design note "Operating points of the dc benches")
optran 1 1 1 1u 1m 0
set t = $temp
alterparam tg = $t
reset
set temp = $t
noise v(vout) vdd dec 20 1 1k
setplot noise2
let vn_rms = onoise_total
let tn_c_rms = vn_rms / 5m
print vn_rms tn_c_rms
.endc
.end
