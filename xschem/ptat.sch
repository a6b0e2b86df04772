v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 930 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 160 0 0 {name=p3 lab=PG}
C {ipin.sym} 40 320 0 0 {name=p4 lab=PCAS}
C {opin.sym} 2500 760 0 0 {name=p5 lab=VAM}
C {opin.sym} 2500 500 0 0 {name=p6 lab=VB}
C {opin.sym} 2500 440 0 0 {name=p7 lab=VPTAT}
C {opin.sym} 2500 380 0 0 {name=p8 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MA[8:1] w=10u l=80u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=CA[8:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {leg A, 8 units of 800 um2:} 470 80 0 0 0.25 0.25 {}
T {O/B ratio sigma about 0.07 %} 470 100 0 0 0.25 0.25 {}
T {cascode, keeps the} 470 240 0 0 0.25 0.25 {}
T {leg ratio at any VA} 470 260 0 0 0.25 0.25 {}
C {lab_wire.sym} 320 200 0 0 {name=l1 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 100 0 0 {name=MB[1:1] w=10u l=80u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 260 0 0 {name=CB[1:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {leg B, the unit,} 920 80 0 0 0.25 0.25 {}
T {0.75 uA at 27 C} 920 100 0 0 0.25 0.25 {}
T {cascode} 920 240 0 0 0.25 0.25 {}
C {lab_wire.sym} 770 200 0 0 {name=l2 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MO[8:1] w=10u l=80u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=CO[8:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {leg O, 8 units,} 1570 80 0 0 0.25 0.25 {}
T {gain I_O/I_B = 8} 1570 100 0 0 0.25 0.25 {}
T {cascode, VPTAT up to} 1570 240 0 0 0.25 0.25 {}
T {1.95 V at 3.0 V} 1570 260 0 0 0.25 0.25 {}
C {lab_wire.sym} 1420 200 0 0 {name=l3 lab=o}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 100 0 0 {name=MI[1:1] w=10u l=80u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 260 0 0 {name=CI[1:1] w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {bias leg, one unit} 2020 80 0 0 0.25 0.25 {}
T {into the bias cell} 2020 100 0 0 0.25 0.25 {}
T {cascode} 2020 240 0 0 0.25 0.25 {}
C {lab_wire.sym} 1870 200 0 0 {name=l4 lab=i}
C {sg13g2_pr/rsil.sym} 1420 630 0 0 {name=R2 w=0.5u l=16.986e-3 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1420 830 0 0 {name=R2T w=0.5u l=28.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rsil part of R2,} 1570 605 0 0 0.25 0.25 {}
T {G = 13.7} 1570 625 0 0 0.25 0.25 {}
T {trim share 5.8 %, minimax over} 1590 805 0 0 0.25 0.25 {}
T {corners and -40, 27, 85, 105 C} 1590 825 0 0 0.25 0.25 {}
C {lab_wire.sym} 1420 770 0 0 {name=l5 lab=r2}
C {sg13g2_pr/rsil.sym} 770 700 0 0 {name=R1 w=0.5u l=10.64e-3 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {143 kohm at 27 C,} 920 675 0 0 0.25 0.25 {}
T {sets I_B = dVBE / R1} 920 695 0 0 0.25 0.25 {}
C {lab_wire.sym} 770 780 0 0 {name=l6 lab=q2}
C {lab_wire.sym} 320 560 0 0 {name=l7 lab=VA}
C {sg13g2_pr/rsil.sym} 2200 730 0 1 {name=RM w=0.5u l=12.9e-3 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {matches R1 + 1/gm(Q2) - 1/gm(Q1)} 2220 780 0 0 0.25 0.25 {}
T {at the amplifier input} 2220 800 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 830 0 0 {name=Q1[81:1] model=npn13G2 Nx="1 selft=0" spiceprefix=X}
T {K1 = 81 units,} 260 820 0 1 0.25 0.25 {}
T {one at each tile centre} 260 840 0 1 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 750 830 0 0 {name=Q2[648:1] model=npn13G2 Nx="1 selft=0" spiceprefix=X}
T {8 K1 units around Q1,} 710 820 0 1 0.25 0.25 {}
T {density ratio 64} 710 840 0 1 0.25 0.25 {}
T {self-heating off in every unit:} 380 690 0 0 0.25 0.25 {}
T {under 50 nW each, 0.003 K of error} 380 710 0 0 0.25 0.25 {}
T {array plan: 27 x 27 units,} 380 610 0 0 0.25 0.25 {}
T {9 x 9 tiles of 3 x 3 units,} 380 630 0 0 0.25 0.25 {}
T {Q1 at each tile centre,} 380 650 0 0 0.25 0.25 {}
T {common centroid} 380 670 0 0 0.25 0.25 {}
T {written by ptat_sch.py} 40 990 0 0 0.2 0.2 {}
N 320 100 320 70 {}
N 320 70 320 0 {}
N 320 260 450 260 {}
N 450 260 450 0 {}
N 280 100 240 100 {}
N 240 100 240 160 {}
N 280 260 240 260 {}
N 240 260 240 320 {}
N 320 130 320 200 {}
N 320 200 320 230 {}
N 770 100 770 70 {}
N 770 70 770 0 {}
N 770 260 900 260 {}
N 900 260 900 0 {}
N 730 100 690 100 {}
N 690 100 690 160 {}
N 730 260 690 260 {}
N 690 260 690 320 {}
N 770 130 770 200 {}
N 770 200 770 230 {}
N 1420 100 1420 70 {}
N 1420 70 1420 0 {}
N 1420 260 1550 260 {}
N 1550 260 1550 0 {}
N 1380 100 1340 100 {}
N 1340 100 1340 160 {}
N 1380 260 1340 260 {}
N 1340 260 1340 320 {}
N 1420 130 1420 200 {}
N 1420 200 1420 230 {}
N 1870 100 1870 70 {}
N 1870 70 1870 0 {}
N 1870 260 2000 260 {}
N 2000 260 2000 0 {}
N 1830 100 1790 100 {}
N 1790 100 1790 160 {}
N 1830 260 1790 260 {}
N 1790 260 1790 320 {}
N 1870 130 1870 200 {}
N 1870 200 1870 230 {}
N 40 0 320 0 {}
N 320 0 450 0 {}
N 450 0 770 0 {}
N 770 0 900 0 {}
N 900 0 1420 0 {}
N 1420 0 1550 0 {}
N 1550 0 1870 0 {}
N 1870 0 2000 0 {}
N 40 160 240 160 {}
N 240 160 690 160 {}
N 690 160 1340 160 {}
N 1340 160 1790 160 {}
N 40 320 240 320 {}
N 240 320 690 320 {}
N 690 320 1340 320 {}
N 1340 320 1790 320 {}
N 1870 290 1870 380 {}
N 1870 380 2500 380 {}
N 1420 290 1420 440 {}
N 1420 440 1420 600 {}
N 1420 440 2500 440 {}
N 1420 660 1420 770 {}
N 1420 770 1420 800 {}
N 1420 860 1420 930 {}
N 770 290 770 500 {}
N 770 500 770 670 {}
N 770 500 2500 500 {}
N 770 730 770 780 {}
N 320 290 320 560 {}
N 320 560 320 780 {}
N 320 560 2200 560 {}
N 2200 560 2200 700 {}
N 2200 760 2500 760 {}
N 320 780 320 800 {}
N 280 830 280 780 {}
N 280 780 320 780 {}
N 320 830 320 860 {}
N 320 860 320 930 {}
N 770 780 770 800 {}
N 730 830 730 780 {}
N 730 780 770 780 {}
N 770 830 770 860 {}
N 770 860 770 930 {}
N 40 930 320 930 {}
N 320 930 770 930 {}
N 770 930 1420 930 {}
