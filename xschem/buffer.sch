v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=ENH}
C {ipin.sym} 0 60 0 0 {name=p4 lab=ENHB}
C {ipin.sym} 0 80 0 0 {name=p5 lab=PB}
C {ipin.sym} 0 100 0 0 {name=p6 lab=INP}
C {ipin.sym} 0 120 0 0 {name=p7 lab=INN}
C {opin.sym} 0 140 0 0 {name=p8 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M1 l=4u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 320 280 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 320 250 0 1 {name=l4 lab=VDD}
T {eight units, 6 uA fast} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=M2 l=4u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 450 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 220 480 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} 220 450 0 1 {name=l8 lab=tail}
T {600 um2 for offset and flicker} 330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 450 0 0 {name=M3 l=4u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 480 450 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 520 480 0 1 {name=l11 lab=drive}
C {lab_pin.sym} 520 450 0 1 {name=l12 lab=tail}
T {same as M2} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 650 0 0 {name=M4 l=32u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 180 650 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 220 680 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l16 lab=VSS}
T {320 um2, long l for low gm} 330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 650 0 0 {name=M5 l=32u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l17 lab=drive}
C {lab_pin.sym} 480 650 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 520 680 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 650 0 1 {name=l20 lab=VSS}
T {same as M4} 630 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M6 l=4u w=2u ng=1 m=48 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 920 280 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 920 250 0 1 {name=l24 lab=VDD}
T {48 units, 36 uA fast} 1030 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 650 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 880 650 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 920 680 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l28 lab=VSS}
T {wide for gm, short for low gate load} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 400 0 0 {name=R1 w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 370 0 1 {name=l29 lab=drive}
C {lab_pin.sym} 750 430 0 0 {name=l30 lab=miller}
T {about 21 kohm, zero near second pole} 880 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 550 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 520 0 1 {name=l31 lab=miller}
C {lab_pin.sym} 750 580 0 0 {name=l32 lab=OUT}
T {3.8 pF sets unity-gain frequency} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 650 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 1180 650 0 0 {name=l34 lab=ENHB}
C {lab_pin.sym} 1220 680 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 650 0 1 {name=l36 lab=VSS}
T {minimum, only pulls out down when off} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l37 lab=drive}
C {lab_pin.sym} 1180 450 0 0 {name=l38 lab=ENHB}
C {lab_pin.sym} 1220 480 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l40 lab=VSS}
T {minimum, holds drive low when off} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=ENH}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=PB}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=VDD}
T {minimum, holds pb at vdd when off} 1330 240 0 0 0.2 0.2 {}
