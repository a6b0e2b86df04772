* dc testbench fixture: controls and chopper phases held at logic levels
* ph = 1 holds phase 1, ph = 0 phase 2; tg is the temperature the node guesses are made for
.param ph=1 tg=27 supply={vdd}
venh ENH 0 {supply}
venhb ENHB 0 0
vfasth FASTH 0 {speed*supply}
vfasthb FASTHB 0 {(1-speed)*supply}
vp1 P1 0 {ph*supply}
vp1b P1B 0 {(1-ph)*supply}
vp2 P2 0 {(1-ph)*supply}
vp2b P2B 0 {ph*supply}
vq Q 0 {ph*supply}
vqb QB 0 {(1-ph)*supply}

* node guesses: the loop's operating point does not converge from scratch at -40 C
.nodeset v(xdut.vptat)={5m*(tg+273.15)} v(xdut.vf)={5m*(tg+273.15)} v(vout)={5m*(tg+273.15)}
.nodeset v(xdut.xptat.va)={0.713-1.22m*(tg-27)} v(xdut.vb)={0.713-1.22m*(tg-27)}
.nodeset v(xdut.vam)={0.713-1.22m*(tg-27)} v(xdut.xptat.q2)={0.603-1.6m*(tg-27)}
.nodeset v(PG)={supply-1.14} v(xdut.pcas)={supply-1.54} v(xdut.pb)={supply-1.0} v(xdut.ibias)=0.86
.nodeset v(xdut.xamp.no)=0.92 v(xdut.xamp.nd)=0.92 v(xdut.xamp.t)={1.66+1.9m*(27-tg)}
