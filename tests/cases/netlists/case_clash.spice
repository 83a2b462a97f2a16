* Buffer whose inner node is a port in another case

.subckt case_clash IN OUT TRIM6 AVDD VSS
Xinput_p trim6 IN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinput_n trim6 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218
Xoutput_p OUT trim6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xoutput_n OUT trim6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C_load OUT VSS 10f $ load
.ends case_clash
