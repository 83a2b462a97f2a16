* Bias and common-mode reference

.subckt gunsar_bias IREF VREF VCM ITAIL ITRIM AVDD VSS

* Reference diode, 4 units of 2.5 uA
* Units are W = 8, L = 4 so that the mirrors need only 0.1 V at the slow corner,
* where the trim diode leaves about 0.25 V on ITRIM. The long L keeps the sink
* currents flat while AVDD ripple moves the loads.
Xref_1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Preamplifier tail sink, 10 uA
Xtail_1 ITAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_2 ITAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_3 ITAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_4 ITAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Trim reference sink, 5 uA
Xtrim_1 ITRIM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtrim_2 ITRIM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Common-mode divider
* Four equal 21 kOhm units draw about 14 uA from VREF and give VCM a 21 kOhm source.
Xtop_1 VREF top_mid VSS sky130_fd_pr__res_high_po_0p35 l=20
Xtop_2 top_mid VCM VSS sky130_fd_pr__res_high_po_0p35 l=20
Xbottom_1 VCM bottom_mid VSS sky130_fd_pr__res_high_po_0p35 l=20
Xbottom_2 bottom_mid VSS VSS sky130_fd_pr__res_high_po_0p35 l=20

* Common-mode decoupling, 24 x 0.48 pF
* About 11.5 pF with the divider's 21 kOhm settles VCM with a time constant near 0.24 us,
* so it has recovered from the top plates' first charge share before the trim search
* decides. The 0.45 mV that a 5 fC top-plate reset takes from it is common mode only.
Xdecouple_1 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_2 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_3 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_4 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_5 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_6 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_7 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_8 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_9 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_10 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_11 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_12 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_13 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_14 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_15 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_16 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_17 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_18 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_19 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_20 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_21 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_22 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_23 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xdecouple_24 VSS VCM sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends gunsar_bias
