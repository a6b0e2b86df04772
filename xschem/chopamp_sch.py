#!/usr/bin/env python3
"""Types xschem/chopamp.sch: python3 xschem/chopamp_sch.py > xschem/chopamp.sch"""

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
RPPD = "sg13g2_pr/rppd.sym"

# pin offsets of the kit symbols at rotation 0
MOS_PINS = {"NMOS": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "PMOS": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def transform(x, y, rot, flip):
    if flip:
        x = -x
    return {0: (x, y), 1: (-y, x), 2: (-x, -y), 3: (y, -x)}[rot]


def mos(kind, name, x, y, rot, flip, props, labels):
    """Place a transistor and put a label on each pin named in labels."""
    symbol = NMOS if kind == "NMOS" else PMOS
    model = "sg13_hv_nmos" if kind == "NMOS" else "sg13_hv_pmos"
    lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{name={name} {props} model={model} spiceprefix=X}}")
    pins = {}
    for pin, (px, py) in MOS_PINS[kind].items():
        dx, dy = transform(px, py, rot, flip)
        pins[pin] = (x + dx, y + dy)
    for pin, net in labels.items():
        label(net, *pins[pin], side=label_side(pins[pin], (x, y)))
    return pins


def label_side(pin, centre):
    return "left" if pin[0] < centre[0] or (pin[0] == centre[0] and pin[1] > centre[1]) else "right"


def label(net, x, y, side="left"):
    global label_count
    label_count += 1
    flip = 0 if side == "left" else 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def tag(net, x, y):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_wire.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def wire(net, *points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def pin(kind, number, net, x, y, flip=0):
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{number} lab={net}}}")


def text(x, y, words, size=0.3):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def transmission_gate(x, y, nmos, pmos, phase, phase_bar, props_n, props_p):
    """Horizontal transmission gate, input on the left at (x-30, y), output on the right at (x+30, y)."""
    mos("NMOS", nmos, x, y + 60, 3, 0, props_n, {"G": phase, "B": "VSS"})
    mos("PMOS", pmos, x, y - 60, 1, 0, props_p, {"G": phase_bar, "B": "VDD"})


def horizontal_switch(x, y, name, drain_left, gate, props):
    """NMOS switch with its channel horizontal at y and its gate below."""
    if drain_left:
        mos("NMOS", name, x, y + 20, 3, 0, props, {"G": gate, "B": "VSS"})
    else:
        mos("NMOS", name, x, y + 20, 1, 1, props, {"G": gate, "B": "VSS"})


SWITCH_N = "w=1u l=0.45u ng=1 m=1"
SWITCH_P = "w=1u l=0.4u ng=1 m=1"
VDD_Y, VSS_Y = -500, 800

# rails and pins
wire("VDD", (-260, VDD_Y), (1600, VDD_Y))
wire("VSS", (-260, VSS_Y), (1600, VSS_Y))
pin("iopin", 1, "VDD", -260, VDD_Y, 1)
pin("iopin", 2, "VSS", -260, VSS_Y, 1)
for number, net in enumerate(["ENH", "ENHB", "PB", "P1", "P1B", "P2", "P2B", "Q", "QB"], start=3):
    pin("ipin", number, net, -260, -440 + 40 * (number - 3))
pin("ipin", 12, "INP", -260, 0)
pin("ipin", 13, "INN", -260, 460)
pin("opin", 14, "OUT", 1600, 100)

# input reservoirs
wire("INP", (-260, 0), (100, 0))
wire("INN", (-260, 460), (100, 460))
lines.append(f"C {{{CMIM}}} -160 680 0 0 {{name=CINP model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}}")
lines.append(f"C {{{CMIM}}} -20 680 0 0 {{name=CINN model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}}")
wire("INP", (-160, 650), (-160, 0))
wire("INN", (-20, 650), (-20, 460))
wire("VSS", (-160, 710), (-160, VSS_Y))
wire("VSS", (-20, 710), (-20, VSS_Y))
text(-262, 500, "10 pF each:\nthe pair's\ngate charge\nis shared\nwith them,\nnot drawn\nthrough\n180 kohm")

# input chopper
rows = {"SIN1": (-140, "INP", "G1", "SIP1", "P1", "P1B"),
        "SIN3": (100, "INP", "G2", "SIP3", "P2", "P2B"),
        "SIN4": (340, "INN", "G1", "SIP4", "P2", "P2B"),
        "SIN2": (580, "INN", "G2", "SIP2", "P1", "P1B")}
for nmos, (y, source, gate, pmos, phase, phase_bar) in rows.items():
    transmission_gate(200, y, nmos, pmos, phase, phase_bar, SWITCH_N, SWITCH_P)
    wire(source, (170, y - 40), (170, y + 40))
    wire(gate, (230, y - 40), (230, y + 40))
    wire(source, (100, y), (170, y))
wire("INP", (100, -140), (100, 100))
wire("INN", (100, 340), (100, 580))
wire("G1", (230, -140), (300, -140))
wire("G1", (230, 340), (300, 340))
wire("G1", (300, -240), (300, 340))
wire("G2", (230, 100), (340, 100))
wire("G2", (230, 580), (340, 580))
wire("G2", (340, -140), (340, 580))
text(130, 700, "input chopper: P1 joins INP to G1,\nP2 joins INP to G2; the PMOS half\ncancels part of the NMOS charge")

# tail and input pair
mos("PMOS", "MT", 640, -400, 0, 0, "w=2u l=4u m=4 ng=1", {"G": "PB", "B": "VDD"})
wire("VDD", (660, -430), (660, VDD_Y))
wire("T", (660, -370), (660, -300))
wire("T", (560, -300), (760, -300))
text(420, -470, "tail, 3 uA fast,\n0.38 uA low power")
mos("PMOS", "M1", 540, -240, 0, 0, "w=20u l=15u ng=1 m=1", {})
mos("PMOS", "M2", 780, -240, 0, 1, "w=20u l=15u ng=1 m=1", {})
wire("T", (560, -270), (560, -300))
wire("T", (760, -270), (760, -300))
wire("T", (560, -240), (600, -240), (600, -300))
wire("T", (760, -240), (720, -240), (720, -300))
wire("G1", (300, -240), (520, -240))
wire("G2", (340, -140), (840, -140), (840, -240), (800, -240))
text(380, -350, "300 um2 pair for flicker\nnoise and frozen offset")

# drains, output chopper and load mirror
wire("D1", (560, -210), (560, 430))
wire("D2", (760, -210), (760, 430))
horizontal_switch(610, 60, "SO1", True, "Q", SWITCH_N)
horizontal_switch(710, 60, "SO3", False, "QB", SWITCH_N)
horizontal_switch(610, 300, "SO4", True, "QB", SWITCH_N)
horizontal_switch(710, 300, "SO2", False, "Q", SWITCH_N)
wire("D1", (560, 60), (580, 60))
wire("D2", (740, 60), (760, 60))
wire("D1", (560, 300), (580, 300))
wire("D2", (740, 300), (760, 300))
wire("NO", (640, 60), (680, 60))
wire("ND", (640, 300), (680, 300))
wire("NO", (660, 60), (660, 0), (980, 0))
wire("ND", (660, 300), (660, 380))
wire("ND", (520, 380), (900, 380))
wire("ND", (520, 380), (520, 460))
wire("ND", (800, 380), (800, 460))
text(820, 120, "output chopper: Q makes D2 the diode\nside and D1 the output, QB swaps them;\nno dead time, so the drains never float")
mos("NMOS", "ML1", 540, 460, 0, 0, "w=10u l=30u ng=1 m=1", {"B": "VSS"})
mos("NMOS", "ML2", 780, 460, 0, 1, "w=10u l=30u ng=1 m=1", {"B": "VSS"})
wire("SL", (560, 490), (560, 540), (760, 540), (760, 490))
mos("NMOS", "MLEN", 640, 600, 0, 0, "w=10u l=0.45u ng=1 m=1", {"G": "ENH", "B": "VSS"})
wire("SL", (660, 570), (660, 540))
wire("VSS", (660, 630), (660, VSS_Y))
text(420, 680, "300 um2 loads, each on its own drain,\nso their mismatch is chopped too")

# second stage and Miller compensation
mos("PMOS", "M6", 1180, -400, 0, 0, "w=2u l=4u m=16 ng=1", {"G": "PB", "B": "VDD"})
wire("VDD", (1200, -430), (1200, VDD_Y))
wire("OUT", (1200, -370), (1200, 430))
wire("OUT", (1200, 100), (1600, 100))
text(1290, -470, "second-stage load,\n12 uA fast")
mos("NMOS", "M5", 1180, 460, 0, 0, "w=9.7u l=30u ng=1 m=8", {"B": "VSS"})
wire("NO", (980, -180), (980, 460), (1160, 460))
wire("S5", (1200, 490), (1200, 570))
mos("NMOS", "M5EN", 1180, 600, 0, 0, "w=40u l=0.45u ng=1 m=1", {"G": "ENH", "B": "VSS"})
wire("VSS", (1200, 630), (1200, VSS_Y))
text(1290, 330, "built like the loads, so V(NO)\nequals V(ND): the output chopper\nmoves the drains between the two,\nand any difference pumps charge\ninto NO. 3 % narrower than eight\nloads because its drain sits\n1.3 V higher. Its gm against\nthe 14,400 um2 of mirror gate\non PG sets the second pole")
text(1290, 560, "four MLEN: same\nsource drop")
lines.append(f"C {{{CMIM}}} 1030 -80 1 0 {{name=CC model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}}")
lines.append(f"C {{{RPPD}}} 1130 -80 1 0 {{name=RZ w=0.5u l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}")
wire("NO", (980, -80), (1000, -80))
wire("CZ", (1060, -80), (1100, -80))
wire("OUT", (1160, -80), (1200, -80))
text(1000, -170, "7 pF and 25 kohm: loop\ncrossover near 50 kHz fast")

# power-down
mos("PMOS", "MPND", 880, 300, 0, 0, SWITCH_P, {"G": "ENH", "B": "VDD"})
wire("ND", (900, 330), (900, 380))
wire("VDD", (900, 270), (900, VDD_Y))
mos("PMOS", "MPNO", 940, -250, 0, 0, SWITCH_P, {"G": "ENH", "B": "VDD"})
wire("NO", (960, -220), (960, -180), (980, -180))
wire("VDD", (960, -280), (960, VDD_Y))
mos("PMOS", "MPO", 1260, -250, 0, 1, SWITCH_P, {"G": "ENH", "B": "VDD"})
wire("OUT", (1240, -220), (1240, -180), (1200, -180))
wire("VDD", (1240, -280), (1240, VDD_Y))
text(1230, 140, "power-down (ENH low):\nMLEN and M5EN open\nboth stages, MPND holds\nthe drains high, MPNO\nand MPO preset the\nMiller cap and PG")

# names of the inner nets
for net, x, y in [("G1", 300, -240), ("G2", 340, -140), ("T", 560, -300), ("D1", 560, -210),
                  ("D2", 760, -210), ("NO", 980, 0), ("ND", 520, 380), ("SL", 660, 540),
                  ("S5", 1200, 570), ("CZ", 1060, -80)]:
    tag(net, x, y)

print("\n".join(lines))
