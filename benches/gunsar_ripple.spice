* GUNSAR supply ripple stimulus

* The deck sets off1 to off4, the delay of each rippled set's edges after the first
* conversion starts. Set 0 is clean and set s covers conversions 8s to 8s+7.
.include benches/gunsar_harness.spice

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

* Square ripple with edges of about 1.6 ns, switched on for one set at a time
.func edges(offset) {tanh(20*sin(2*pi*fripple*(time-t_conv0-offset)))}
.func gate(s) {0.5*(tanh((time-t_conv0-s*t_set+20n)/0.5n) - tanh((time-t_conv0-(s+1)*t_set+20n)/0.5n))}
Vavdd AVDD_DC 0 {vdd}
Bripple AVDD_SRC AVDD_DC V = aripple*(gate(1)*edges(off1) + gate(2)*edges(off2)
+ + gate(3)*edges(off3) + gate(4)*edges(off4))
