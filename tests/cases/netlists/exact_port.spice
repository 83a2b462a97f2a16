* Internal devices on a net spelled exactly as the port

.subckt exact_port TRIM6 OUT AVDD VSS
Xinput_p trim6_n TRIM6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinput_n trim6_n TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xoutput_p OUT trim6_n AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xoutput_n OUT trim6_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends exact_port
