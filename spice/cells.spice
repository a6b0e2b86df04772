* leaf cells as netlisted from xschem
.include ../build/xschem/ptat.spice
.include ../build/xschem/chopamp.spice
.include ../build/xschem/startup.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/rcfilt.spice
.include ../build/xschem/buffer.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/lvlshift.spice
