* transient testbench fixture: supplies, pins driven through 1 kohm with 2 ns edges, CLK a plain pulse (edges set by edge), adc load
* the chip clock runs at twice the chopper frequency, clkgen divides it by two

* the transient options of the clocked benches
.include tran_options.spice
.param tclk={speed ? 500n : 4u}
.param duty=0.5
.param tclk0=100n
.param tchop={2*tclk}
* the print step also caps the time step: edges set the step in fast mode, the cap in low power
.param tstep={speed ? 20n : 200n}
.csparam tstep={tstep}
.param tramp=0
.param tvddd=0
.param ten=5u
.param tedge=2n
* edge is the CLK edge, tedge the EN edge
.param edge=2n
.param toff=1
.param tslow=1
.param tfast=2
.csparam tchop={tchop}
.csparam ten={ten}

* tramp > 0 ramps vdd and vddd from zero; tvddd > 0 holds vddd at zero until then
vdd VDD 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd})
vddd VDDD 0 pwl(0 {tramp + tvddd > 0 ? 0 : vddd} {max(tvddd, 1n)} {tramp + tvddd > 0 ? 0 : vddd} {max(tvddd, 1n) + max(tramp, 1u)} {vddd})
* Each EN and SPEED edge is drawn as four straight pieces of one slope, so the breakpoints restart the
* time step inside the edge. On a plain ramp the step grew past 0.7 ns, the lv input inverter of a
* level shifter switched inside one step, and ngspice stopped with every node at nan.
* ten = 0 holds EN high from the start: the run then begins at the sensor's settled operating point
.param en0={ten > 0 ? 0 : vddd} ton={max(ten, 1n)}
ven en_source 0 pwl(0 {en0} {ton} {en0} {ton + tedge/4} {en0 + (vddd - en0)/4}
+ {ton + tedge/2} {en0 + (vddd - en0)/2} {ton + 3*tedge/4} {en0 + 3*(vddd - en0)/4} {ton + tedge} {vddd}
+ {toff} {vddd} {toff + 0.5n} {3*vddd/4} {toff + 1n} {vddd/2} {toff + 1.5n} {vddd/4} {toff + 2n} 0)
.param speed0={speed*vddd}
vspeed speed_source 0 pwl(0 {speed0} {tslow} {speed0} {tslow + 0.5n} {3*speed0/4} {tslow + 1n} {speed0/2}
+ {tslow + 1.5n} {speed0/4} {tslow + 2n} 0 {tfast} 0 {tfast + 0.5n} {vddd/4} {tfast + 1n} {vddd/2}
+ {tfast + 1.5n} {3*vddd/4} {tfast + 2n} {vddd})
* CLK as one plain pulse, as a user's deck drives it
vclk clk_source 0 pulse(0 {vddd} {tclk0} {edge} {edge} {duty*tclk - edge} {tclk})
ren en_source EN 1k
rspeed speed_source SPEED 1k
rclk clk_source CLK 1k

* wiring of EN and SPEED from the imager's control logic: without it each pin is 1 kohm into one
* lv gate, a time constant of a few ps, and runs stopped at their edges; CLK has no pin load
cwire_en EN 0 50f
cwire_speed SPEED 0 50f
vtrack TRACK 0 {vdd}

xdut VDD 0 VDDD EN SPEED CLK VOUT martemp
xadc VDD 0 VOUT TRACK adc_load
