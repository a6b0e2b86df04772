XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptat chopamp startup bias rcfilt buffer clkgen lvlshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists run test clean crossings check-loop

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# the sensor at the typical corner in both speeds, on the drawn ptat and chopamp as signoff runs it:
# error, wake-up, supply current, loop residual and chopper period
run: netlists layout extract
	signoff sim signoff/martemp.toml sensor --corner tt

test:
	python3 -m pytest -q tests

# the loop held in each chopper phase at tt in fast mode must come to its equilibrium, VB = VAM;
# loopstab prints an error and exits 1 for a loop that latches instead (positive feedback at dc)
check-loop: netlists layout extract
	signoff sim signoff/martemp.toml loopstab --corner tt --at speed=1 -j 1 --out build/check-loop

clean:
	rm -rf build

# the crossings beyond the locked corners, once outside CI; the table is written into doc/
# failures are recorded too, so the table is copied whatever the verdict
crossings: netlists
	signoff run crossings/crossings.toml; status=$$?; \
	{ echo "<!-- written by make crossings from signoff's table of crossings/crossings.toml; do not edit -->"; \
		echo; cat build/signoff/crossings/spec/table.md; } > doc/crossings-table.md && exit $$status

# the drawn ptat core and loop amplifier; kit cells come in read-only, so the GDS keeps their layers
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout rules extract coupling

layout: build/layout/ptat.gds build/layout/chopamp.gds

build/layout/ptat.gds: layout/ptat.tcl layout/paint.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ptat.tcl > build/layout/ptat.log 2>&1 </dev/null
	@grep -q "^ptat written" build/layout/ptat.log || { rm -f $@; echo "magic did not finish; see build/layout/ptat.log" >&2; exit 1; }

build/layout/chopamp.gds: layout/chopamp.tcl layout/paint.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/chopamp.tcl > build/layout/chopamp.log 2>&1 </dev/null
	@grep -q "^chopamp written" build/layout/chopamp.log || { rm -f $@; echo "magic did not finish; see build/layout/chopamp.log" >&2; exit 1; }

# Magic's extraction with selft=0 on each npn13G2 unit, as the schematic has it: with the model's
# self-heating the ff_hot junction sweep took 24 minutes against 41 s
extract: build/extracted/ptat_units.spice

# -D units= extracts without the project's netlist, which this rule writes
build/extracted/ptat_units.spice: build/layout/ptat.gds build/xschem/ptat.spice
	signoff extract signoff/ptat.toml ptat -D units=
	sed 's/ npn13g2 nx=1$$/ npn13g2 nx=1 selft=0/' build/extracted/ptat.spice > $@
	@test "$$(grep -c ' npn13g2 nx=1 selft=0$$' $@)" = 729 || { rm -f $@; echo "expected 729 npn13G2 units in $@" >&2; exit 1; }

# two of the kit's rules measured on the built GDS, beside signoff's DRC
rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/ptat.gds
	$(PYTHON_EXE) layout/rules.py build/layout/chopamp.gds

# the smallest deck of the runaway Newton iteration at a CLK edge, run with the OSDI probe
# (design note "Clocked transients stopping in the simulator")
.PHONY: edge-runaway
edge-runaway: netlists
	@mkdir -p build/edge_runaway
	$(CC) -O1 -shared -fPIC -o build/edge_runaway/probe.so tests/cases/edge_runaway/probe.c -ldl -lm
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/edge_runaway/.spiceinit
	cd tests/cases/edge_runaway && PDK=ihp-sg13g2 LD_PRELOAD=$(CURDIR)/build/edge_runaway/probe.so \
		ngspice -b edge_runaway.sp 2>&1 | grep -a -E "OSDI|too small" | cut -c1-200 || true
	rm -f tests/cases/edge_runaway/.spiceinit

# one npn13G2 unit as a diode: the direct operating point fails at 105 and 125 C, continuation
# in temperature does not; the same unit with every terminal at 0 V fails at 27 and 105 C, and
# converges with the kit's quasi-saturation voltage vo raised from 0.8 to 2 V or with rci at zero,
# in copies of the kit's model written to build/hot-op (design note "Operating points of the dc
# benches"; the benches use the kit's model unchanged)
HBT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib
.PHONY: hot-op
hot-op:
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/hot_operating_point/.spiceinit
	cd tests/cases/hot_operating_point && PDK=ihp-sg13g2 ngspice -b diode.sp 2>&1 | \
		grep -a -E "^Doing|^v\(va|failed -" || true
	rm -f tests/cases/hot_operating_point/.spiceinit
	for model in kit vo2 rci0; do \
		mkdir -p build/hot-op/$$model; \
		cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hot-op/$$model/; \
		sed -n '/^\.subckt npn13G2 /,/^\.ends npn13G2/p' $(HBT_LIB) | \
			sed 's/npn13G2_NX_vbic/npnunit_vbic/; s/^\.subckt npn13G2 /.subckt npnunit /' | \
			sed 's/^\.ends npn13G2/.ends npnunit/' > build/hot-op/$$model/unit.lib; \
		[ $$model = vo2 ] && sed -i 's/^+ vo = 0.80/+ vo = 2/' build/hot-op/$$model/unit.lib; \
		[ $$model = rci0 ] && sed -i "s/^+ rci = .*/+ rci = 0/" build/hot-op/$$model/unit.lib; \
		case $$model in \
			vo2) grep -q '^+ vo = 2$$' build/hot-op/$$model/unit.lib ;; \
			rci0) grep -q '^+ rci = 0$$' build/hot-op/$$model/unit.lib ;; \
			kit) grep -q '^+ vo = 0.80$$' build/hot-op/$$model/unit.lib ;; \
		esac || { echo "error: the kit's npn13G2 card no longer reads as expected in build/hot-op/$$model"; exit 1; }; \
		for t in -40 27 105; do \
			sed "s/^\.temp 27/.temp $$t/" tests/cases/hot_operating_point/zero_bias.sp \
				> build/hot-op/$$model/zero_bias.sp; \
			out=$$(cd build/hot-op/$$model && PDK=ihp-sg13g2 ngspice -b zero_bias.sp 2>&1); \
			if echo "$$out" | grep -q -a "Too many iterations"; then r="no solution"; \
			elif echo "$$out" | grep -q -a "^i(vb) = "; then r=solved; \
			else echo "error: zero_bias.sp gave neither a solution nor ngspice's non-convergence, model $$model, $$t C"; exit 1; fi; \
			echo "zero bias, model $$model, $$t C: $$r"; \
		done; \
	done

# wiring capacitance from the chopamp nets between the choppers to the clocks, in fF
coupling: build/layout/chopamp.gds
	signoff extract signoff/chopamp.toml chopamp
	$(PYTHON_EXE) layout/coupling.py build/extracted/chopamp.spice

# the chopamp pictures of the README: xschem's SVG of the schematic and KLayout's view of the built
# GDS, reduced to 64 colours (needs rsvg-convert and pngquant)
.PHONY: pictures
pictures: build/layout/chopamp.gds
	@mkdir -p build/pictures $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--svg --plotfile $(CURDIR)/build/pictures/chopamp_schematic.svg xschem/chopamp.sch
	rsvg-convert -w 1400 -b white build/pictures/chopamp_schematic.svg -o build/pictures/chopamp_schematic.png
	$(PYTHON_EXE) layout/picture.py build/layout/chopamp.gds \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/pictures/chopamp_layout.png 700
	pngquant --force --output doc/img/chopamp_schematic.png 64 build/pictures/chopamp_schematic.png
	pngquant --force --output doc/img/chopamp_layout.png 64 build/pictures/chopamp_layout.png
