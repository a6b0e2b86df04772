v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 40 0 0 {name=p3 lab=CLKH}
C {ipin.sym} -200 60 0 0 {name=p4 lab=ENH}
C {opin.sym} -200 80 0 0 {name=p5 lab=P1}
C {opin.sym} -200 100 0 0 {name=p6 lab=P1B}
C {opin.sym} -200 120 0 0 {name=p7 lab=P2}
C {opin.sym} -200 140 0 0 {name=p8 lab=P2B}
C {opin.sym} -200 160 0 0 {name=p9 lab=Q}
C {opin.sym} -200 180 0 0 {name=p10 lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=M1 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CLKH}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=clock_gated_bar}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {clock held low while enh is low; 10x L} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=M2 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=l6 lab=ENH}
C {lab_pin.sym} 460 130 0 1 {name=l7 lab=clock_gated_bar}
C {lab_pin.sym} 460 100 0 1 {name=l8 lab=VDD}
T {clock held low while enh is low; 10x L} 400 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 100 0 0 {name=M3 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l9 lab=clock_gated_bar}
C {lab_pin.sym} 760 100 0 0 {name=l10 lab=CLKH}
C {lab_pin.sym} 800 130 0 1 {name=l11 lab=clock_stack}
C {lab_pin.sym} 800 100 0 1 {name=l12 lab=VSS}
T {clock held low while enh is low; 10x L} 740 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 100 0 0 {name=M4 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l13 lab=clock_stack}
C {lab_pin.sym} 1100 100 0 0 {name=l14 lab=ENH}
C {lab_pin.sym} 1140 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1140 100 0 1 {name=l16 lab=VSS}
T {clock held low while enh is low; 10x L} 1080 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 100 0 0 {name=M5 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1440 100 0 0 {name=l18 lab=clock_gated_bar}
C {lab_pin.sym} 1480 130 0 1 {name=l19 lab=clock}
C {lab_pin.sym} 1480 100 0 1 {name=l20 lab=VDD}
T {clock buffer, sharpens slow edges; 10x L} 1420 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=M6 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l21 lab=clock}
C {lab_pin.sym} 1780 100 0 0 {name=l22 lab=clock_gated_bar}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l24 lab=VSS}
T {clock buffer, sharpens slow edges; 10x L} 1760 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=M7 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l26 lab=clock}
C {lab_pin.sym} 120 350 0 1 {name=l27 lab=clock_bar}
C {lab_pin.sym} 120 320 0 1 {name=l28 lab=VDD}
T {clock buffer, sharpens slow edges; 10x L} 60 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 320 0 0 {name=M8 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l29 lab=clock_bar}
C {lab_pin.sym} 420 320 0 0 {name=l30 lab=clock}
C {lab_pin.sym} 460 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 460 320 0 1 {name=l32 lab=VSS}
T {clock buffer, sharpens slow edges; 10x L} 400 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 320 0 0 {name=M9 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 760 320 0 0 {name=l34 lab=clock}
C {lab_pin.sym} 800 350 0 1 {name=l35 lab=master_nor_stack}
C {lab_pin.sym} 800 320 0 1 {name=l36 lab=VDD}
T {non-overlap nor, stacked pull-up twice as wide; 10x L} 740 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 320 0 0 {name=M10 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l37 lab=master_nor_stack}
C {lab_pin.sym} 1100 320 0 0 {name=l38 lab=slave_late}
C {lab_pin.sym} 1140 350 0 1 {name=l39 lab=master_phase}
C {lab_pin.sym} 1140 320 0 1 {name=l40 lab=VDD}
T {non-overlap nor, stacked pull-up twice as wide; 10x L} 1080 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 320 0 0 {name=M11 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l41 lab=master_phase}
C {lab_pin.sym} 1440 320 0 0 {name=l42 lab=clock}
C {lab_pin.sym} 1480 350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1480 320 0 1 {name=l44 lab=VSS}
T {non-overlap nor; 10x L} 1420 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=M12 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l45 lab=master_phase}
C {lab_pin.sym} 1780 320 0 0 {name=l46 lab=slave_late}
C {lab_pin.sym} 1820 350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=l48 lab=VSS}
T {non-overlap nor; 10x L} 1760 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 540 0 0 {name=M13 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 540 0 0 {name=l50 lab=master_phase}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=master_phase_bar}
C {lab_pin.sym} 120 540 0 1 {name=l52 lab=VDD}
T {gap of two inverter delays; 10x L} 60 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 540 0 0 {name=M14 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 510 0 1 {name=l53 lab=master_phase_bar}
C {lab_pin.sym} 420 540 0 0 {name=l54 lab=master_phase}
C {lab_pin.sym} 460 570 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 460 540 0 1 {name=l56 lab=VSS}
T {gap of two inverter delays; 10x L} 400 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 540 0 0 {name=M15 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 760 540 0 0 {name=l58 lab=master_phase_bar}
C {lab_pin.sym} 800 570 0 1 {name=l59 lab=master_late}
C {lab_pin.sym} 800 540 0 1 {name=l60 lab=VDD}
T {gap of two inverter delays; 10x L} 740 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 540 0 0 {name=M16 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 510 0 1 {name=l61 lab=master_late}
C {lab_pin.sym} 1100 540 0 0 {name=l62 lab=master_phase_bar}
C {lab_pin.sym} 1140 570 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1140 540 0 1 {name=l64 lab=VSS}
T {gap of two inverter delays; 10x L} 1080 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 540 0 0 {name=M17 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1440 540 0 0 {name=l66 lab=clock_bar}
C {lab_pin.sym} 1480 570 0 1 {name=l67 lab=slave_nor_stack}
C {lab_pin.sym} 1480 540 0 1 {name=l68 lab=VDD}
T {same as the master nor; 10x L} 1420 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 540 0 0 {name=M18 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l69 lab=slave_nor_stack}
C {lab_pin.sym} 1780 540 0 0 {name=l70 lab=master_late}
C {lab_pin.sym} 1820 570 0 1 {name=l71 lab=slave_phase}
C {lab_pin.sym} 1820 540 0 1 {name=l72 lab=VDD}
T {same as the master nor; 10x L} 1760 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 760 0 0 {name=M19 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l73 lab=slave_phase}
C {lab_pin.sym} 80 760 0 0 {name=l74 lab=clock_bar}
C {lab_pin.sym} 120 790 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 120 760 0 1 {name=l76 lab=VSS}
T {same as the master nor; 10x L} 60 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 760 0 0 {name=M20 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 730 0 1 {name=l77 lab=slave_phase}
C {lab_pin.sym} 420 760 0 0 {name=l78 lab=master_late}
C {lab_pin.sym} 460 790 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 460 760 0 1 {name=l80 lab=VSS}
T {same as the master nor; 10x L} 400 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 760 0 0 {name=M21 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 730 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 760 760 0 0 {name=l82 lab=slave_phase}
C {lab_pin.sym} 800 790 0 1 {name=l83 lab=slave_phase_bar}
C {lab_pin.sym} 800 760 0 1 {name=l84 lab=VDD}
T {gap of two inverter delays; 10x L} 740 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 760 0 0 {name=M22 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 730 0 1 {name=l85 lab=slave_phase_bar}
C {lab_pin.sym} 1100 760 0 0 {name=l86 lab=slave_phase}
C {lab_pin.sym} 1140 790 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1140 760 0 1 {name=l88 lab=VSS}
T {gap of two inverter delays; 10x L} 1080 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 760 0 0 {name=M23 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 730 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1440 760 0 0 {name=l90 lab=slave_phase_bar}
C {lab_pin.sym} 1480 790 0 1 {name=l91 lab=slave_late}
C {lab_pin.sym} 1480 760 0 1 {name=l92 lab=VDD}
T {gap of two inverter delays; 10x L} 1420 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 760 0 0 {name=M24 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l93 lab=slave_late}
C {lab_pin.sym} 1780 760 0 0 {name=l94 lab=slave_phase_bar}
C {lab_pin.sym} 1820 790 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 760 0 1 {name=l96 lab=VSS}
T {gap of two inverter delays; 10x L} 1760 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 980 0 0 {name=M25 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l97 lab=master_in}
C {lab_pin.sym} 80 980 0 0 {name=l98 lab=master_phase}
C {lab_pin.sym} 120 1010 0 1 {name=l99 lab=data}
C {lab_pin.sym} 120 980 0 1 {name=l100 lab=VSS}
T {master input gate, outdrives the keeper; 10x L} 60 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 980 0 0 {name=M26 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 950 0 1 {name=l101 lab=data}
C {lab_pin.sym} 420 980 0 0 {name=l102 lab=master_phase_bar}
C {lab_pin.sym} 460 1010 0 1 {name=l103 lab=master_in}
C {lab_pin.sym} 460 980 0 1 {name=l104 lab=VDD}
T {master input gate, outdrives the keeper; 10x L} 400 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 980 0 0 {name=M27 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 950 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 760 980 0 0 {name=l106 lab=master_in}
C {lab_pin.sym} 800 1010 0 1 {name=l107 lab=master_out}
C {lab_pin.sym} 800 980 0 1 {name=l108 lab=VDD}
T {master sets while enh is low; 10x L} 740 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 980 0 0 {name=M28 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 950 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1100 980 0 0 {name=l110 lab=ENH}
C {lab_pin.sym} 1140 1010 0 1 {name=l111 lab=master_out}
C {lab_pin.sym} 1140 980 0 1 {name=l112 lab=VDD}
T {master sets while enh is low; 10x L} 1080 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 980 0 0 {name=M29 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 950 0 1 {name=l113 lab=master_out}
C {lab_pin.sym} 1440 980 0 0 {name=l114 lab=master_in}
C {lab_pin.sym} 1480 1010 0 1 {name=l115 lab=master_nand_stack}
C {lab_pin.sym} 1480 980 0 1 {name=l116 lab=VSS}
T {master sets while enh is low; 10x L} 1420 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 980 0 0 {name=M30 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 950 0 1 {name=l117 lab=master_nand_stack}
C {lab_pin.sym} 1780 980 0 0 {name=l118 lab=ENH}
C {lab_pin.sym} 1820 1010 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 980 0 1 {name=l120 lab=VSS}
T {master sets while enh is low; 10x L} 1760 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=M31 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 80 1200 0 0 {name=l122 lab=master_out}
C {lab_pin.sym} 120 1230 0 1 {name=l123 lab=master_keep_high}
C {lab_pin.sym} 120 1200 0 1 {name=l124 lab=VDD}
T {weak keeper, yields to the input gate; 10x L} 60 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1200 0 0 {name=M32 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l125 lab=master_keep_high}
C {lab_pin.sym} 420 1200 0 0 {name=l126 lab=master_phase}
C {lab_pin.sym} 460 1230 0 1 {name=l127 lab=master_in}
C {lab_pin.sym} 460 1200 0 1 {name=l128 lab=VDD}
T {weak keeper, yields to the input gate; 10x L} 400 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=M33 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l129 lab=master_in}
C {lab_pin.sym} 760 1200 0 0 {name=l130 lab=master_phase_bar}
C {lab_pin.sym} 800 1230 0 1 {name=l131 lab=master_keep_low}
C {lab_pin.sym} 800 1200 0 1 {name=l132 lab=VSS}
T {weak keeper, yields to the input gate; 10x L} 740 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1200 0 0 {name=M34 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l133 lab=master_keep_low}
C {lab_pin.sym} 1100 1200 0 0 {name=l134 lab=master_out}
C {lab_pin.sym} 1140 1230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1140 1200 0 1 {name=l136 lab=VSS}
T {weak keeper, yields to the input gate; 10x L} 1080 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1200 0 0 {name=M35 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l137 lab=slave_in}
C {lab_pin.sym} 1440 1200 0 0 {name=l138 lab=slave_phase}
C {lab_pin.sym} 1480 1230 0 1 {name=l139 lab=master_out}
C {lab_pin.sym} 1480 1200 0 1 {name=l140 lab=VSS}
T {slave input gate, outdrives the keeper; 10x L} 1420 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=M36 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l141 lab=master_out}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 lab=slave_phase_bar}
C {lab_pin.sym} 1820 1230 0 1 {name=l143 lab=slave_in}
C {lab_pin.sym} 1820 1200 0 1 {name=l144 lab=VDD}
T {slave input gate, outdrives the keeper; 10x L} 1760 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1420 0 0 {name=M37 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 80 1420 0 0 {name=l146 lab=slave_in}
C {lab_pin.sym} 120 1450 0 1 {name=l147 lab=slave_out}
C {lab_pin.sym} 120 1420 0 1 {name=l148 lab=VDD}
T {slave sets while enh is low; 10x L} 60 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1420 0 0 {name=M38 l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1390 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 420 1420 0 0 {name=l150 lab=ENH}
C {lab_pin.sym} 460 1450 0 1 {name=l151 lab=slave_out}
C {lab_pin.sym} 460 1420 0 1 {name=l152 lab=VDD}
T {slave sets while enh is low; 10x L} 400 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1420 0 0 {name=M39 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1390 0 1 {name=l153 lab=slave_out}
C {lab_pin.sym} 760 1420 0 0 {name=l154 lab=slave_in}
C {lab_pin.sym} 800 1450 0 1 {name=l155 lab=slave_nand_stack}
C {lab_pin.sym} 800 1420 0 1 {name=l156 lab=VSS}
T {slave sets while enh is low; 10x L} 740 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1420 0 0 {name=M40 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1390 0 1 {name=l157 lab=slave_nand_stack}
C {lab_pin.sym} 1100 1420 0 0 {name=l158 lab=ENH}
C {lab_pin.sym} 1140 1450 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1140 1420 0 1 {name=l160 lab=VSS}
T {slave sets while enh is low; 10x L} 1080 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1420 0 0 {name=M41 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1440 1420 0 0 {name=l162 lab=slave_out}
C {lab_pin.sym} 1480 1450 0 1 {name=l163 lab=slave_keep_high}
C {lab_pin.sym} 1480 1420 0 1 {name=l164 lab=VDD}
T {weak keeper, yields to the input gate; 10x L} 1420 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1420 0 0 {name=M42 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1390 0 1 {name=l165 lab=slave_keep_high}
C {lab_pin.sym} 1780 1420 0 0 {name=l166 lab=slave_phase}
C {lab_pin.sym} 1820 1450 0 1 {name=l167 lab=slave_in}
C {lab_pin.sym} 1820 1420 0 1 {name=l168 lab=VDD}
T {weak keeper, yields to the input gate; 10x L} 1760 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1640 0 0 {name=M43 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l169 lab=slave_in}
C {lab_pin.sym} 80 1640 0 0 {name=l170 lab=slave_phase_bar}
C {lab_pin.sym} 120 1670 0 1 {name=l171 lab=slave_keep_low}
C {lab_pin.sym} 120 1640 0 1 {name=l172 lab=VSS}
T {weak keeper, yields to the input gate; 10x L} 60 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1640 0 0 {name=M44 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1610 0 1 {name=l173 lab=slave_keep_low}
C {lab_pin.sym} 420 1640 0 0 {name=l174 lab=slave_out}
C {lab_pin.sym} 460 1670 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 460 1640 0 1 {name=l176 lab=VSS}
T {weak keeper, yields to the input gate; 10x L} 400 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1640 0 0 {name=M45 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1610 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 760 1640 0 0 {name=l178 lab=slave_out}
C {lab_pin.sym} 800 1670 0 1 {name=l179 lab=data}
C {lab_pin.sym} 800 1640 0 1 {name=l180 lab=VDD}
T {toggle output, drives the master and the phase buffer; 10x L} 740 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1640 0 0 {name=M46 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1610 0 1 {name=l181 lab=data}
C {lab_pin.sym} 1100 1640 0 0 {name=l182 lab=slave_out}
C {lab_pin.sym} 1140 1670 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1140 1640 0 1 {name=l184 lab=VSS}
T {toggle output, drives the master and the phase buffer; 10x L} 1080 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1860 0 0 {name=M47 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1830 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 760 1860 0 0 {name=l186 lab=data}
C {lab_pin.sym} 800 1890 0 1 {name=l187 lab=phase}
C {lab_pin.sym} 800 1860 0 1 {name=l188 lab=VDD}
T {phase buffer} 740 1915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1860 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1830 0 1 {name=l189 lab=phase}
C {lab_pin.sym} 1100 1860 0 0 {name=l190 lab=data}
C {lab_pin.sym} 1140 1890 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1140 1860 0 1 {name=l192 lab=VSS}
T {phase buffer} 1080 1915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1860 0 0 {name=M49 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1440 1860 0 0 {name=l194 lab=phase}
C {lab_pin.sym} 1480 1890 0 1 {name=l195 lab=phase_bar}
C {lab_pin.sym} 1480 1860 0 1 {name=l196 lab=VDD}
T {same as the other three} 1420 1915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1860 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l197 lab=phase_bar}
C {lab_pin.sym} 1780 1860 0 0 {name=l198 lab=phase}
C {lab_pin.sym} 1820 1890 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1820 1860 0 1 {name=l200 lab=VSS}
T {same as the other three} 1760 1915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2080 0 0 {name=M51 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2050 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 80 2080 0 0 {name=l202 lab=phase_bar}
C {lab_pin.sym} 120 2110 0 1 {name=l203 lab=phase_buffered}
C {lab_pin.sym} 120 2080 0 1 {name=l204 lab=VDD}
T {same as the other three} 60 2135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2080 0 0 {name=M52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2050 0 1 {name=l205 lab=phase_buffered}
C {lab_pin.sym} 420 2080 0 0 {name=l206 lab=phase_bar}
C {lab_pin.sym} 460 2110 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 460 2080 0 1 {name=l208 lab=VSS}
T {same as the other three} 400 2135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2080 0 0 {name=M53 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 760 2080 0 0 {name=l210 lab=phase}
C {lab_pin.sym} 800 2110 0 1 {name=l211 lab=drive_first}
C {lab_pin.sym} 800 2080 0 1 {name=l212 lab=VDD}
T {small and long, slow input ramp} 740 2135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2080 0 0 {name=M54 l=1u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2050 0 1 {name=l213 lab=drive_first}
C {lab_pin.sym} 1100 2080 0 0 {name=l214 lab=phase}
C {lab_pin.sym} 1140 2110 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1140 2080 0 1 {name=l216 lab=VSS}
T {small and long, slow input ramp} 1080 2135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 2080 0 0 {name=R1 w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 2050 0 1 {name=l217 lab=drive_first}
C {lab_pin.sym} 1460 2110 0 1 {name=l218 lab=delay_first}
T {rppd for its small spread and tc; 60 um sets the dead time with the long gates} 1420 2135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2080 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2050 0 1 {name=l219 lab=delay_first}
C {lab_pin.sym} 1800 2110 0 1 {name=l220 lab=VSS}
T {about 0.1 pf, rc near 10 ns} 1760 2135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2300 0 0 {name=M55 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 80 2300 0 0 {name=l222 lab=delay_first}
C {lab_pin.sym} 120 2330 0 1 {name=l223 lab=drive_second}
C {lab_pin.sym} 120 2300 0 1 {name=l224 lab=VDD}
T {equals the first stage} 60 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2300 0 0 {name=M56 l=1u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2270 0 1 {name=l225 lab=drive_second}
C {lab_pin.sym} 420 2300 0 0 {name=l226 lab=delay_first}
C {lab_pin.sym} 460 2330 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 460 2300 0 1 {name=l228 lab=VSS}
T {equals the first stage} 400 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2300 0 0 {name=R2 w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2270 0 1 {name=l229 lab=drive_second}
C {lab_pin.sym} 780 2330 0 1 {name=l230 lab=delay_second}
T {equals r1} 740 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2300 0 0 {name=C2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 2270 0 1 {name=l231 lab=delay_second}
C {lab_pin.sym} 1120 2330 0 1 {name=l232 lab=VSS}
T {equals c1} 1080 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2300 0 0 {name=M57 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2270 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1440 2300 0 0 {name=l234 lab=delay_second}
C {lab_pin.sym} 1480 2330 0 1 {name=l235 lab=late_bar}
C {lab_pin.sym} 1480 2300 0 1 {name=l236 lab=VDD}
T {same threshold as the delay stages} 1420 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2300 0 0 {name=M58 l=1u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l237 lab=late_bar}
C {lab_pin.sym} 1780 2300 0 0 {name=l238 lab=delay_second}
C {lab_pin.sym} 1820 2330 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1820 2300 0 1 {name=l240 lab=VSS}
T {same threshold as the delay stages} 1760 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2520 0 0 {name=M59 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2490 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 80 2520 0 0 {name=l242 lab=late_bar}
C {lab_pin.sym} 120 2550 0 1 {name=l243 lab=late}
C {lab_pin.sym} 120 2520 0 1 {name=l244 lab=VDD}
T {same as the other three} 60 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2520 0 0 {name=M60 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2490 0 1 {name=l245 lab=late}
C {lab_pin.sym} 420 2520 0 0 {name=l246 lab=late_bar}
C {lab_pin.sym} 460 2550 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 460 2520 0 1 {name=l248 lab=VSS}
T {same as the other three} 400 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2520 0 0 {name=M61 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2490 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 760 2520 0 0 {name=l250 lab=late_bar}
C {lab_pin.sym} 800 2550 0 1 {name=l251 lab=first_stack}
C {lab_pin.sym} 800 2520 0 1 {name=l252 lab=VDD}
T {p1 gate, same as p2; 10x L} 740 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 2520 0 0 {name=M62 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2490 0 1 {name=l253 lab=first_stack}
C {lab_pin.sym} 1100 2520 0 0 {name=l254 lab=phase_bar}
C {lab_pin.sym} 1140 2550 0 1 {name=l255 lab=first}
C {lab_pin.sym} 1140 2520 0 1 {name=l256 lab=VDD}
T {p1 gate, same as p2; 10x L} 1080 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2520 0 0 {name=M63 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2490 0 1 {name=l257 lab=first}
C {lab_pin.sym} 1440 2520 0 0 {name=l258 lab=phase_bar}
C {lab_pin.sym} 1480 2550 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1480 2520 0 1 {name=l260 lab=VSS}
T {p1 gate, same as p2; 10x L} 1420 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2520 0 0 {name=M64 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2490 0 1 {name=l261 lab=first}
C {lab_pin.sym} 1780 2520 0 0 {name=l262 lab=late_bar}
C {lab_pin.sym} 1820 2550 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1820 2520 0 1 {name=l264 lab=VSS}
T {p1 gate, same as p2; 10x L} 1760 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2740 0 0 {name=M65 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 80 2740 0 0 {name=l266 lab=late}
C {lab_pin.sym} 120 2770 0 1 {name=l267 lab=second_stack}
C {lab_pin.sym} 120 2740 0 1 {name=l268 lab=VDD}
T {p2 gate, same as p1; 10x L} 60 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2740 0 0 {name=M66 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2710 0 1 {name=l269 lab=second_stack}
C {lab_pin.sym} 420 2740 0 0 {name=l270 lab=phase_buffered}
C {lab_pin.sym} 460 2770 0 1 {name=l271 lab=second}
C {lab_pin.sym} 460 2740 0 1 {name=l272 lab=VDD}
T {p2 gate, same as p1; 10x L} 400 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2740 0 0 {name=M67 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2710 0 1 {name=l273 lab=second}
C {lab_pin.sym} 760 2740 0 0 {name=l274 lab=phase_buffered}
C {lab_pin.sym} 800 2770 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 800 2740 0 1 {name=l276 lab=VSS}
T {p2 gate, same as p1; 10x L} 740 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2740 0 0 {name=M68 l=4.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2710 0 1 {name=l277 lab=second}
C {lab_pin.sym} 1100 2740 0 0 {name=l278 lab=late}
C {lab_pin.sym} 1140 2770 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1140 2740 0 1 {name=l280 lab=VSS}
T {p2 gate, same as p1; 10x L} 1080 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2740 0 0 {name=M69 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2710 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1440 2740 0 0 {name=l282 lab=first}
C {lab_pin.sym} 1480 2770 0 1 {name=l283 lab=P1B}
C {lab_pin.sym} 1480 2740 0 1 {name=l284 lab=VDD}
T {drives 0.2 pf} 1420 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2740 0 0 {name=M70 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2710 0 1 {name=l285 lab=P1B}
C {lab_pin.sym} 1780 2740 0 0 {name=l286 lab=first}
C {lab_pin.sym} 1820 2770 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1820 2740 0 1 {name=l288 lab=VSS}
T {drives 0.2 pf} 1760 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2960 0 0 {name=M71 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2930 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 80 2960 0 0 {name=l290 lab=P1B}
C {lab_pin.sym} 120 2990 0 1 {name=l291 lab=P1}
C {lab_pin.sym} 120 2960 0 1 {name=l292 lab=VDD}
T {drives 0.2 pf} 60 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2960 0 0 {name=M72 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2930 0 1 {name=l293 lab=P1}
C {lab_pin.sym} 420 2960 0 0 {name=l294 lab=P1B}
C {lab_pin.sym} 460 2990 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 460 2960 0 1 {name=l296 lab=VSS}
T {drives 0.2 pf} 400 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2960 0 0 {name=M73 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2930 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 760 2960 0 0 {name=l298 lab=second}
C {lab_pin.sym} 800 2990 0 1 {name=l299 lab=P2B}
C {lab_pin.sym} 800 2960 0 1 {name=l300 lab=VDD}
T {drives 0.2 pf} 740 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2960 0 0 {name=M74 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2930 0 1 {name=l301 lab=P2B}
C {lab_pin.sym} 1100 2960 0 0 {name=l302 lab=second}
C {lab_pin.sym} 1140 2990 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1140 2960 0 1 {name=l304 lab=VSS}
T {drives 0.2 pf} 1080 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2960 0 0 {name=M75 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2930 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1440 2960 0 0 {name=l306 lab=P2B}
C {lab_pin.sym} 1480 2990 0 1 {name=l307 lab=P2}
C {lab_pin.sym} 1480 2960 0 1 {name=l308 lab=VDD}
T {drives 0.2 pf} 1420 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2960 0 0 {name=M76 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2930 0 1 {name=l309 lab=P2}
C {lab_pin.sym} 1780 2960 0 0 {name=l310 lab=P2B}
C {lab_pin.sym} 1820 2990 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1820 2960 0 1 {name=l312 lab=VSS}
T {drives 0.2 pf} 1760 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2780 0 0 {name=MQ1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2750 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 2180 2780 0 0 {name=l314 lab=late}
C {lab_pin.sym} 2220 2810 0 1 {name=l315 lab=QB}
C {lab_pin.sym} 2220 2780 0 1 {name=l316 lab=VDD}
T {output chopper phase, switches as the new input phase starts} 2260 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2980 0 0 {name=MQ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2950 0 1 {name=l317 lab=QB}
C {lab_pin.sym} 2180 2980 0 0 {name=l318 lab=late}
C {lab_pin.sym} 2220 3010 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2220 2980 0 1 {name=l320 lab=VSS}
T {drives 0.2 pf} 2260 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2780 0 0 {name=MQ3 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2750 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2580 2780 0 0 {name=l322 lab=QB}
C {lab_pin.sym} 2620 2810 0 1 {name=l323 lab=Q}
C {lab_pin.sym} 2620 2780 0 1 {name=l324 lab=VDD}
T {drives 0.2 pf} 2660 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2980 0 0 {name=MQ4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2950 0 1 {name=l325 lab=Q}
C {lab_pin.sym} 2580 2980 0 0 {name=l326 lab=QB}
C {lab_pin.sym} 2620 3010 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2620 2980 0 1 {name=l328 lab=VSS}
T {drives 0.2 pf} 2660 2970 0 0 0.2 0.2 {}
