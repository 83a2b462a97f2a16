* cell, extracted by Magic
.subckt cell A B AVDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=0 ps=0 w=2.5 l=20
X2 A A A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 A B A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.15
C0 A VSS 2.0x-16
C1 A B 5e-17
C2 B VSS 0.1f
C3 AVDD VSS 1.5e-15
.ends cell
