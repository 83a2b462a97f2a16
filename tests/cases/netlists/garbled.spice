* Subcircuit cut short

.subckt garbled IN OUT AVDD VSS
Xinput_p OUT IN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinput_n OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
