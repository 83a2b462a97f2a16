* GUNSAR converter in request mode, readings from standby

.include benches/gunsar_harness.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* Rising edges that take each request
* Edge k rises at t_edge + k periods, and the power-up search ends near edge 34. A reading
* takes wake_clocks + 16 clocks and a search wake_clocks + 28. The 21 clocks of standby
* after each still last 1.1 us should the engine wait the longest allowed wake of 4 clocks.
.param period=62.5n t_edge=10n wake_clocks=1 idle_clocks=21
.param edge1={34 + idle_clocks}
.param edge2={edge1 + wake_clocks + 16 + idle_clocks}
.param edge_cal={edge2 + wake_clocks + 16 + idle_clocks}
.param edge3={edge_cal + wake_clocks + 28 + idle_clocks}
.param edge4={edge3 + wake_clocks + 16 + idle_clocks}
.param edge5={edge4 + wake_clocks + 16 + idle_clocks}
.param edge_stop={edge5 + 4 + 64 + 4}
.param t1={t_edge + (edge1 - 0.5)*period} t2={t_edge + (edge2 - 0.5)*period}
.param t_cal={t_edge + (edge_cal - 0.5)*period} t3={t_edge + (edge3 - 0.5)*period}
.param t4={t_edge + (edge4 - 0.5)*period} t5={t_edge + (edge5 - 0.5)*period}
.param t_stop={t_edge + edge_stop*period}
.param t_pulse={4*period} t_lead=500n t_ramp=5n
.csparam t1={t1} t2={t2} t_cal={t_cal} t3={t3} t4={t4} t5={t5} t_stop={t_stop}

* Code centres of the five readings: 80, 380, 640, 940, then 700 averaged over four
.param lsb=2.34375m
.param vd1={-431.5*lsb} vd2={-131.5*lsb} vd3={128.5*lsb} vd4={428.5*lsb} vd5={188.5*lsb}
.csparam vd1={vd1} vd2={vd2} vd3={vd3} vd4={vd4} vd5={vd5}

Vavdd AVDD_SRC 0 {vdd}

* Each level is set in the standby ahead of its reading, where the bottom plates track it.
Vinp VINP_SRC 0 pwl(0 {0.6+vd1/2} {t2-t_lead} {0.6+vd1/2} {t2-t_lead+t_ramp} {0.6+vd2/2}
+ {t3-t_lead} {0.6+vd2/2} {t3-t_lead+t_ramp} {0.6+vd3/2}
+ {t4-t_lead} {0.6+vd3/2} {t4-t_lead+t_ramp} {0.6+vd4/2}
+ {t5-t_lead} {0.6+vd4/2} {t5-t_lead+t_ramp} {0.6+vd5/2})
Vinn VINN_SRC 0 pwl(0 {0.6-vd1/2} {t2-t_lead} {0.6-vd1/2} {t2-t_lead+t_ramp} {0.6-vd2/2}
+ {t3-t_lead} {0.6-vd2/2} {t3-t_lead+t_ramp} {0.6-vd3/2}
+ {t4-t_lead} {0.6-vd3/2} {t4-t_lead+t_ramp} {0.6-vd4/2}
+ {t5-t_lead} {0.6-vd4/2} {t5-t_lead+t_ramp} {0.6-vd5/2})

* Request mode pins through the host's output resistance
* START and CAL_REQ rise half a clock ahead of the edge that takes them and stay high for
* four clocks. AVERAGE = 2 is set in the standby ahead of the last reading.
Rcontinuous CONTINUOUS 0 50
Vstart START_SRC 0 pwl(0 0
+ {t1} 0 {t1+1n} {dvdd} {t1+t_pulse} {dvdd} {t1+t_pulse+1n} 0
+ {t2} 0 {t2+1n} {dvdd} {t2+t_pulse} {dvdd} {t2+t_pulse+1n} 0
+ {t3} 0 {t3+1n} {dvdd} {t3+t_pulse} {dvdd} {t3+t_pulse+1n} 0
+ {t4} 0 {t4+1n} {dvdd} {t4+t_pulse} {dvdd} {t4+t_pulse+1n} 0
+ {t5} 0 {t5+1n} {dvdd} {t5+t_pulse} {dvdd} {t5+t_pulse+1n} 0)
Rstart START_SRC START 50
Vcal_req CAL_REQ_SRC 0 pwl(0 0 {t_cal} 0 {t_cal+1n} {dvdd} {t_cal+t_pulse} {dvdd} {t_cal+t_pulse+1n} 0)
Rcal_req CAL_REQ_SRC CAL_REQ 50
Raverage2 AVERAGE2 0 50
Vaverage1 AVERAGE1_SRC 0 pwl(0 0 {t5-t_lead} 0 {t5-t_lead+1n} {dvdd})
Raverage1 AVERAGE1_SRC AVERAGE1 50
Raverage0 AVERAGE0 0 50

.option klu

.control
set num_threads=1
save i(vavdd) i(vref) @iref[current]
* Let the step grow to 10 ns between clock edges, since the print step would cap it at 2 ns.
tran 2n $&t_stop 0 10n
rusage time

* Supply currents and stimulus for the measurement script
let i_avdd = -i(vavdd)
let i_vref = -i(vref)
let i_iref = @iref[current]
wrdata currents.txt i_avdd i_vref i_iref
echo "lsb 2.34375e-3" > stimulus.txt
echo "reading $&t1 $&vd1 0" >> stimulus.txt
echo "reading $&t2 $&vd2 0" >> stimulus.txt
echo "cal_req $&t_cal" >> stimulus.txt
echo "reading $&t3 $&vd3 0" >> stimulus.txt
echo "reading $&t4 $&vd4 0" >> stimulus.txt
echo "reading $&t5 $&vd5 2" >> stimulus.txt
.endc
.end
