* GUNSAR supply ripple stimulus

* The deck sets off1 to off4, the delay of each rippled set's edges after the first
* conversion starts. Set 0 is clean and set s covers conversions 8s to 8s+7.
.include benches/gunsar_harness.spice
.include benches/gunsar_continuous.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

.param lsb=2.34375m t_conv0=2.1355u t_set=8u fripple=10meg aripple=25m
.csparam t_conv0={t_conv0} t_set={t_set}

* Eight levels stepped by LSB/8 around mid-scale, one a conversion, repeated every set
.param vd0={-3.5*lsb/8} vd1={-2.5*lsb/8} vd2={-1.5*lsb/8} vd3={-0.5*lsb/8}
.param vd4={0.5*lsb/8} vd5={1.5*lsb/8} vd6={2.5*lsb/8} vd7={3.5*lsb/8}
Vinp VINP_SRC 0 pwl(0 {0.6+vd0/2} 1u {0.6+vd0/2} 1.005u {0.6+vd1/2} 2u {0.6+vd1/2}
+ 2.005u {0.6+vd2/2} 3u {0.6+vd2/2} 3.005u {0.6+vd3/2} 4u {0.6+vd3/2} 4.005u {0.6+vd4/2}
+ 5u {0.6+vd4/2} 5.005u {0.6+vd5/2} 6u {0.6+vd5/2} 6.005u {0.6+vd6/2} 7u {0.6+vd6/2}
+ 7.005u {0.6+vd7/2} 8u {0.6+vd7/2}) td={t_conv0-250n} r=0
Vinn VINN_SRC 0 pwl(0 {0.6-vd0/2} 1u {0.6-vd0/2} 1.005u {0.6-vd1/2} 2u {0.6-vd1/2}
+ 2.005u {0.6-vd2/2} 3u {0.6-vd2/2} 3.005u {0.6-vd3/2} 4u {0.6-vd3/2} 4.005u {0.6-vd4/2}
+ 5u {0.6-vd4/2} 5.005u {0.6-vd5/2} 6u {0.6-vd5/2} 6.005u {0.6-vd6/2} 7u {0.6-vd6/2}
+ 7.005u {0.6-vd7/2} 8u {0.6-vd7/2}) td={t_conv0-250n} r=0

* Square ripple with 1.6 ns edges, switched on for one set at a time
* Each set's square wave and gate are plain sources, so the ripple's corners are breakpoints and
* the flat parts cost no time steps. Each square wave rises through zero at its offset after a
* 100 ns boundary of the conversions, starts one period before its set and stops after it, and
* each gate opens 20 ns before its set.
Vedge1 EDGE1 0 pulse(-1 1 {t_conv0+1*t_set+off1-100.8n} 1.6n 1.6n 48.4n 100n 82)
Vedge2 EDGE2 0 pulse(-1 1 {t_conv0+2*t_set+off2-100.8n} 1.6n 1.6n 48.4n 100n 82)
Vedge3 EDGE3 0 pulse(-1 1 {t_conv0+3*t_set+off3-100.8n} 1.6n 1.6n 48.4n 100n 82)
Vedge4 EDGE4 0 pulse(-1 1 {t_conv0+4*t_set+off4-100.8n} 1.6n 1.6n 48.4n 100n 82)
Vgate1 GATE1 0 pwl(0 0 {t_conv0+1*t_set-20.5n} 0 {t_conv0+1*t_set-19.5n} 1
+ {t_conv0+2*t_set-20.5n} 1 {t_conv0+2*t_set-19.5n} 0)
Vgate2 GATE2 0 pwl(0 0 {t_conv0+2*t_set-20.5n} 0 {t_conv0+2*t_set-19.5n} 1
+ {t_conv0+3*t_set-20.5n} 1 {t_conv0+3*t_set-19.5n} 0)
Vgate3 GATE3 0 pwl(0 0 {t_conv0+3*t_set-20.5n} 0 {t_conv0+3*t_set-19.5n} 1
+ {t_conv0+4*t_set-20.5n} 1 {t_conv0+4*t_set-19.5n} 0)
Vgate4 GATE4 0 pwl(0 0 {t_conv0+4*t_set-20.5n} 0 {t_conv0+4*t_set-19.5n} 1
+ {t_conv0+5*t_set-20.5n} 1 {t_conv0+5*t_set-19.5n} 0)
Vavdd AVDD_DC 0 {vdd}
Bripple AVDD_SRC AVDD_DC V = aripple*(v(GATE1)*v(EDGE1) + v(GATE2)*v(EDGE2)
+ + v(GATE3)*v(EDGE3) + v(GATE4)*v(EDGE4))
