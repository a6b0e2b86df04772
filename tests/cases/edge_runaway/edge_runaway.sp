CLK and EN level shifters with clkgen at ff_hot, mismatch sample 1 of chopofs: a run that stops
* Run from this folder with the kit's .spiceinit beside it (make edge-runaway). Without the probe
* the run stops with "timestep too small" about 0.6 ns into the first CLK edge at 16 us; with
* probe.so preloaded it prints the first MOS whose residuals are not finite and the runaway of
* the iterations before it. clkgen is the cell of minimum channel length, kept beside this deck;
* with the present cell (divider and phase gates at ten times L) the run ends.
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.option seed=1 method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15
.temp 105
.include ../../../build/xschem/lvlshift.spice
.include clkgen_minimum_length.spice

.param vdd=3.6 vddd=1.32 clock_period=4u duty=0.45 clock_start=16u

vsupply VDD 0 {vdd}
vlogic VDDD 0 {vddd}
venable enable_source 0 {vddd}
renable enable_source EN 1k
vclock clock_source 0 pulse(0 {vddd} {clock_start} 2n 2n {duty*clock_period - 2n} {clock_period})
rclock clock_source CLK 1k
cw_en EN 0 50f
cw_clk CLK 0 50f

* node guesses of chopofs for the clock path with EN high and CLK low
.nodeset v(xclk.clock_gated_bar)={vdd} v(xclk.clock)=0 v(xclk.clock_bar)={vdd}
.nodeset v(xclk.master_phase)={vdd} v(xclk.master_phase_bar)=0 v(xclk.master_late)={vdd}
.nodeset v(xclk.slave_phase)=0 v(xclk.slave_phase_bar)={vdd} v(xclk.slave_late)=0
.nodeset v(xclk.master_in)=0 v(xclk.master_out)={vdd} v(xclk.data)=0
.nodeset v(xclk.slave_in)=0 v(xclk.slave_out)={vdd}
.nodeset v(xclk.phase)={vdd} v(xclk.phase_bar)=0 v(xclk.phase_buffered)={vdd}
.nodeset v(xclk.drive_first)=0 v(xclk.delay_first)=0 v(xclk.drive_second)={vdd}
.nodeset v(xclk.delay_second)={vdd} v(xclk.late_bar)=0 v(xclk.late)={vdd}
.nodeset v(xclk.first)={vdd} v(xclk.second)=0
.nodeset v(xshift_clk.inverted)={vddd} v(xshift_clk.buffered)=0
.nodeset v(xshift_clk.latchb)={vdd} v(xshift_clk.latch)=0
.nodeset v(xshift_en.inverted)=0 v(xshift_en.buffered)={vddd}
.nodeset v(xshift_en.latchb)=0 v(xshift_en.latch)={vdd}

xshift_en VDD VDDD 0 EN ENH ENHB lvlshift
xshift_clk VDD VDDD 0 CLK CLKH CLKHB lvlshift
xclk VDD 0 CLKH ENH P1 P1B P2 P2B Q QB clkgen

cw_p1 P1 0 40f
cw_p1b P1B 0 40f
cw_p2 P2 0 40f
cw_p2b P2B 0 40f
cw_q Q 0 40f
cw_qb QB 0 40f
cw_enh ENH 0 60f
cw_enhb ENHB 0 60f
cw_clkh CLKH 0 20f

.control
set num_threads=1
save v(CLK) v(P1) v(P2)
tran 100n 21u
print v(p1)[length(v(p1))-1]
.endc
.end
