* transient options of the clocked benches, and of a user's deck that holds martemp: gear, as in the
* kit's notes, reltol 1e-3 and trtol 40, since the clock edges set the run time and the figures are in
* mV or averaged over whole chopper periods; klu factors the 729-unit array about a fifth faster, and
* no deck that includes this file runs .noise. clkgen, startup in low power and chopofs set tighter
* options, each saying why
.options method=gear reltol=1e-3 trtol=40 itl4=100 klu
