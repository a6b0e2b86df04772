* dc testbench fixture: controls and chopper phases held at logic levels of the analog supply
* ph = 1 holds phase 1, ph = 0 phase 2; tg is the temperature the node guesses are made for
.param ph=1 tg=27 supply={vdd}

* time each phase is held; the low-power loop and rcfilt settle more slowly
.param hold={speed ? 600u : 2m}
.csparam hold={hold}

* the phase drivers follow vph, whose waveform the decks set for their held-phase transients,
* and a change of the supply carries the logic levels with it
vph PH 0 {ph}
benh ENH 0 V=V(VDD)
venhb ENHB 0 0
* a braced expression enters a behavioural source as text: {1-speed}*V(VDD) read 1-speed*V(VDD),
* -2.3 V on FASTHB in fast mode, so the complement is written outside the braces
bfasth FASTH 0 V={speed}*V(VDD)
bfasthb FASTHB 0 V=(1-{speed})*V(VDD)
bp1 P1 0 V=V(PH)*V(VDD)
bp1b P1B 0 V=(1-V(PH))*V(VDD)
bp2 P2 0 V=(1-V(PH))*V(VDD)
bp2b P2B 0 V=V(PH)*V(VDD)
bq Q 0 V=V(PH)*V(VDD)
bqb QB 0 V=(1-V(PH))*V(VDD)

* node guesses for the K1 = 81 array, fitted to the solved extracted core at the three corners from
* -40 to 105 C, as initial conditions of the held-phase transients (tran uic); the direct solution
* fails at some temperatures and samples even from the solved node voltages (design note
* "Operating points of the dc benches")
.param vguess={5m*(tg+273.15)} vaguess={0.597-1.65m*(tg-27)} dt={tg-27}
.param tailguess={speed ? 0.684-1.3m*dt : 0.582-1.6m*dt}
.param pbguess={speed ? 0.98-0.6m*dt : 0.74-1.2m*dt}
.param drainguess={speed ? 0.899-0.36m*dt : 0.655-0.9m*dt}
.param sourceguess={speed ? 0.947-0.6m*dt : 0.726-1.2m*dt}
.ic v(xdut.vptat)={vguess} v(xdut.vf)={vguess} v(vout)={vguess}
.ic v(xdut.xbuf.tail)={vguess+tailguess}
.ic v(xdut.xptat.va)={vaguess} v(xdut.vb)={vaguess} v(xdut.vam)={vaguess}
.ic v(xdut.xptat.q2)={0.487-2.0m*dt}
.ic v(xdut.xptat.a)={supply-0.464-1.0m*dt} v(xdut.xptat.b)={supply-0.464-1.0m*dt}
.ic v(xdut.xptat.o)={supply-0.464-1.0m*dt} v(xdut.xptat.i)={supply-0.464-1.0m*dt}
.ic v(PG)={supply-1.348-0.3m*dt} v(xdut.pcas)={supply-1.538-0.8m*dt}
.ic v(xdut.pb)={supply-pbguess} v(xdut.ibias)={0.843-0.5m*dt}
.ic v(xdut.xamp.no)={drainguess} v(xdut.xamp.nd)={drainguess} v(xdut.xamp.t)={vaguess+sourceguess}
