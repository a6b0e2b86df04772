One npn13G2 unit with every terminal at 0 V: the direct operating point
* make hot-op runs it in a folder that holds unit.lib, the kit's npn13G2 subcircuit renamed npnunit:
* unchanged, with the quasi-saturation voltage vo raised from 0.8 to 2 V, or with rci at zero, and
* with the .temp line set to each temperature. gmin and source stepping and the transient fallback
* are off, so the run shows whether the direct Newton iteration alone converges. No branch carries
* current at the solution.
.lib cornerHBT.lib hbt_typ
.include unit.lib
.option reltol=1e-4 gminsteps=0 srcsteps=0
.temp 27
vc c 0 0
vb b 0 0
xq1 c b 0 0 npnunit nx=1 selft=0

.control
optran 1 0 0 0 0 0
op
print i(vb)
.endc
.end
