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

* node guesses for the clock path with EN high and CLK low: the divider's latches and loops are
* bistable, and without a guess the operating point failed in every stepping method on some samples
.nodeset v(xdut.xcore.xclk.clock_gated_bar)={vdd} v(xdut.xcore.xclk.clock)=0 v(xdut.xcore.xclk.clock_bar)={vdd}
.nodeset v(xdut.xcore.xclk.master_phase)={vdd} v(xdut.xcore.xclk.master_phase_bar)=0 v(xdut.xcore.xclk.master_late)={vdd}
.nodeset v(xdut.xcore.xclk.slave_phase)=0 v(xdut.xcore.xclk.slave_phase_bar)={vdd} v(xdut.xcore.xclk.slave_late)=0
.nodeset v(xdut.xcore.xclk.master_in)=0 v(xdut.xcore.xclk.master_out)={vdd} v(xdut.xcore.xclk.data)=0
.nodeset v(xdut.xcore.xclk.slave_in)=0 v(xdut.xcore.xclk.slave_out)={vdd}
.nodeset v(xdut.xcore.xclk.phase)={vdd} v(xdut.xcore.xclk.phase_bar)=0 v(xdut.xcore.xclk.phase_buffered)={vdd}
.nodeset v(xdut.xcore.xclk.drive_first)=0 v(xdut.xcore.xclk.delay_first)=0 v(xdut.xcore.xclk.drive_second)={vdd}
.nodeset v(xdut.xcore.xclk.delay_second)={vdd} v(xdut.xcore.xclk.late_bar)=0 v(xdut.xcore.xclk.late)={vdd}
.nodeset v(xdut.xcore.xclk.first)={vdd} v(xdut.xcore.xclk.second)=0
.nodeset v(xdut.xcore.xshift_clk.inverted)={vddd} v(xdut.xcore.xshift_clk.buffered)=0
.nodeset v(xdut.xcore.xshift_clk.latchb)={vdd} v(xdut.xcore.xshift_clk.latch)=0
.nodeset v(xdut.xcore.xshift_en.inverted)=0 v(xdut.xcore.xshift_en.buffered)={vddd}
.nodeset v(xdut.xcore.xshift_en.latchb)=0 v(xdut.xcore.xshift_en.latch)={vdd}
