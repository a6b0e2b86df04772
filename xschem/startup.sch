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
C {ipin.sym} 0 80 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} 0 100 0 0 {name=p6 lab=PG}
C {iopin.sym} 0 120 0 0 {name=p7 lab=PCAS}
C {opin.sym} 0 140 0 0 {name=p8 lab=RUN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPU w=0.3u l=100u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 130 0 1 {name=l1 lab=pu}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {always-on load, about 0.25 uA} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MPUEN w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 130 0 1 {name=l5 lab=KICK}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=ENHB}
C {lab_pin.sym} 720 70 0 1 {name=l7 lab=pu}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=VDD}
T {cuts the load in power-down} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MSENSE w=16u l=8u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=KICK}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=VSS}
T {mirrors the bias leg (bias MN0, 2u/8u) eight times against the 0.25 uA load:} 1140 140 0 0 0.15 0.15 {}
T {the kick ends once the leg passes about 4 % of its 0.75 uA, and no dip of} 1140 160 0 0 0.15 0.15 {}
T {the settling loop brings it back (design note "Start-up kick firing again in low power at ss_cold")} 1140 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MOFF w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 70 0 1 {name=l13 lab=KICK}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=ENHB}
C {lab_pin.sym} 1520 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l16 lab=VSS}
T {no kick in power-down} 1540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MPD1 w=0.5u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1920 70 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 1880 100 0 0 {name=l18 lab=KICK}
C {lab_pin.sym} 1920 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1920 100 0 1 {name=l20 lab=VSS}
T {pulls PG down from the zero state} 1940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MPD2 w=0.5u l=4u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2320 70 0 1 {name=l21 lab=PCAS}
C {lab_pin.sym} 2280 100 0 0 {name=l22 lab=KICK}
C {lab_pin.sym} 2320 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=VSS}
T {opens the cascodes from the zero state} 2340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MR1 w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=run1}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=KICK}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VDD}
T {run = nor(kick, enhb)} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MR2 w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 330 0 1 {name=l29 lab=RUN}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=ENHB}
C {lab_pin.sym} 720 270 0 1 {name=l31 lab=run1}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=VDD}
T {series pmos of the nor} 740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MR3 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1120 270 0 1 {name=l33 lab=RUN}
C {lab_pin.sym} 1080 300 0 0 {name=l34 lab=KICK}
C {lab_pin.sym} 1120 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l36 lab=VSS}
T {nor pull-down} 1140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MR4 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=RUN}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=ENHB}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {nor pull-down} 1540 340 0 0 0.15 0.15 {}
