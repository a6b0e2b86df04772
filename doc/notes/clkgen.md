# Design failures in clkgen and lvlshift

## Dead time above 20 ns after the current was cut

The delay cell was first drawn with inverters of 1 um / 3 um and 0.2 pF capacitors, which gave a dead time of 14.8 ns (tt), 17.6 ns (ss_cold) and 12.4 ns (ff_hot). The inverters were then made small and long (0.4 um / 1.2 um at L = 1 um) and the capacitors halved with the resistors doubled, to cut the crowbar and charging current. The slower stages added their own delay, and the dead time rose to 20.5 ns at tt and 23.4 ns at ss_cold. The rppd resistors were shortened from 172 um to 115 um, which brought every corner back inside 10-20 ns.

## Level shifter tipping high during the VDD ramp

With VDDD absent and VDD ramped from 0 to 3.0 V in 2 us at ss_cold, OUT rose to 0.8 V while VDD was only 1.48 V, and OUTB stayed low. The detector needs two PMOS thresholds of headroom before it can pull its output up, and below that the symmetric latch tipped towards OUT high. The pull-up on the OUT-high side (M8) was made half as strong as its partner (L = 2 um against 1 um), so the latch powers up with OUT low before the detector takes over. OUT now stays below 0.25 V through the ramp at every corner, and the flip margin is unchanged because the weaker PMOS only makes one pull-down's job easier.
