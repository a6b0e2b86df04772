#!/usr/bin/env python3
# types xschem/ptat.sch: edit this script rather than the schematic, then run it
# (python3 xschem/ptat_sch.py)

from pathlib import Path

K1 = 81

PR = "sg13g2_pr"
PMOS = f"{PR}/sg13_hv_pmos.sym"
NPN = f"{PR}/npn13G2.sym"
RSIL = f"{PR}/rsil.sym"
RPPD = f"{PR}/rppd.sym"

# rows (xschem y grows downwards)
Y_VDD = 0
Y_MIRROR = 100
Y_PG = 160
Y_CASCODE = 260
Y_PCAS = 320
Y_IBIAS = 380
Y_VPTAT = 440
Y_VB = 500
Y_VA = 560
Y_R2 = 630
Y_R1 = 700
Y_RM = 730
Y_R2_LABEL = 770
Y_DIODE = 780
Y_HBT = 830
Y_VSS = 930

# columns: legs A, B, O and the bias leg I, then RM and the output ports
X_PORT_LEFT = 40
X_A = 300
X_B = 750
X_O = 1400
X_I = 1850
X_RM = 2200
X_PORT_RIGHT = 2500

lines = []
wires = []


def wire(*points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wires.append(f"N {x1} {y1} {x2} {y2} {{}}")


def instance(symbol, x, y, attributes, rot=0, flip=0):
    lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{attributes}}}")


def text(words, x, y, size=0.25, flip=0):
    for row, line in enumerate(words.split("\n")):
        lines.append(f"T {{{line}}} {x} {y + 20 * row} 0 {flip} {size} {size} {{}}")


def label(net, x, y):
    count = sum(line.startswith("C {lab_wire.sym}") for line in lines) + 1
    instance("lab_wire.sym", x, y, f"name=l{count} lab={net}")

# ports, in the order of the subcircuit line
instance("iopin.sym", X_PORT_LEFT, Y_VDD, "name=p1 lab=VDD", flip=1)
instance("iopin.sym", X_PORT_LEFT, Y_VSS, "name=p2 lab=VSS", flip=1)
instance("ipin.sym", X_PORT_LEFT, Y_PG, "name=p3 lab=PG")
instance("ipin.sym", X_PORT_LEFT, Y_PCAS, "name=p4 lab=PCAS")
instance("opin.sym", X_PORT_RIGHT, Y_RM + 30, "name=p5 lab=VAM")
instance("opin.sym", X_PORT_RIGHT, Y_VB, "name=p6 lab=VB")
instance("opin.sym", X_PORT_RIGHT, Y_VPTAT, "name=p7 lab=VPTAT")
instance("opin.sym", X_PORT_RIGHT, Y_IBIAS, "name=p8 lab=IBIAS")

# mirror and cascode legs: column, mirror, cascode, units, inner net, reasons
legs = [
    (X_A, "MA", "CA", 8, "a", "leg A, 8 units of 800 um2:\nO/B ratio sigma about 0.07 %",
     "cascode, keeps the\nleg ratio at any VA"),
    (X_B, "MB", "CB", 1, "b", "leg B, the unit,\n0.75 uA at 27 C", "cascode"),
    (X_O, "MO", "CO", 8, "o", "leg O, 8 units,\ngain I_O/I_B = 8",
     "cascode, VPTAT up to\n1.95 V at 3.0 V"),
    (X_I, "MI", "CI", 1, "i", "bias leg, one unit\ninto the bias cell", "cascode"),
]

for x, mirror, cascode, units, inner, mirror_reason, cascode_reason in legs:
    drain = x + 20
    pmos = "model=sg13_hv_pmos spiceprefix=X ng=1 m=1"
    instance(PMOS, x, Y_MIRROR, f"name={mirror}[{units}:1] w=10u l=80u {pmos}")
    instance(PMOS, x, Y_CASCODE, f"name={cascode}[{units}:1] w=2u l=2u {pmos}")
    text(mirror_reason, x + 170, Y_MIRROR - 20)
    text(cascode_reason, x + 170, Y_CASCODE - 20)

    # mirror source and bulk on the rail
    wire((drain, Y_MIRROR), (drain, Y_MIRROR - 30))
    wire((drain, Y_MIRROR - 30), (drain, Y_VDD))

    # cascode bulk to the rail
    wire((drain, Y_CASCODE), (x + 150, Y_CASCODE), (x + 150, Y_VDD))

    # gates
    wire((x - 20, Y_MIRROR), (x - 60, Y_MIRROR), (x - 60, Y_PG))
    wire((x - 20, Y_CASCODE), (x - 60, Y_CASCODE), (x - 60, Y_PCAS))

    # mirror drain to cascode source
    wire((drain, Y_MIRROR + 30), (drain, Y_PG + 40))
    wire((drain, Y_PG + 40), (drain, Y_CASCODE - 30))
    label(inner, drain, Y_PG + 40)

# supply rail and control buses
rail = sorted(x + step for x, *_ in legs for step in (20, 150))
wire((X_PORT_LEFT, Y_VDD), *[(x, Y_VDD) for x in rail])
wire((X_PORT_LEFT, Y_PG), *[(x - 60, Y_PG) for x, *_ in legs])
wire((X_PORT_LEFT, Y_PCAS), *[(x - 60, Y_PCAS) for x, *_ in legs])

# bias leg out
wire((X_I + 20, Y_CASCODE + 30), (X_I + 20, Y_IBIAS), (X_PORT_RIGHT, Y_IBIAS))

# leg O: R2 (rsil) over R2T (rppd trim segment)
leg = X_O + 20
resistor = "body=VSS spiceprefix=X b=0 m=1"
instance(RSIL, leg, Y_R2, f"name=R2 w=0.5u l=16.986e-3 model=rsil {resistor}")
instance(RPPD, leg, Y_HBT, f"name=R2T w=0.5u l=28.3e-6 model=rppd {resistor}")
text("rsil part of R2,\nG = 13.7", leg + 150, Y_R2 - 25)
text("trim share 5.8 %, minimax over\ncorners and -40, 27, 85, 105 C", leg + 170, Y_HBT - 25)
wire((leg, Y_CASCODE + 30), (leg, Y_VPTAT))
wire((leg, Y_VPTAT), (leg, Y_R2 - 30))
wire((leg, Y_VPTAT), (X_PORT_RIGHT, Y_VPTAT))
wire((leg, Y_R2 + 30), (leg, Y_R2_LABEL))
wire((leg, Y_R2_LABEL), (leg, Y_HBT - 30))
label("r2", leg, Y_R2_LABEL)
wire((leg, Y_HBT + 30), (leg, Y_VSS))

# leg B: R1 over Q2
leg = X_B + 20
instance(RSIL, leg, Y_R1, f"name=R1 w=0.5u l=10.64e-3 model=rsil {resistor}")
text("143 kohm at 27 C,\nsets I_B = dVBE / R1", leg + 150, Y_R1 - 25)
wire((leg, Y_CASCODE + 30), (leg, Y_VB))
wire((leg, Y_VB), (leg, Y_R1 - 30))
wire((leg, Y_VB), (X_PORT_RIGHT, Y_VB))
wire((leg, Y_R1 + 30), (leg, Y_DIODE))
label("q2", leg, Y_DIODE)

# leg A: Q1, and RM from VA to the amplifier input
leg = X_A + 20
wire((leg, Y_CASCODE + 30), (leg, Y_VA))
wire((leg, Y_VA), (leg, Y_DIODE))
wire((leg, Y_VA), (X_RM, Y_VA), (X_RM, Y_RM - 30))
label("VA", leg, Y_VA)
instance(RSIL, X_RM, Y_RM, f"name=RM w=0.5u l=12.9e-3 model=rsil {resistor}", flip=1)
text("matches R1 + 1/gm(Q2) - 1/gm(Q1)\nat the amplifier input", X_RM + 20, Y_RM + 50)
wire((X_RM, Y_RM + 30), (X_PORT_RIGHT, Y_RM + 30))

# diode-connected arrays: base to collector, substrate and emitter to VSS
arrays = [
    (X_A, f"Q1[{K1}:1]", f"K1 = {K1} units,\none at each tile centre"),
    (X_B, f"Q2[{8 * K1}:1]", "8 K1 units around Q1,\ndensity ratio 64"),
]
for x, name, reason in arrays:
    # the symbol writes only Nx, so selft rides on it
    instance(NPN, x, Y_HBT, f'name={name} model=npn13G2 Nx="1 selft=0" spiceprefix=X')
    text(reason, x - 40, Y_HBT - 10, flip=1)
    wire((x + 20, Y_DIODE), (x + 20, Y_HBT - 30))
    wire((x - 20, Y_HBT), (x - 20, Y_DIODE), (x + 20, Y_DIODE))
    wire((x + 20, Y_HBT), (x + 20, Y_HBT + 30))
    wire((x + 20, Y_HBT + 30), (x + 20, Y_VSS))

text("self-heating off in every unit:\nunder 50 nW each, 0.003 K of error", X_A + 80, Y_R2 + 60)
text("array plan: 27 x 27 units,\n9 x 9 tiles of 3 x 3 units,\nQ1 at each tile centre,\ncommon centroid", X_A + 80, Y_R2 - 20)

wire((X_PORT_LEFT, Y_VSS), (X_A + 20, Y_VSS), (X_B + 20, Y_VSS), (X_O + 20, Y_VSS))

text("written by ptat_sch.py", X_PORT_LEFT, Y_VSS + 60, 0.2)

head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
path = Path(__file__).with_name("ptat.sch")
path.write_text("\n".join(head + lines + wires) + "\n")
