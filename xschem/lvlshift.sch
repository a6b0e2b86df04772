v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p4 lab=IN}
C {opin.sym} -200 80 0 0 {name=p5 lab=OUT}
C {opin.sym} -200 100 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=inverted}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDD}
T {lv device, sharp edge at 1.08 v} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l5 lab=inverted}
C {lab_pin.sym} 420 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 460 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l8 lab=VSS}
T {lv device, sharp edge at 1.08 v} 400 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 760 100 0 0 {name=l10 lab=inverted}
C {lab_pin.sym} 800 130 0 1 {name=l11 lab=buffered}
C {lab_pin.sym} 800 100 0 1 {name=l12 lab=VDDD}
T {equal drive on both sides, low without vddd} 740 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l13 lab=buffered}
C {lab_pin.sym} 1100 100 0 0 {name=l14 lab=inverted}
C {lab_pin.sym} 1140 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1140 100 0 1 {name=l16 lab=VSS}
T {equal drive on both sides, low without vddd} 1080 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 100 0 0 {name=M5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l17 lab=latchb}
C {lab_pin.sym} 1440 100 0 0 {name=l18 lab=buffered}
C {lab_pin.sym} 1480 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1480 100 0 1 {name=l20 lab=VSS}
T {wide, flips at 1.08 v and -40 c} 1420 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=M6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l21 lab=latch}
C {lab_pin.sym} 1780 100 0 0 {name=l22 lab=inverted}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=VSS}
T {wide, flips at 1.08 v and -40 c} 1760 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l26 lab=latch}
C {lab_pin.sym} 120 350 0 1 {name=l27 lab=latchb}
C {lab_pin.sym} 120 320 0 1 {name=l28 lab=VDD}
T {weak pull-up, loses to m5} 60 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 320 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l30 lab=latchb}
C {lab_pin.sym} 460 350 0 1 {name=l31 lab=latch}
C {lab_pin.sym} 460 320 0 1 {name=l32 lab=VDD}
T {weaker than m7, so power-up favours out low} 400 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 320 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 760 320 0 0 {name=l34 lab=starved}
C {lab_pin.sym} 800 350 0 1 {name=l35 lab=starved}
C {lab_pin.sym} 800 320 0 1 {name=l36 lab=VDD}
T {diode drop starves the detector} 740 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 320 0 0 {name=M10 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l37 lab=starved}
C {lab_pin.sym} 1100 320 0 0 {name=l38 lab=VDDD}
C {lab_pin.sym} 1140 350 0 1 {name=l39 lab=detect}
C {lab_pin.sym} 1140 320 0 1 {name=l40 lab=VDD}
T {long load, about 20 na with vddd up} 1080 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 320 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l41 lab=detect}
C {lab_pin.sym} 1440 320 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 1480 350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1480 320 0 1 {name=l44 lab=VSS}
T {wins easily at 1.08 v} 1420 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l45 lab=latch}
C {lab_pin.sym} 1780 320 0 0 {name=l46 lab=detect}
C {lab_pin.sym} 1820 350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=l48 lab=VSS}
T {forces out low without vddd} 1760 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 540 0 0 {name=M13 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 540 0 0 {name=l50 lab=latchb}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 120 540 0 1 {name=l52 lab=VDD}
T {drives a few gates and wiring} 60 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 540 0 0 {name=M14 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 510 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 420 540 0 0 {name=l54 lab=latchb}
C {lab_pin.sym} 460 570 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 460 540 0 1 {name=l56 lab=VSS}
T {drives a few gates and wiring} 400 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 540 0 0 {name=M15 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 760 540 0 0 {name=l58 lab=latch}
C {lab_pin.sym} 800 570 0 1 {name=l59 lab=OUTB}
C {lab_pin.sym} 800 540 0 1 {name=l60 lab=VDD}
T {drives a few gates and wiring} 740 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 540 0 0 {name=M16 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 510 0 1 {name=l61 lab=OUTB}
C {lab_pin.sym} 1100 540 0 0 {name=l62 lab=latch}
C {lab_pin.sym} 1140 570 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1140 540 0 1 {name=l64 lab=VSS}
T {drives a few gates and wiring} 1080 595 0 0 0.2 0.2 {}
