* transient testbench fixture: supplies, pins driven through 1 kohm with 2 ns edges (CLK edges set by edge), adc load
* the chip clock runs at twice the chopper frequency, clkgen divides it by two

* looser time-step control: the clock edges set the run time, and the figures are in mV;
* klu factors the 729-unit array about a fifth faster, and no transient deck runs .noise
.options reltol=1e-3 trtol=40 itl4=100 klu
.param tclk={speed ? 500n : 4u}
.param duty=0.5
.param nclk=1e9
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
* ten = 0 holds EN high from the start: the run then begins at the sensor's settled operating point
ven en_source 0 pwl(0 {ten > 0 ? 0 : vddd} {max(ten, 1n)} {ten > 0 ? 0 : vddd} {max(ten, 1n) + tedge} {vddd} {toff} {vddd} {toff + 2n} 0)
vspeed speed_source 0 pwl(0 {speed*vddd} {tslow} {speed*vddd} {tslow + 2n} 0 {tfast} 0 {tfast + 2n} {vddd})
vclk clk_source 0 pulse(0 {vddd} {tclk0} {edge} {edge} {duty*tclk-edge} {tclk} {nclk})
ren en_source EN 1k
rspeed speed_source SPEED 1k
rclk clk_source CLK 1k
vtrack TRACK 0 {vdd}

xdut VDD 0 VDDD EN SPEED CLK VOUT martemp
xadc VDD 0 VOUT TRACK adc_load
