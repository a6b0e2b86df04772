* clkgen of minimum channel length, the cell in which this case stops: xschem's netlist of
* xschem/clkgen.sch as of commit b42194f (git show b42194f:xschem/clkgen.sch, netlisted with the
* kit's xschemrc as make netlists does); generated, not hand-written
.subckt clkgen VDD VSS CLKH ENH P1 P1B P2 P2B Q QB
*.PININFO VDD:B VSS:B CLKH:I ENH:I P1:O P1B:O P2:O P2B:O Q:O QB:O
XM1 clock_gated_bar CLKH VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM2 clock_gated_bar ENH VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM3 clock_gated_bar CLKH clock_stack VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM4 clock_stack ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM5 clock clock_gated_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM6 clock clock_gated_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM7 clock_bar clock VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM8 clock_bar clock VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM9 master_nor_stack clock VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM10 master_phase slave_late master_nor_stack VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM11 master_phase clock VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM12 master_phase slave_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM13 master_phase_bar master_phase VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM14 master_phase_bar master_phase VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM15 master_late master_phase_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM16 master_late master_phase_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM17 slave_nor_stack clock_bar VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM18 slave_phase master_late slave_nor_stack VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM19 slave_phase clock_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM20 slave_phase master_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM21 slave_phase_bar slave_phase VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM22 slave_phase_bar slave_phase VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM23 slave_late slave_phase_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM24 slave_late slave_phase_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM25 master_in master_phase data VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM26 master_in master_phase_bar data VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM27 master_out master_in VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM28 master_out ENH VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM29 master_out master_in master_nand_stack VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM30 master_nand_stack ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM31 master_keep_high master_out VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XM32 master_in master_phase master_keep_high VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XM33 master_in master_phase_bar master_keep_low VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XM34 master_keep_low master_out VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XM35 slave_in slave_phase master_out VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM36 slave_in slave_phase_bar master_out VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM37 slave_out slave_in VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM38 slave_out ENH VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XM39 slave_out slave_in slave_nand_stack VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM40 slave_nand_stack ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM41 slave_keep_high slave_out VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XM42 slave_in slave_phase slave_keep_high VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XM43 slave_in slave_phase_bar slave_keep_low VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XM44 slave_keep_low slave_out VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XM45 data slave_out VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM46 data slave_out VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM47 phase data VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM48 phase data VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM49 phase_bar phase VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM50 phase_bar phase VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM51 phase_buffered phase_bar VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM52 phase_buffered phase_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM53 drive_first phase VDD VDD sg13_hv_pmos w=1.2u l=1u ng=1 m=1
XM54 drive_first phase VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1 m=1
XR1 drive_first delay_first VSS rppd w=0.5u l=115u m=1 b=0
XC1 delay_first VSS cap_cmim w=8.2u l=8.2u m=1
XM55 drive_second delay_first VDD VDD sg13_hv_pmos w=1.2u l=1u ng=1 m=1
XM56 drive_second delay_first VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1 m=1
XR2 drive_second delay_second VSS rppd w=0.5u l=115u m=1 b=0
XC2 delay_second VSS cap_cmim w=8.2u l=8.2u m=1
XM57 late_bar delay_second VDD VDD sg13_hv_pmos w=1.2u l=1u ng=1 m=1
XM58 late_bar delay_second VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1 m=1
XM59 late late_bar VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XM60 late late_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM61 first_stack late_bar VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM62 first phase_bar first_stack VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM63 first phase_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM64 first late_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM65 second_stack late VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM66 second phase_buffered second_stack VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM67 second phase_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM68 second late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM69 P1B first VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM70 P1B first VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM71 P1 P1B VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM72 P1 P1B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM73 P2B second VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM74 P2B second VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM75 P2 P2B VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XM76 P2 P2B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMQ1 QB late VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XMQ2 QB late VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMQ3 Q QB VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
XMQ4 Q QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends
