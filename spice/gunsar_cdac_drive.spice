* GUNSAR capacitor DAC switch drivers
.subckt gunsar_cdac_drive SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ sample_gate sample_dummy p_track_gate_n p_track_gate_p n_track_gate_n n_track_gate_p connect_gate connect_b
+ p8_ref_gate_n p8_ref_gate_p p8_vss_gate_n p8_vss_gate_p
+ p7_ref_gate_n p7_ref_gate_p p7_vss_gate_n p7_vss_gate_p
+ p6_ref_gate_n p6_ref_gate_p p6_vss_gate_n p6_vss_gate_p
+ p5_ref_gate_n p5_ref_gate_p p5_vss_gate_n p5_vss_gate_p
+ p4_ref_gate_n p4_ref_gate_p p4_vss_gate_n p4_vss_gate_p
+ p3_ref_gate_n p3_ref_gate_p p3_vss_gate_n p3_vss_gate_p
+ p2_ref_gate_n p2_ref_gate_p p2_vss_gate_n p2_vss_gate_p
+ p1_ref_gate_n p1_ref_gate_p p1_vss_gate_n p1_vss_gate_p
+ p0_ref_gate_n p0_ref_gate_p p0_vss_gate_n p0_vss_gate_p
+ n8_ref_gate_n n8_ref_gate_p n8_vss_gate_n n8_vss_gate_p
+ n7_ref_gate_n n7_ref_gate_p n7_vss_gate_n n7_vss_gate_p
+ n6_ref_gate_n n6_ref_gate_p n6_vss_gate_n n6_vss_gate_p
+ n5_ref_gate_n n5_ref_gate_p n5_vss_gate_n n5_vss_gate_p
+ n4_ref_gate_n n4_ref_gate_p n4_vss_gate_n n4_vss_gate_p
+ n3_ref_gate_n n3_ref_gate_p n3_vss_gate_n n3_vss_gate_p
+ n2_ref_gate_n n2_ref_gate_p n2_vss_gate_n n2_vss_gate_p
+ n1_ref_gate_n n1_ref_gate_p n1_vss_gate_n n1_vss_gate_p
+ n0_ref_gate_n n0_ref_gate_p n0_vss_gate_n n0_vss_gate_p
+ AVDD VSS

* Buffer the sample phase
Xsample_inv1_n sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsample_inv1_p sample_b SAMPLE AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsample_inv2_n sample_gate sample_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsample_inv2_p sample_gate sample_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive the dummies from the main gate, not from sample_b, so that they turn
* on only after the main switches have released their channel charge.
Xdummy_inv_n sample_dummy sample_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdummy_inv_p sample_dummy sample_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer the track phase
Xtrack_inv_n track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtrack_inv_p track_b TRACK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the input switches of side P
* The last two stages each load about 2 pF of input-switch gates, and their
* edges take about 0.2 ns at the slow corner.
Xp_track_inv1_n p_track_buffer track_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_track_inv1_p p_track_buffer track_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_track_inv2_n p_track_gate_p p_track_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp_track_inv2_p p_track_gate_p p_track_buffer AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xp_track_inv3_n p_track_gate_n p_track_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp_track_inv3_p p_track_gate_n p_track_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Drive the input switches of side N
Xn_track_inv1_n n_track_buffer track_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_track_inv1_p n_track_buffer track_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_track_inv2_n n_track_gate_p n_track_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xn_track_inv2_p n_track_gate_p n_track_buffer AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xn_track_inv3_n n_track_gate_n n_track_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xn_track_inv3_p n_track_gate_n n_track_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Buffer the connect phase for 18 bit slices
* CONNECT passes only once both NMOS input-switch gates are low, so the engine can raise it
* as TRACK falls and the bottom plates reach VSS or VREF within a gate delay of leaving the
* inputs. Floating for half a clock, they dipped to -0.49 V at fast on the input switches'
* charge, where the switch junctions conduct.
Xconnect_inv1_n connect_buffer CONNECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xconnect_inv1_p connect_buffer CONNECT AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconnect_nor_n1 connect_ok connect_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconnect_nor_n2 connect_ok p_track_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconnect_nor_n3 connect_ok n_track_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconnect_nor_p1 connect_nor_1 connect_buffer AVDD AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xconnect_nor_p2 connect_nor_2 p_track_gate_n connect_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xconnect_nor_p3 connect_ok n_track_gate_n connect_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xconnect_inv2_n connect_b connect_ok VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xconnect_inv2_p connect_b connect_ok AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xconnect_inv3_n connect_gate connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xconnect_inv3_p connect_gate connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The break-before-make gates of every bit slice are typed out by the script
* named in the markers.
* begin lines typed by spice/gunsar_cdac_array.tcl
* bit 8, side P
Xp8_nand_n1 p8_ref_gate_p connect_gate p8_nand_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_nand_n2 p8_nand_1 UPP8 p8_nand_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_nand_n3 p8_nand_2 p8_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_nand_p1 p8_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_nand_p2 p8_ref_gate_p UPP8 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_nand_p3 p8_ref_gate_p p8_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_ref_inv_n p8_ref_gate_n p8_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_ref_inv_p p8_ref_gate_n p8_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_nor_n1 p8_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_nor_n2 p8_vss_gate_n UPP8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_nor_n3 p8_vss_gate_n p8_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_nor_p1 p8_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_nor_p2 p8_nor_2 UPP8 p8_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_nor_p3 p8_vss_gate_n p8_ref_gate_n p8_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp8_vss_inv_n p8_vss_gate_p p8_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp8_vss_inv_p p8_vss_gate_p p8_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 7, side P
Xp7_nand_n1 p7_ref_gate_p connect_gate p7_nand_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp7_nand_n2 p7_nand_1 UPP7 p7_nand_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp7_nand_n3 p7_nand_2 p7_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp7_nand_p1 p7_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_nand_p2 p7_ref_gate_p UPP7 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_nand_p3 p7_ref_gate_p p7_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_ref_inv_n p7_ref_gate_n p7_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_ref_inv_p p7_ref_gate_n p7_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp7_nor_n1 p7_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_nor_n2 p7_vss_gate_n UPP7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_nor_n3 p7_vss_gate_n p7_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_nor_p1 p7_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp7_nor_p2 p7_nor_2 UPP7 p7_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp7_nor_p3 p7_vss_gate_n p7_ref_gate_n p7_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp7_vss_inv_n p7_vss_gate_p p7_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7_vss_inv_p p7_vss_gate_p p7_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 6, side P
Xp6_nand_n1 p6_ref_gate_p connect_gate p6_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nand_n2 p6_nand_1 UPP6 p6_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nand_n3 p6_nand_2 p6_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nand_p1 p6_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nand_p2 p6_ref_gate_p UPP6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nand_p3 p6_ref_gate_p p6_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_ref_inv_n p6_ref_gate_n p6_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_ref_inv_p p6_ref_gate_n p6_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nor_n1 p6_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nor_n2 p6_vss_gate_n UPP6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nor_n3 p6_vss_gate_n p6_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_nor_p1 p6_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp6_nor_p2 p6_nor_2 UPP6 p6_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp6_nor_p3 p6_vss_gate_n p6_ref_gate_n p6_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp6_vss_inv_n p6_vss_gate_p p6_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6_vss_inv_p p6_vss_gate_p p6_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 5, side P
Xp5_nand_n1 p5_ref_gate_p connect_gate p5_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nand_n2 p5_nand_1 UPP5 p5_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nand_n3 p5_nand_2 p5_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nand_p1 p5_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nand_p2 p5_ref_gate_p UPP5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nand_p3 p5_ref_gate_p p5_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_ref_inv_n p5_ref_gate_n p5_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_ref_inv_p p5_ref_gate_n p5_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nor_n1 p5_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nor_n2 p5_vss_gate_n UPP5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nor_n3 p5_vss_gate_n p5_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_nor_p1 p5_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp5_nor_p2 p5_nor_2 UPP5 p5_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp5_nor_p3 p5_vss_gate_n p5_ref_gate_n p5_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp5_vss_inv_n p5_vss_gate_p p5_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5_vss_inv_p p5_vss_gate_p p5_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 4, side P
Xp4_nand_n1 p4_ref_gate_p connect_gate p4_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nand_n2 p4_nand_1 UPP4 p4_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nand_n3 p4_nand_2 p4_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nand_p1 p4_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nand_p2 p4_ref_gate_p UPP4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nand_p3 p4_ref_gate_p p4_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_ref_inv_n p4_ref_gate_n p4_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_ref_inv_p p4_ref_gate_n p4_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nor_n1 p4_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nor_n2 p4_vss_gate_n UPP4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nor_n3 p4_vss_gate_n p4_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_nor_p1 p4_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp4_nor_p2 p4_nor_2 UPP4 p4_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp4_nor_p3 p4_vss_gate_n p4_ref_gate_n p4_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp4_vss_inv_n p4_vss_gate_p p4_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4_vss_inv_p p4_vss_gate_p p4_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, side P
Xp3_nand_n1 p3_ref_gate_p connect_gate p3_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nand_n2 p3_nand_1 UPP3 p3_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nand_n3 p3_nand_2 p3_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nand_p1 p3_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nand_p2 p3_ref_gate_p UPP3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nand_p3 p3_ref_gate_p p3_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_ref_inv_n p3_ref_gate_n p3_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_ref_inv_p p3_ref_gate_n p3_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nor_n1 p3_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nor_n2 p3_vss_gate_n UPP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nor_n3 p3_vss_gate_n p3_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_nor_p1 p3_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3_nor_p2 p3_nor_2 UPP3 p3_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3_nor_p3 p3_vss_gate_n p3_ref_gate_n p3_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3_vss_inv_n p3_vss_gate_p p3_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3_vss_inv_p p3_vss_gate_p p3_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, side P
Xp2_nand_n1 p2_ref_gate_p connect_gate p2_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nand_n2 p2_nand_1 UPP2 p2_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nand_n3 p2_nand_2 p2_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nand_p1 p2_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nand_p2 p2_ref_gate_p UPP2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nand_p3 p2_ref_gate_p p2_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_ref_inv_n p2_ref_gate_n p2_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_ref_inv_p p2_ref_gate_n p2_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nor_n1 p2_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nor_n2 p2_vss_gate_n UPP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nor_n3 p2_vss_gate_n p2_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_nor_p1 p2_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_nor_p2 p2_nor_2 UPP2 p2_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_nor_p3 p2_vss_gate_n p2_ref_gate_n p2_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_vss_inv_n p2_vss_gate_p p2_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_vss_inv_p p2_vss_gate_p p2_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, side P
Xp1_nand_n1 p1_ref_gate_p connect_gate p1_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nand_n2 p1_nand_1 UPP1 p1_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nand_n3 p1_nand_2 p1_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nand_p1 p1_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nand_p2 p1_ref_gate_p UPP1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nand_p3 p1_ref_gate_p p1_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_ref_inv_n p1_ref_gate_n p1_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_ref_inv_p p1_ref_gate_n p1_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nor_n1 p1_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nor_n2 p1_vss_gate_n UPP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nor_n3 p1_vss_gate_n p1_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_nor_p1 p1_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_nor_p2 p1_nor_2 UPP1 p1_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_nor_p3 p1_vss_gate_n p1_ref_gate_n p1_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_vss_inv_n p1_vss_gate_p p1_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1_vss_inv_p p1_vss_gate_p p1_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0, side P
Xp0_nand_n1 p0_ref_gate_p connect_gate p0_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nand_n2 p0_nand_1 UPP0 p0_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nand_n3 p0_nand_2 p0_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nand_p1 p0_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nand_p2 p0_ref_gate_p UPP0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nand_p3 p0_ref_gate_p p0_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_ref_inv_n p0_ref_gate_n p0_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_ref_inv_p p0_ref_gate_n p0_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nor_n1 p0_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nor_n2 p0_vss_gate_n UPP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nor_n3 p0_vss_gate_n p0_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_nor_p1 p0_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_nor_p2 p0_nor_2 UPP0 p0_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_nor_p3 p0_vss_gate_n p0_ref_gate_n p0_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_vss_inv_n p0_vss_gate_p p0_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0_vss_inv_p p0_vss_gate_p p0_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 8, side N
Xn8_nand_n1 n8_ref_gate_p connect_gate n8_nand_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_nand_n2 n8_nand_1 UPN8 n8_nand_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_nand_n3 n8_nand_2 n8_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_nand_p1 n8_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_nand_p2 n8_ref_gate_p UPN8 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_nand_p3 n8_ref_gate_p n8_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_ref_inv_n n8_ref_gate_n n8_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_ref_inv_p n8_ref_gate_n n8_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_nor_n1 n8_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_nor_n2 n8_vss_gate_n UPN8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_nor_n3 n8_vss_gate_n n8_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_nor_p1 n8_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_nor_p2 n8_nor_2 UPN8 n8_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_nor_p3 n8_vss_gate_n n8_ref_gate_n n8_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8_vss_inv_n n8_vss_gate_p n8_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8_vss_inv_p n8_vss_gate_p n8_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 7, side N
Xn7_nand_n1 n7_ref_gate_p connect_gate n7_nand_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn7_nand_n2 n7_nand_1 UPN7 n7_nand_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn7_nand_n3 n7_nand_2 n7_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn7_nand_p1 n7_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_nand_p2 n7_ref_gate_p UPN7 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_nand_p3 n7_ref_gate_p n7_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_ref_inv_n n7_ref_gate_n n7_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_ref_inv_p n7_ref_gate_n n7_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn7_nor_n1 n7_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_nor_n2 n7_vss_gate_n UPN7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_nor_n3 n7_vss_gate_n n7_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_nor_p1 n7_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn7_nor_p2 n7_nor_2 UPN7 n7_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn7_nor_p3 n7_vss_gate_n n7_ref_gate_n n7_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn7_vss_inv_n n7_vss_gate_p n7_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7_vss_inv_p n7_vss_gate_p n7_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 6, side N
Xn6_nand_n1 n6_ref_gate_p connect_gate n6_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nand_n2 n6_nand_1 UPN6 n6_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nand_n3 n6_nand_2 n6_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nand_p1 n6_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nand_p2 n6_ref_gate_p UPN6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nand_p3 n6_ref_gate_p n6_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_ref_inv_n n6_ref_gate_n n6_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_ref_inv_p n6_ref_gate_n n6_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nor_n1 n6_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nor_n2 n6_vss_gate_n UPN6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nor_n3 n6_vss_gate_n n6_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_nor_p1 n6_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn6_nor_p2 n6_nor_2 UPN6 n6_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn6_nor_p3 n6_vss_gate_n n6_ref_gate_n n6_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn6_vss_inv_n n6_vss_gate_p n6_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6_vss_inv_p n6_vss_gate_p n6_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 5, side N
Xn5_nand_n1 n5_ref_gate_p connect_gate n5_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nand_n2 n5_nand_1 UPN5 n5_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nand_n3 n5_nand_2 n5_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nand_p1 n5_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nand_p2 n5_ref_gate_p UPN5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nand_p3 n5_ref_gate_p n5_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_ref_inv_n n5_ref_gate_n n5_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_ref_inv_p n5_ref_gate_n n5_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nor_n1 n5_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nor_n2 n5_vss_gate_n UPN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nor_n3 n5_vss_gate_n n5_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_nor_p1 n5_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn5_nor_p2 n5_nor_2 UPN5 n5_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn5_nor_p3 n5_vss_gate_n n5_ref_gate_n n5_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn5_vss_inv_n n5_vss_gate_p n5_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5_vss_inv_p n5_vss_gate_p n5_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 4, side N
Xn4_nand_n1 n4_ref_gate_p connect_gate n4_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nand_n2 n4_nand_1 UPN4 n4_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nand_n3 n4_nand_2 n4_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nand_p1 n4_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nand_p2 n4_ref_gate_p UPN4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nand_p3 n4_ref_gate_p n4_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_ref_inv_n n4_ref_gate_n n4_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_ref_inv_p n4_ref_gate_n n4_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nor_n1 n4_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nor_n2 n4_vss_gate_n UPN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nor_n3 n4_vss_gate_n n4_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_nor_p1 n4_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn4_nor_p2 n4_nor_2 UPN4 n4_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn4_nor_p3 n4_vss_gate_n n4_ref_gate_n n4_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn4_vss_inv_n n4_vss_gate_p n4_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4_vss_inv_p n4_vss_gate_p n4_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, side N
Xn3_nand_n1 n3_ref_gate_p connect_gate n3_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nand_n2 n3_nand_1 UPN3 n3_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nand_n3 n3_nand_2 n3_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nand_p1 n3_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nand_p2 n3_ref_gate_p UPN3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nand_p3 n3_ref_gate_p n3_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_ref_inv_n n3_ref_gate_n n3_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_ref_inv_p n3_ref_gate_n n3_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nor_n1 n3_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nor_n2 n3_vss_gate_n UPN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nor_n3 n3_vss_gate_n n3_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_nor_p1 n3_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3_nor_p2 n3_nor_2 UPN3 n3_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3_nor_p3 n3_vss_gate_n n3_ref_gate_n n3_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3_vss_inv_n n3_vss_gate_p n3_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3_vss_inv_p n3_vss_gate_p n3_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, side N
Xn2_nand_n1 n2_ref_gate_p connect_gate n2_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nand_n2 n2_nand_1 UPN2 n2_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nand_n3 n2_nand_2 n2_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nand_p1 n2_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nand_p2 n2_ref_gate_p UPN2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nand_p3 n2_ref_gate_p n2_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_ref_inv_n n2_ref_gate_n n2_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_ref_inv_p n2_ref_gate_n n2_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nor_n1 n2_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nor_n2 n2_vss_gate_n UPN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nor_n3 n2_vss_gate_n n2_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_nor_p1 n2_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_nor_p2 n2_nor_2 UPN2 n2_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_nor_p3 n2_vss_gate_n n2_ref_gate_n n2_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_vss_inv_n n2_vss_gate_p n2_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2_vss_inv_p n2_vss_gate_p n2_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, side N
Xn1_nand_n1 n1_ref_gate_p connect_gate n1_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nand_n2 n1_nand_1 UPN1 n1_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nand_n3 n1_nand_2 n1_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nand_p1 n1_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nand_p2 n1_ref_gate_p UPN1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nand_p3 n1_ref_gate_p n1_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_ref_inv_n n1_ref_gate_n n1_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_ref_inv_p n1_ref_gate_n n1_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nor_n1 n1_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nor_n2 n1_vss_gate_n UPN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nor_n3 n1_vss_gate_n n1_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_nor_p1 n1_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_nor_p2 n1_nor_2 UPN1 n1_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_nor_p3 n1_vss_gate_n n1_ref_gate_n n1_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_vss_inv_n n1_vss_gate_p n1_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_vss_inv_p n1_vss_gate_p n1_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0, side N
Xn0_nand_n1 n0_ref_gate_p connect_gate n0_nand_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nand_n2 n0_nand_1 UPN0 n0_nand_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nand_n3 n0_nand_2 n0_vss_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nand_p1 n0_ref_gate_p connect_gate AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nand_p2 n0_ref_gate_p UPN0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nand_p3 n0_ref_gate_p n0_vss_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_ref_inv_n n0_ref_gate_n n0_ref_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_ref_inv_p n0_ref_gate_n n0_ref_gate_p AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nor_n1 n0_vss_gate_n connect_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nor_n2 n0_vss_gate_n UPN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nor_n3 n0_vss_gate_n n0_ref_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_nor_p1 n0_nor_1 connect_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_nor_p2 n0_nor_2 UPN0 n0_nor_1 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_nor_p3 n0_vss_gate_n n0_ref_gate_n n0_nor_2 AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_vss_inv_n n0_vss_gate_p n0_vss_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0_vss_inv_p n0_vss_gate_p n0_vss_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* end lines typed by spice/gunsar_cdac_array.tcl

.ends gunsar_cdac_drive
