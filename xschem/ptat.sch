v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=PG}
C {ipin.sym} 0 60 0 0 {name=p4 lab=PCAS}
C {opin.sym} 0 80 0 0 {name=p5 lab=VAM}
C {opin.sym} 0 100 0 0 {name=p6 lab=VB}
C {opin.sym} 0 120 0 0 {name=p7 lab=VPTAT}
C {opin.sym} 0 140 0 0 {name=p8 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MA[8:1] w=2u l=8u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 130 0 1 {name=l1 lab=a}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {leg A, 8 units, 0.5 V overdrive for matching} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=CA[8:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 130 0 1 {name=l5 lab=VA}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=PCAS}
C {lab_pin.sym} 720 70 0 1 {name=l7 lab=a}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=VDD}
T {cascode, keeps leg ratio at any VA} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MB[1:1] w=2u l=8u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 130 0 1 {name=l9 lab=b}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 1120 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=VDD}
T {leg B, the unit, 0.75 uA at 27 C} 1140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=CB[1:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 130 0 1 {name=l13 lab=VB}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=PCAS}
C {lab_pin.sym} 1520 70 0 1 {name=l15 lab=b}
C {lab_pin.sym} 1520 100 0 1 {name=l16 lab=VDD}
T {cascode} 1540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MO[8:1] w=2u l=8u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1920 130 0 1 {name=l17 lab=o}
C {lab_pin.sym} 1880 100 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1920 70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1920 100 0 1 {name=l20 lab=VDD}
T {leg O, 8 units, gain I_O/I_B = 8} 1940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=CO[8:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2320 130 0 1 {name=l21 lab=VPTAT}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=PCAS}
C {lab_pin.sym} 2320 70 0 1 {name=l23 lab=o}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=VDD}
T {cascode, VPTAT up to 1.95 V at 3.0 V} 2340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MI[1:1] w=2u l=8u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=i}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VDD}
T {bias leg, one unit into the bias cell} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=CI[1:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 330 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=PCAS}
C {lab_pin.sym} 720 270 0 1 {name=l31 lab=i}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=VDD}
T {cascode} 740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=Q1[1:1] model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l33 lab=VA}
C {lab_pin.sym} 1080 300 0 0 {name=l34 lab=VA}
C {lab_pin.sym} 1120 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l36 lab=VSS}
T {K1 = 1, tile centre} 1140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=Q2[8:1] model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=q2}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {8 K1 units around Q1, density ratio 64} 1540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1900 300 0 0 {name=R1 w=0.5u l=10.64e-3 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 270 0 1 {name=l41 lab=VB}
C {lab_pin.sym} 1900 330 0 0 {name=l42 lab=q2}
T {143 kohm at 27 C, sets I_B = dVBE / R1} 1940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 2300 300 0 0 {name=R2 w=0.5u l=17.07e-3 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 270 0 1 {name=l43 lab=VPTAT}
C {lab_pin.sym} 2300 330 0 0 {name=l44 lab=r2}
T {rsil part of R2, G = 13.7} 2340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R2T w=0.5u l=26.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 1 {name=l45 lab=r2}
C {lab_pin.sym} 300 530 0 0 {name=l46 lab=VSS}
T {trim share 5.5 %, tuned for K1 = 1 at tt} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 700 500 0 0 {name=RM w=0.5u l=12.9e-3 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 1 {name=l47 lab=VA}
C {lab_pin.sym} 700 530 0 0 {name=l48 lab=VAM}
T {matches R1 + 1/gm(Q2) - 1/gm(Q1) at the amp input} 740 540 0 0 0.15 0.15 {}
