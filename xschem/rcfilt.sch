v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=FASTH}
C {ipin.sym} 0 60 0 0 {name=p4 lab=FASTHB}
C {ipin.sym} 0 80 0 0 {name=p5 lab=IN}
C {opin.sym} 0 100 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=R1 w=1e-6 l=1665e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 300 230 0 0 {name=l2 lab=tap}
T {2.36 Mohm, shorted in fast mode} 430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=R2 w=1e-6 l=5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l3 lab=tap}
C {lab_pin.sym} 300 430 0 0 {name=l4 lab=OUT}
T {7 kohm, kept in fast mode} 430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C1 model=cap_cmim w=64e-6 l=64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 300 630 0 0 {name=l6 lab=VSS}
T {6.1 pF, fast corner with 250 kohm source} 430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 680 200 0 0 {name=l8 lab=FASTH}
C {lab_pin.sym} 720 230 0 1 {name=l9 lab=tap}
C {lab_pin.sym} 720 200 0 1 {name=l10 lab=VSS}
T {small for leakage} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l11 lab=IN}
C {lab_pin.sym} 680 400 0 0 {name=l12 lab=FASTHB}
C {lab_pin.sym} 720 430 0 1 {name=l13 lab=tap}
C {lab_pin.sym} 720 400 0 1 {name=l14 lab=VDD}
T {small for leakage} 830 390 0 0 0.2 0.2 {}
