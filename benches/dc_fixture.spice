* dc testbench fixture: controls and chopper phases held at logic levels of the analog supply
* ph = 1 holds phase 1, ph = 0 phase 2; tg is the temperature the node guesses are made for
.param ph=1 tg=27 supply={vdd}

* the phase drivers follow vph, so a dc sweep of vph moves from one solved phase to the other
* and a sweep of the supply carries the logic levels with it
vph PH 0 {ph}
benh ENH 0 V=V(VDD)
venhb ENHB 0 0
bfasth FASTH 0 V={speed}*V(VDD)
bfasthb FASTHB 0 V={1-speed}*V(VDD)
bp1 P1 0 V=V(PH)*V(VDD)
bp1b P1B 0 V=(1-V(PH))*V(VDD)
bp2 P2 0 V=(1-V(PH))*V(VDD)
bp2b P2B 0 V=V(PH)*V(VDD)
bq Q 0 V=V(PH)*V(VDD)
bqb QB 0 V=(1-V(PH))*V(VDD)

* node guesses for the K1 = 81 array: without the sources of the mirror cascodes and the buffer's
* tail the direct solution fails, and dynamic gmin stepping then takes about 1,600 iterations
.param vguess={5m*(tg+273.15)} vaguess={0.597-1.65m*(tg-27)} dt={tg-27}
.nodeset v(xdut.vptat)={vguess} v(xdut.vf)={vguess} v(vout)={vguess}
.nodeset v(xdut.xbuf.tail)={vguess+0.7-1.2m*dt}
.nodeset v(xdut.xptat.va)={vaguess} v(xdut.vb)={vaguess} v(xdut.vam)={vaguess}
.nodeset v(xdut.xptat.q2)={0.487-2.0m*dt}
.nodeset v(xdut.xptat.a)={supply-0.464-1.0m*dt} v(xdut.xptat.b)={supply-0.464-1.0m*dt}
.nodeset v(xdut.xptat.o)={supply-0.464-1.0m*dt} v(xdut.xptat.i)={supply-0.464-1.0m*dt}
.nodeset v(PG)={supply-1.13} v(xdut.pcas)={supply-1.54-0.9m*dt} v(xdut.pb)={supply-0.98} v(xdut.ibias)=0.84
.nodeset v(xdut.xamp.no)=0.9 v(xdut.xamp.nd)=0.9 v(xdut.xamp.t)={vaguess+0.95}
