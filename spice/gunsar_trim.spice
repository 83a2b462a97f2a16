* Trim current DAC
* Typed out by gunsar_trim.tcl beside this file, so edit the script and rerun it.

.subckt gunsar_trim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY ITRIM OUTP OUTN AVDD VSS

* Reference diode, 13 units
* The bias block sinks 5 uA here, so Iu = 5 uA / 13 = 0.38 uA. Units are W = 2.5, L = 20
* (50 um2) for 0.6 % sigma of Iu at gm/Id near 7, which keeps the smallest one-code step
* within 10 % of nominal over five seeds. L = 20 is the longest that the kit's bins allow.
* W/L is 1/8, a density at which the diode still leaves about 0.24 V across the bias mirror
* at the slow corner. The 39 pF of unit gates
* to AVDD hold the gate line on AVDD at 10 MHz, so ripple barely moves Iu.
Xdiode ITRIM ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=32.5 l=20 nf=13 ad=5.075 as=5.075 pd=39.06 ps=39.06

* Gate line charge balance, 38 units as one MOS capacitor
* In standby the cells' units sit at zero drain voltage and hold more channel charge than
* in saturation. At a wake that charge leaves through the gate line, which fell by 88 mV
* and was still 28 mV low 2 us later with a single unit here. These units take the same
* charge at the same moment, because their shorted drain and source rise from VSS to
* AVDD and invert their channel. Each unit more or less moves the comparator threshold
* after a wake by 0.1 mV. The drawn array couples the gate line to the balance plates too,
* so 38 units suit the extracted trim DAC, where the threshold is within 0.09 mV of its
* steady value at every corner (wake bench on 35 to 43 units, 25 December 2026).
Xbalance balance_plates ITRIM balance_plates AVDD sky130_fd_pr__pfet_01v8 w=95.0 l=20 nf=38 ad=13.78 as=14.5 pd=106 ps=111.6

* Input buffers
* Gates are minimum size, because the code stays static while converting.
Xinput_trim6p trim6_n TRIM6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim6n trim6_n TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_trim5p trim5_n TRIM5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim5n trim5_n TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_trim4p trim4_n TRIM4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim4n trim4_n TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_trim3p trim3_n TRIM3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim3n trim3_n TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_trim2p trim2_n TRIM2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim2n trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_trim1p trim1_n TRIM1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim1n trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_trim0p trim0_n TRIM0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_trim0n trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_centrep centre_n CENTRE AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_centren centre_n CENTRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Standby buffers
* STANDBY comes from the logic at DVDD levels. The balance plates rise through a small
* inverter, so they take their charge over about the time in which the cells' units give
* theirs up. The gate line then dips by 11 mV at slow and 18 mV at typical for a moment,
* and is within 1.3 mV of its level 250 ns after the release (wake bench with the gate
* lines saved, 25 December 2026).
Xinput_standbyp awake STANDBY AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_standbyn awake STANDBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xasleep_p asleep awake AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xasleep_n asleep awake VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbalance_drive_p balance_plates asleep AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbalance_drive_n balance_plates asleep VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* True MSBs
Xtrue_trim6p true6 trim6_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrue_trim6n true6 trim6_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrue_trim5p true5 trim5_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrue_trim5n true5 trim5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrue_trim4p true4 trim4_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrue_trim4n true4 trim4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Thermometer decoder, active low
Xselect1p0 select1_p0 true6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect1n0 select1_n true6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect1p1 select1_p1 true5 select1_p0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect1n1 select1_n true5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect1p2 select1_n true4 select1_p1 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect1n2 select1_n true4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect2p0 select2_p0 true6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect2n0 select2_n true6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect2p1 select2_n true5 select2_p0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect2n1 select2_n true5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboth54p0 both54_p0 trim5_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xboth54n0 both54 trim5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboth54p1 both54 trim4_n both54_p0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xboth54n1 both54 trim4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect3p0 select3_p0 true6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect3n0 select3_n true6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect3p1 select3_n both54 select3_p0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect3n1 select3_n both54 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeither54p0 either54 trim5_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeither54n0 either54_n0 trim5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeither54p1 either54 trim4_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xeither54n1 either54 trim4_n either54_n0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect5p0 select5_n true6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect5n0 select5_n0 true6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect5p1 select5_n either54 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect5n1 select5_n either54 select5_n0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect6p0 select6_n true6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect6n0 select6_n0 true6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect6p1 select6_n true5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect6n1 select6_n true5 select6_n0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect7p0 select7_n true6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect7n0 select7_n0 true6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect7p1 select7_n true5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect7n1 select7_n1 true5 select7_n0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselect7p2 select7_n true4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselect7n2 select7_n true4 select7_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cell 4 is selected by TRIM6 alone and takes trim6_n.

* Steering switches are LVT, W = 1, L = 0.35. Each cell's units reach them through a
* regular switch that opens in standby, because an LVT switch with its gate at AVDD leaks
* 0.46 uA at the fast corner and 105 C, the regular one 0.07 uA. The switch takes 24 mV at
* the slow corner, where every cell keeps 0.41 V (Vdsat 0.24 V). Both from operating points
* at those corners, 25 December 2026.
* At typical and 0.74 V each output sees 25 fF with no cell on it,
* 40 fF at mid-code and 55 fF with every cell on it (69 fF at the fast corner).

* Unary cell 1, 16 Iu
Xunary1 unary1_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary1_sleep unary1_tail asleep unary1_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary1_drive_np unary1_gate_n select1_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary1_drive_nn unary1_gate_n select1_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary1_drive_pp unary1_gate_p unary1_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary1_drive_pn unary1_gate_p unary1_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary1_to_p OUTP unary1_gate_p unary1_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary1_to_n OUTN unary1_gate_n unary1_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unary cell 2, 16 Iu
Xunary2 unary2_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary2_sleep unary2_tail asleep unary2_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary2_drive_np unary2_gate_n select2_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary2_drive_nn unary2_gate_n select2_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary2_drive_pp unary2_gate_p unary2_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary2_drive_pn unary2_gate_p unary2_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary2_to_p OUTP unary2_gate_p unary2_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary2_to_n OUTN unary2_gate_n unary2_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unary cell 3, 16 Iu
Xunary3 unary3_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary3_sleep unary3_tail asleep unary3_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary3_drive_np unary3_gate_n select3_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary3_drive_nn unary3_gate_n select3_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary3_drive_pp unary3_gate_p unary3_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary3_drive_pn unary3_gate_p unary3_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary3_to_p OUTP unary3_gate_p unary3_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary3_to_n OUTN unary3_gate_n unary3_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unary cell 4, 16 Iu
Xunary4 unary4_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary4_sleep unary4_tail asleep unary4_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary4_drive_np unary4_gate_n trim6_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary4_drive_nn unary4_gate_n trim6_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary4_drive_pp unary4_gate_p unary4_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary4_drive_pn unary4_gate_p unary4_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary4_to_p OUTP unary4_gate_p unary4_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary4_to_n OUTN unary4_gate_n unary4_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unary cell 5, 16 Iu
Xunary5 unary5_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary5_sleep unary5_tail asleep unary5_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary5_drive_np unary5_gate_n select5_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary5_drive_nn unary5_gate_n select5_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary5_drive_pp unary5_gate_p unary5_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary5_drive_pn unary5_gate_p unary5_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary5_to_p OUTP unary5_gate_p unary5_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary5_to_n OUTN unary5_gate_n unary5_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unary cell 6, 16 Iu
Xunary6 unary6_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary6_sleep unary6_tail asleep unary6_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary6_drive_np unary6_gate_n select6_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary6_drive_nn unary6_gate_n select6_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary6_drive_pp unary6_gate_p unary6_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary6_drive_pn unary6_gate_p unary6_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary6_to_p OUTP unary6_gate_p unary6_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary6_to_n OUTN unary6_gate_n unary6_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unary cell 7, 16 Iu
Xunary7 unary7_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=40.0 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
Xunary7_sleep unary7_tail asleep unary7_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunary7_drive_np unary7_gate_n select7_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary7_drive_nn unary7_gate_n select7_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary7_drive_pp unary7_gate_p unary7_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunary7_drive_pn unary7_gate_p unary7_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunary7_to_p OUTP unary7_gate_p unary7_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunary7_to_n OUTN unary7_gate_n unary7_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Binary cell 3, 8 Iu
Xbinary3 binary3_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=20.0 l=20 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
Xbinary3_sleep binary3_tail asleep binary3_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbinary3_drive_np binary3_gate_n trim3_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary3_drive_nn binary3_gate_n trim3_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary3_drive_pp binary3_gate_p binary3_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary3_drive_pn binary3_gate_p binary3_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary3_to_p OUTP binary3_gate_p binary3_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbinary3_to_n OUTN binary3_gate_n binary3_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Binary cell 2, 4 Iu
Xbinary2 binary2_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=10.0 l=20 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Xbinary2_sleep binary2_tail asleep binary2_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbinary2_drive_np binary2_gate_n trim2_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary2_drive_nn binary2_gate_n trim2_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary2_drive_pp binary2_gate_p binary2_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary2_drive_pn binary2_gate_p binary2_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary2_to_p OUTP binary2_gate_p binary2_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbinary2_to_n OUTN binary2_gate_n binary2_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Binary cell 1, 2 Iu
Xbinary1 binary1_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=5.0 l=20 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xbinary1_sleep binary1_tail asleep binary1_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbinary1_drive_np binary1_gate_n trim1_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary1_drive_nn binary1_gate_n trim1_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary1_drive_pp binary1_gate_p binary1_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary1_drive_pn binary1_gate_p binary1_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary1_to_p OUTP binary1_gate_p binary1_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbinary1_to_n OUTN binary1_gate_n binary1_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Binary cell 0, 1 Iu
Xbinary0 binary0_units ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbinary0_sleep binary0_tail asleep binary0_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbinary0_drive_np binary0_gate_n trim0_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary0_drive_nn binary0_gate_n trim0_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary0_drive_pp binary0_gate_p binary0_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbinary0_drive_pn binary0_gate_p binary0_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbinary0_to_p OUTP binary0_gate_p binary0_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbinary0_to_n OUTN binary0_gate_n binary0_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Centring cell, Iu/2
* Two units in series give Iu/2, a little less from the body effect of the lower one.
Xcentre_1 centre_mid ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcentre_2 centre_units ITRIM centre_mid AVDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcentre_sleep centre_tail asleep centre_units AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcentre_drive_np centre_gate_n centre_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcentre_drive_nn centre_gate_n centre_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcentre_drive_pp centre_gate_p centre_gate_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcentre_drive_pn centre_gate_p centre_gate_n switch_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcentre_to_p OUTP centre_gate_p centre_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcentre_to_n OUTN centre_gate_n centre_tail AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch low level, 4 Iu into 210 kOhm
* The steering switches turn on to about 0.3 V rather than VSS. Their sources then sit
* near 1.0 V, so they stay saturated at the preamplifier output level and hide the
* cell tails from it. The level comes from AVDD-tracking units into a resistor, so it
* holds still while AVDD ripples, and the MIM cap takes the driver kick when the code
* changes.
Xswitch_low switch_low ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=10.0 l=20 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Xswitch_low_r1 switch_low switch_low_r1 VSS sky130_fd_pr__res_high_po_0p35 l=40
Xswitch_low_r2 switch_low_r1 switch_low_r2 VSS sky130_fd_pr__res_high_po_0p35 l=40
Xswitch_low_r3 switch_low_r2 switch_low_r3 VSS sky130_fd_pr__res_high_po_0p35 l=40
Xswitch_low_r4 switch_low_r3 switch_low_r4 VSS sky130_fd_pr__res_high_po_0p35 l=40
Xswitch_low_r5 switch_low_r4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40
Xswitch_low_c switch_low VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends gunsar_trim
