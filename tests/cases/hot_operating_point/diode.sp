One npn13G2 unit as a diode at the Q1 current of the K1 = 81 core: the direct operating point
* Run from this folder with the kit's .spiceinit beside it (make hot-op). ngspice's gmin and source
* stepping and its transient fallback are switched off, so each temperature shows whether the
* direct Newton iteration alone converges: it does from -40 to 100 C and fails at 105 and 125 C,
* while a dc sweep of the temperature from 27 C, each point continued from the last, reaches 125 C.
.lib cornerHBT.lib hbt_typ
.option reltol=1e-4 gminsteps=0 srcsteps=0
* 74 nA, the current of one Q1 unit at 27 C
iq1 0 va 74n
xq1 va va 0 0 npn13g2 nx=1 selft=0

.control
optran 1 0 0 0 0 0
foreach t -40 27 85 100 105 125
  set temp = $t
  op
  print v(va)
end
dc temp 27 125 1
print v(va)[78] v(va)[98]
.endc
.end
