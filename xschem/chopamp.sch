v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -500 1600 -500 {lab=VDD}
N -260 800 1600 800 {lab=VSS}
C {iopin.sym} -260 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -260 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} -260 -440 0 0 {name=p3 lab=ENH}
C {ipin.sym} -260 -400 0 0 {name=p4 lab=ENHB}
C {ipin.sym} -260 -360 0 0 {name=p5 lab=PB}
C {ipin.sym} -260 -320 0 0 {name=p6 lab=P1}
C {ipin.sym} -260 -280 0 0 {name=p7 lab=P1B}
C {ipin.sym} -260 -240 0 0 {name=p8 lab=P2}
C {ipin.sym} -260 -200 0 0 {name=p9 lab=P2B}
C {ipin.sym} -260 -160 0 0 {name=p10 lab=Q}
C {ipin.sym} -260 -120 0 0 {name=p11 lab=QB}
C {ipin.sym} -260 0 0 0 {name=p12 lab=INP}
C {ipin.sym} -260 460 0 0 {name=p13 lab=INN}
C {opin.sym} 1600 100 0 0 {name=p14 lab=OUT}
N -260 0 100 0 {lab=INP}
N -260 460 100 460 {lab=INN}
C {sg13g2_pr/cap_cmim.sym} -160 680 0 0 {name=CINP model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -20 680 0 0 {name=CINN model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
N -160 650 -160 0 {lab=INP}
N -20 650 -20 460 {lab=INN}
N -160 710 -160 800 {lab=VSS}
N -20 710 -20 800 {lab=VSS}
T {10 pF each:
the pair's
gate charge
is shared
with them,
not drawn
through
180 kohm} -262 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 3 0 {name=SIN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=P1}
C {lab_pin.sym} 200 -100 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 1 0 {name=SIP1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -220 0 1 {name=l3 lab=P1B}
C {lab_pin.sym} 200 -180 0 0 {name=l4 lab=VDD}
N 170 -180 170 -100 {lab=INP}
N 230 -180 230 -100 {lab=G1}
N 100 -140 170 -140 {lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 3 0 {name=SIN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l5 lab=P2}
C {lab_pin.sym} 200 140 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 1 0 {name=SIP3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 20 0 1 {name=l7 lab=P2B}
C {lab_pin.sym} 200 60 0 0 {name=l8 lab=VDD}
N 170 60 170 140 {lab=INP}
N 230 60 230 140 {lab=G2}
N 100 100 170 100 {lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 3 0 {name=SIN4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l9 lab=P2}
C {lab_pin.sym} 200 380 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 1 0 {name=SIP4 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 260 0 1 {name=l11 lab=P2B}
C {lab_pin.sym} 200 300 0 0 {name=l12 lab=VDD}
N 170 300 170 380 {lab=INN}
N 230 300 230 380 {lab=G1}
N 100 340 170 340 {lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 3 0 {name=SIN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 660 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 200 620 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 1 0 {name=SIP2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 500 0 1 {name=l15 lab=P1B}
C {lab_pin.sym} 200 540 0 0 {name=l16 lab=VDD}
N 170 540 170 620 {lab=INN}
N 230 540 230 620 {lab=G2}
N 100 580 170 580 {lab=INN}
N 100 -140 100 100 {lab=INP}
N 100 340 100 580 {lab=INN}
N 230 -140 300 -140 {lab=G1}
N 230 340 300 340 {lab=G1}
N 300 -240 300 340 {lab=G1}
N 230 100 340 100 {lab=G2}
N 230 580 340 580 {lab=G2}
N 340 -140 340 580 {lab=G2}
T {input chopper: P1 joins INP to G1,
P2 joins INP to G2; the PMOS half
cancels part of the NMOS charge} 130 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -400 0 0 {name=MT w=2u l=4u m=4 ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -400 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 660 -400 0 1 {name=l18 lab=VDD}
N 660 -430 660 -500 {lab=VDD}
N 660 -370 660 -300 {lab=T}
N 560 -300 760 -300 {lab=T}
T {tail, 3 uA fast,
0.38 uA low power} 420 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -240 0 0 {name=M1 w=20u l=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 1 {name=M2 w=20u l=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 -270 560 -300 {lab=T}
N 760 -270 760 -300 {lab=T}
N 560 -240 600 -240 {lab=T}
N 600 -240 600 -300 {lab=T}
N 760 -240 720 -240 {lab=T}
N 720 -240 720 -300 {lab=T}
N 300 -240 520 -240 {lab=G1}
N 340 -140 840 -140 {lab=G2}
N 840 -140 840 -240 {lab=G2}
N 840 -240 800 -240 {lab=G2}
T {300 um2 pair for flicker
noise and frozen offset} 380 -350 0 0 0.3 0.3 {}
N 560 -210 560 430 {lab=D1}
N 760 -210 760 430 {lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 80 3 0 {name=SO1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 610 100 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 610 60 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 80 1 1 {name=SO3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 710 100 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 710 60 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 320 3 0 {name=SO4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 610 340 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 610 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 320 1 1 {name=SO2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 710 340 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 710 300 0 1 {name=l26 lab=VSS}
N 560 60 580 60 {lab=D1}
N 740 60 760 60 {lab=D2}
N 560 300 580 300 {lab=D1}
N 740 300 760 300 {lab=D2}
N 640 60 680 60 {lab=NO}
N 640 300 680 300 {lab=ND}
N 660 60 660 0 {lab=NO}
N 660 0 980 0 {lab=NO}
N 660 300 660 380 {lab=ND}
N 520 380 900 380 {lab=ND}
N 520 380 520 460 {lab=ND}
N 800 380 800 460 {lab=ND}
T {output chopper: Q makes D2 the diode
side and D1 the output, QB swaps them;
no dead time, so the drains never float} 820 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 460 0 0 {name=ML1 w=10u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 460 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 460 0 1 {name=ML2 w=10u l=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 460 0 0 {name=l28 lab=VSS}
N 560 490 560 540 {lab=SL}
N 560 540 760 540 {lab=SL}
N 760 540 760 490 {lab=SL}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=MLEN w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 0 {name=l29 lab=ENH}
C {lab_pin.sym} 660 600 0 1 {name=l30 lab=VSS}
N 660 570 660 540 {lab=SL}
N 660 630 660 800 {lab=VSS}
T {300 um2 loads, each on its own drain,
so their mismatch is chopped too} 420 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=M6 w=2u l=4u m=16 ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -400 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 1200 -400 0 1 {name=l32 lab=VDD}
N 1200 -430 1200 -500 {lab=VDD}
N 1200 -370 1200 430 {lab=OUT}
N 1200 100 1600 100 {lab=OUT}
T {second-stage load,
12 uA fast} 1290 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 460 0 0 {name=M5 w=9.7u l=30u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 460 0 1 {name=l33 lab=VSS}
N 980 -180 980 460 {lab=NO}
N 980 460 1160 460 {lab=NO}
N 1200 490 1200 570 {lab=S5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 600 0 0 {name=M5EN w=40u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 600 0 0 {name=l34 lab=ENH}
C {lab_pin.sym} 1200 600 0 1 {name=l35 lab=VSS}
N 1200 630 1200 800 {lab=VSS}
T {built like the loads, so V(NO)
equals V(ND): the output chopper
moves the drains between the two,
and any difference pumps charge
into NO. 3 % narrower than eight
loads because its drain sits
1.3 V higher. Its gm against
the 14,400 um2 of mirror gate
on PG sets the second pole} 1290 330 0 0 0.3 0.3 {}
T {four MLEN: same
source drop} 1290 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1030 -80 1 0 {name=CC model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1130 -80 1 0 {name=RZ w=0.5u l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 980 -80 1000 -80 {lab=NO}
N 1060 -80 1100 -80 {lab=CZ}
N 1160 -80 1200 -80 {lab=OUT}
T {7 pF and 25 kohm: loop
crossover near 50 kHz fast} 1000 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 300 0 0 {name=MPND w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 300 0 0 {name=l36 lab=ENH}
C {lab_pin.sym} 900 300 0 1 {name=l37 lab=VDD}
N 900 330 900 380 {lab=ND}
N 900 270 900 -500 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -250 0 0 {name=MPNO w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 0 {name=l38 lab=ENH}
C {lab_pin.sym} 960 -250 0 1 {name=l39 lab=VDD}
N 960 -220 960 -180 {lab=NO}
N 960 -180 980 -180 {lab=NO}
N 960 -280 960 -500 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -250 0 1 {name=MPO w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -250 0 1 {name=l40 lab=ENH}
C {lab_pin.sym} 1240 -250 0 0 {name=l41 lab=VDD}
N 1240 -220 1240 -180 {lab=OUT}
N 1240 -180 1200 -180 {lab=OUT}
N 1240 -280 1240 -500 {lab=VDD}
T {power-down (ENH low):
MLEN and M5EN open
both stages, MPND holds
the drains high, MPNO
and MPO preset the
Miller cap and PG} 1230 140 0 0 0.3 0.3 {}
C {lab_wire.sym} 300 -240 0 0 {name=l42 lab=G1}
C {lab_wire.sym} 340 -140 0 0 {name=l43 lab=G2}
C {lab_wire.sym} 560 -300 0 0 {name=l44 lab=T}
C {lab_wire.sym} 560 -210 0 0 {name=l45 lab=D1}
C {lab_wire.sym} 760 -210 0 0 {name=l46 lab=D2}
C {lab_wire.sym} 980 0 0 0 {name=l47 lab=NO}
C {lab_wire.sym} 520 380 0 0 {name=l48 lab=ND}
C {lab_wire.sym} 660 540 0 0 {name=l49 lab=SL}
C {lab_wire.sym} 1200 570 0 0 {name=l50 lab=S5}
C {lab_wire.sym} 1060 -80 0 0 {name=l51 lab=CZ}
