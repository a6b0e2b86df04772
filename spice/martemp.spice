* martemp top level
*
* martemp_analog takes the chopper phases and the shifted controls as ports, so the dc
* testbenches can hold the chopper in one phase. PGA (amplifier output) and PG (mirror gate),
* and BUFINN and VOUT, are joined one level up and stay apart for the stability testbenches.

.subckt martemp_analog VDD VSS ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PGA PG BUFINN

* ptat loop
xptat VDD VSS PG PCAS VAM VB VPTAT IBIAS ptat
xbias VDD VSS ENH ENHB FASTH IBIAS PB PCAS bias
xstart VDD VSS ENH ENHB IBIAS PG PCAS RUN startup
xamp VDD VSS ENH ENHB PB P1 P1B P2 P2B Q QB VB VAM PGA chopamp

* output
xfilt VDD VSS FASTH FASTHB VPTAT VF rcfilt
xbuf VDD VSS ENH ENHB PB VF BUFINN VOUT buffer

* estimated wire loads of the nets that reach undrawn cells; VB, VAM and PGA join only the drawn
* ptat and chopamp, whose extraction holds their wiring
cw_pg PG VSS 60f
cw_pcas PCAS VSS 40f
cw_vptat VPTAT VSS 50f
cw_vf VF VSS 30f
cw_ibias IBIAS VSS 20f
cw_pb PB VSS 80f
cw_vout VOUT VSS 100f

.ends martemp_analog

.subckt martemp_open VDD VSS VDDD EN SPEED CLK VOUT PGA PG BUFINN

* level shifters
xshift_en VDD VDDD VSS EN ENH ENHB lvlshift
xshift_speed VDD VDDD VSS SPEED FASTH FASTHB lvlshift
xshift_clk VDD VDDD VSS CLK CLKH CLKHB lvlshift

* chopper phases
xclk VDD VSS CLKH ENH P1 P1B P2 P2B Q QB clkgen

xanalog VDD VSS ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PGA PG BUFINN martemp_analog

* estimated wire loads
cw_p1 P1 VSS 40f
cw_p1b P1B VSS 40f
cw_p2 P2 VSS 40f
cw_p2b P2B VSS 40f
cw_q Q VSS 40f
cw_qb QB VSS 40f
cw_enh ENH VSS 60f
cw_enhb ENHB VSS 60f
cw_fasth FASTH VSS 30f
cw_fasthb FASTHB VSS 30f
cw_clkh CLKH VSS 20f

.ends martemp_open

.subckt martemp VDD VSS VDDD EN SPEED CLK VOUT
xcore VDD VSS VDDD EN SPEED CLK VOUT PG PG VOUT martemp_open
.ends martemp
