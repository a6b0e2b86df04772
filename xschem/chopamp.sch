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
C {ipin.sym} 0 100 0 0 {name=p6 lab=P1}
C {ipin.sym} 0 120 0 0 {name=p7 lab=P1B}
C {ipin.sym} 0 140 0 0 {name=p8 lab=P2}
C {ipin.sym} 0 160 0 0 {name=p9 lab=P2B}
C {ipin.sym} 0 180 0 0 {name=p10 lab=Q}
C {ipin.sym} 0 200 0 0 {name=p11 lab=QB}
C {ipin.sym} 0 220 0 0 {name=p12 lab=INP}
C {ipin.sym} 0 240 0 0 {name=p13 lab=INN}
C {opin.sym} 0 260 0 0 {name=p14 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CINP model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 300 130 0 0 {name=l2 lab=VSS}
T {10 pF, holds INP while the pair gates swap} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CINN model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 700 130 0 0 {name=l4 lab=VSS}
T {10 pF, same for INN} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=SIN1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 70 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 1080 100 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 1120 130 0 1 {name=l7 lab=G1}
C {lab_pin.sym} 1120 100 0 1 {name=l8 lab=VSS}
T {input chopper, phase 1} 1140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=SIP1 w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 130 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 1480 100 0 0 {name=l10 lab=P1B}
C {lab_pin.sym} 1520 70 0 1 {name=l11 lab=G1}
C {lab_pin.sym} 1520 100 0 1 {name=l12 lab=VDD}
T {complement cancels part of the feedthrough} 1540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=SIN2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1920 70 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 1880 100 0 0 {name=l14 lab=P1}
C {lab_pin.sym} 1920 130 0 1 {name=l15 lab=G2}
C {lab_pin.sym} 1920 100 0 1 {name=l16 lab=VSS}
T {input chopper, phase 1} 1940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=SIP2 w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2320 130 0 1 {name=l17 lab=INN}
C {lab_pin.sym} 2280 100 0 0 {name=l18 lab=P1B}
C {lab_pin.sym} 2320 70 0 1 {name=l19 lab=G2}
C {lab_pin.sym} 2320 100 0 1 {name=l20 lab=VDD}
T {complement} 2340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=SIN3 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=G2}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}
T {input chopper, phase 2} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=SIP3 w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 330 0 1 {name=l25 lab=INP}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=P2B}
C {lab_pin.sym} 720 270 0 1 {name=l27 lab=G2}
C {lab_pin.sym} 720 300 0 1 {name=l28 lab=VDD}
T {complement} 740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=SIN4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 270 0 1 {name=l29 lab=INN}
C {lab_pin.sym} 1080 300 0 0 {name=l30 lab=P2}
C {lab_pin.sym} 1120 330 0 1 {name=l31 lab=G1}
C {lab_pin.sym} 1120 300 0 1 {name=l32 lab=VSS}
T {input chopper, phase 2} 1140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=SIP4 w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 330 0 1 {name=l33 lab=INN}
C {lab_pin.sym} 1480 300 0 0 {name=l34 lab=P2B}
C {lab_pin.sym} 1520 270 0 1 {name=l35 lab=G1}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=VDD}
T {complement} 1540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 300 0 0 {name=MT w=2u l=4u m=4 model=sg13_hv_pmos spiceprefix=X ng=1}
C {lab_pin.sym} 1920 330 0 1 {name=l37 lab=T}
C {lab_pin.sym} 1880 300 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1920 270 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1920 300 0 1 {name=l40 lab=VDD}
T {tail, 3 uA fast, 0.38 uA low power} 1940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 300 0 0 {name=M1 w=20u l=15u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2320 330 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 2280 300 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 2320 270 0 1 {name=l43 lab=T}
C {lab_pin.sym} 2320 300 0 1 {name=l44 lab=T}
T {300 um2 for flicker noise and frozen offset} 2340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M2 w=20u l=15u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 530 0 1 {name=l45 lab=D2}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=G2}
C {lab_pin.sym} 320 470 0 1 {name=l47 lab=T}
C {lab_pin.sym} 320 500 0 1 {name=l48 lab=T}
T {300 um2, pair} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=SO1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 470 0 1 {name=l49 lab=D1}
C {lab_pin.sym} 680 500 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 720 530 0 1 {name=l51 lab=NO}
C {lab_pin.sym} 720 500 0 1 {name=l52 lab=VSS}
T {output chopper: Q makes D2 the diode side and D1 the output; no dead time, so the drains never float} 740 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 500 0 0 {name=SO2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 470 0 1 {name=l53 lab=D2}
C {lab_pin.sym} 1080 500 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1120 530 0 1 {name=l55 lab=ND}
C {lab_pin.sym} 1120 500 0 1 {name=l56 lab=VSS}
T {output chopper} 1140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=SO3 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 470 0 1 {name=l57 lab=D2}
C {lab_pin.sym} 1480 500 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1520 530 0 1 {name=l59 lab=NO}
C {lab_pin.sym} 1520 500 0 1 {name=l60 lab=VSS}
T {output chopper} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 500 0 0 {name=SO4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1920 470 0 1 {name=l61 lab=D1}
C {lab_pin.sym} 1880 500 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 1920 530 0 1 {name=l63 lab=ND}
C {lab_pin.sym} 1920 500 0 1 {name=l64 lab=VSS}
T {output chopper} 1940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=ML1 w=10u l=30u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2320 470 0 1 {name=l65 lab=D1}
C {lab_pin.sym} 2280 500 0 0 {name=l66 lab=ND}
C {lab_pin.sym} 2320 530 0 1 {name=l67 lab=SL}
C {lab_pin.sym} 2320 500 0 1 {name=l68 lab=VSS}
T {300 um2 load on D1; the output chopper swaps which load is the diode, so load mismatch is chopped too} 2340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=ML2 w=10u l=30u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 670 0 1 {name=l69 lab=D2}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=ND}
C {lab_pin.sym} 320 730 0 1 {name=l71 lab=SL}
C {lab_pin.sym} 320 700 0 1 {name=l72 lab=VSS}
T {300 um2 load on D2} 340 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MLEN w=10u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 670 0 1 {name=l73 lab=SL}
C {lab_pin.sym} 680 700 0 0 {name=l74 lab=ENH}
C {lab_pin.sym} 720 730 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l76 lab=VSS}
T {opens the load in power-down, shared so it adds no mismatch} 740 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=M5 w=38.8u l=30u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 670 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 1080 700 0 0 {name=l78 lab=NO}
C {lab_pin.sym} 1120 730 0 1 {name=l79 lab=S5}
C {lab_pin.sym} 1120 700 0 1 {name=l80 lab=VSS}
T {built like the loads (L = 30 um, four times their current) so that V(NO) equals V(ND); each swap of the output chopper moves the drains between the two, and any difference pumps charge into NO. Width 3 % under four loads because M5 sits at OUT, about 1.3 V higher, and its drain voltage lowers its VGS by 5 mV} 1140 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=M5EN w=20u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 670 0 1 {name=l81 lab=S5}
C {lab_pin.sym} 1480 700 0 0 {name=l82 lab=ENH}
C {lab_pin.sym} 1520 730 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l84 lab=VSS}
T {opens the second stage in power-down; twice MLEN for twice its current, so both sources sit equally above VSS} 1540 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 700 0 0 {name=M6 w=2u l=4u m=8 model=sg13_hv_pmos spiceprefix=X ng=1}
C {lab_pin.sym} 1920 730 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1880 700 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1920 670 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1920 700 0 1 {name=l88 lab=VDD}
T {second-stage load, 6 uA fast} 1940 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 700 0 0 {name=RZ w=0.5u l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 670 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 2300 730 0 0 {name=l90 lab=CZ}
T {25 kohm nulling resistor} 2340 740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CC model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l91 lab=CZ}
C {lab_pin.sym} 300 930 0 0 {name=l92 lab=NO}
T {7 pF, loop crossover near 80 kHz fast} 340 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 900 0 0 {name=MPO w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 930 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 680 900 0 0 {name=l94 lab=ENH}
C {lab_pin.sym} 720 870 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 720 900 0 1 {name=l96 lab=VDD}
T {power-down, PG to VDD} 740 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 900 0 0 {name=MPNO w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 930 0 1 {name=l97 lab=NO}
C {lab_pin.sym} 1080 900 0 0 {name=l98 lab=ENH}
C {lab_pin.sym} 1120 870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1120 900 0 1 {name=l100 lab=VDD}
T {power-down preset of the Miller cap, turns the second stage on at wake-up} 1140 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MPND w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 930 0 1 {name=l101 lab=ND}
C {lab_pin.sym} 1480 900 0 0 {name=l102 lab=ENH}
C {lab_pin.sym} 1520 870 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1520 900 0 1 {name=l104 lab=VDD}
T {holds the pair's drains high so NO cannot leak through it} 1540 940 0 0 0.15 0.15 {}
