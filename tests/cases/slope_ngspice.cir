slope case: 1 mA into a resistor whose tc1 makes 5.00 mV/K through 0 K
i1 0 out dc 1m
r1 out 0 1.50075k tc1=3.331667499583542e-3
.control
set wr_singlescale
set wr_vecnames
dc temp -40 105 72.5
wrdata slope_ngspice.txt v(out)
.endc
.end
