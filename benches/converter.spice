* GUNSAR converter, eight DC levels

.include benches/gunsar_harness.spice
.include benches/gunsar_continuous.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* Eight code centres within 90 % of full scale: codes 60, 190, 320, 450, 580, 710, 840 and 964
.param lsb=2.34375m
.param vd0={-451.5*lsb} vd1={-321.5*lsb} vd2={-191.5*lsb} vd3={-61.5*lsb}
.param vd4={68.5*lsb} vd5={198.5*lsb} vd6={328.5*lsb} vd7={452.5*lsb}
.csparam vd0={vd0} vd1={vd1} vd2={vd2} vd3={vd3} vd4={vd4} vd5={vd5} vd6={vd6} vd7={vd7}

* Four steps a quarter LSB apart across the transition into code 711, which D0 decides
.param vd8={198.625*lsb} vd9={198.875*lsb} vd10={199.125*lsb} vd11={199.375*lsb}
.csparam vd8={vd8} vd9={vd9} vd10={vd10} vd11={vd11}

* Each level is set half a conversion before its sampling instant.
.param t1=2.8855u t2=3.8855u t3=4.8855u t4=5.8855u t5=6.8855u t6=7.8855u t7=8.8855u tstep=5n
.param t8=9.8855u t9=10.8855u t10=11.8855u t11=12.8855u
.param t_first=2.1355u t_last=10.1355u
.csparam t_first={t_first} t_last={t_last}

Vavdd AVDD_SRC 0 {vdd}
Vinp VINP_SRC 0 pwl(0 {0.6+vd0/2} {t1} {0.6+vd0/2} {t1+tstep} {0.6+vd1/2} {t2} {0.6+vd1/2}
+ {t2+tstep} {0.6+vd2/2} {t3} {0.6+vd2/2} {t3+tstep} {0.6+vd3/2} {t4} {0.6+vd3/2}
+ {t4+tstep} {0.6+vd4/2} {t5} {0.6+vd4/2} {t5+tstep} {0.6+vd5/2} {t6} {0.6+vd5/2}
+ {t6+tstep} {0.6+vd6/2} {t7} {0.6+vd6/2} {t7+tstep} {0.6+vd7/2} {t8} {0.6+vd7/2}
+ {t8+tstep} {0.6+vd8/2} {t9} {0.6+vd8/2} {t9+tstep} {0.6+vd9/2} {t10} {0.6+vd9/2}
+ {t10+tstep} {0.6+vd10/2} {t11} {0.6+vd10/2} {t11+tstep} {0.6+vd11/2})
Vinn VINN_SRC 0 pwl(0 {0.6-vd0/2} {t1} {0.6-vd0/2} {t1+tstep} {0.6-vd1/2} {t2} {0.6-vd1/2}
+ {t2+tstep} {0.6-vd2/2} {t3} {0.6-vd2/2} {t3+tstep} {0.6-vd3/2} {t4} {0.6-vd3/2}
+ {t4+tstep} {0.6-vd4/2} {t5} {0.6-vd4/2} {t5+tstep} {0.6-vd5/2} {t6} {0.6-vd5/2}
+ {t6+tstep} {0.6-vd6/2} {t7} {0.6-vd6/2} {t7+tstep} {0.6-vd7/2} {t8} {0.6-vd7/2}
+ {t8+tstep} {0.6-vd8/2} {t9} {0.6-vd8/2} {t9+tstep} {0.6-vd9/2} {t10} {0.6-vd9/2}
+ {t10+tstep} {0.6-vd10/2} {t11} {0.6-vd10/2} {t11+tstep} {0.6-vd11/2})

.option klu

.control
set num_threads=1
save i(Vavdd) i(Vref)
* Let the step grow to 10 ns between clock edges, since the print step would cap it at 2 ns.
tran 2n 14.2u 0 10n
meas tran i_avdd avg i(Vavdd) from=$&t_first to=$&t_last
let i_avdd_ua = -i_avdd * 1e6
echo "i_avdd_ua = $&i_avdd_ua"
meas tran i_vref avg i(Vref) from=$&t_first to=$&t_last
let i_vref_ua = -i_vref * 1e6
echo "i_vref_ua = $&i_vref_ua"

* Stimulus for the measurement script
echo "lsb 2.34375e-3" > stimulus.txt
echo "level $&vd0" >> stimulus.txt
echo "level $&vd1" >> stimulus.txt
echo "level $&vd2" >> stimulus.txt
echo "level $&vd3" >> stimulus.txt
echo "level $&vd4" >> stimulus.txt
echo "level $&vd5" >> stimulus.txt
echo "level $&vd6" >> stimulus.txt
echo "level $&vd7" >> stimulus.txt
echo "step $&vd8" >> stimulus.txt
echo "step $&vd9" >> stimulus.txt
echo "step $&vd10" >> stimulus.txt
echo "step $&vd11" >> stimulus.txt
.endc
.end
