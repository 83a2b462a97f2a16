* Two subcircuits with distinct internal nets

.subckt clean_buffer IN OUT
+ AVDD VSS
* First stage
Xfirst_p middle IN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ in from the pad
Xfirst_n middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Second stage, continued below a comment
Xsecond_p OUT middle AVDD AVDD
* model and size below
+ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Msecond_n OUT middle VSS VSS nmos w=0.42u l=0.15u
R_out OUT out_load 100
C_out out_load VSS 10f
.ends clean_buffer

.subckt clean_pair A B VDD VSS
Xleft a_internal A VDD VSS clean_buffer
Xright b_internal B VDD VSS clean_buffer
.ends clean_pair

* Elements at the top level are no subcircuit's nets
Xtop vdd a vdd 0 clean_pair
