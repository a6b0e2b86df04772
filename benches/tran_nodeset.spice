* node guesses for a transient that starts with the sensor running (ten = 0), as in the dc fixture;
* the deck sets tg to the run's temperature and resets before the transient
.param tg=27 supply={vdd}
.param vguess={5m*(tg+273.15)} vaguess={0.597-1.65m*(tg-27)} dt={tg-27}
.nodeset v(xdut.xcore.xanalog.vptat)={vguess} v(xdut.xcore.xanalog.vf)={vguess} v(vout)={vguess}
.nodeset v(xdut.xcore.xanalog.xbuf.tail)={vguess+0.7-1.2m*dt}
.nodeset v(xdut.xcore.xanalog.xptat.va)={vaguess} v(xdut.xcore.xanalog.vb)={vaguess}
.nodeset v(xdut.xcore.xanalog.vam)={vaguess} v(xdut.xcore.xanalog.xptat.q2)={0.487-2.0m*dt}
.nodeset v(xdut.xcore.xanalog.xptat.a)={supply-0.464-1.0m*dt} v(xdut.xcore.xanalog.xptat.b)={supply-0.464-1.0m*dt}
.nodeset v(xdut.xcore.xanalog.xptat.o)={supply-0.464-1.0m*dt} v(xdut.xcore.xanalog.xptat.i)={supply-0.464-1.0m*dt}
.nodeset v(xdut.pg)={supply-1.13} v(xdut.xcore.xanalog.pcas)={supply-1.54-0.9m*dt}
.nodeset v(xdut.xcore.xanalog.pb)={supply-0.98} v(xdut.xcore.xanalog.ibias)=0.84
.nodeset v(xdut.xcore.xanalog.xamp.no)=0.9 v(xdut.xcore.xanalog.xamp.nd)=0.9
.nodeset v(xdut.xcore.xanalog.xamp.t)={vaguess+0.95}
