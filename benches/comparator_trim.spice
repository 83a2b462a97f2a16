* GUNSAR comparator with trim

.include spice/gunsar_comparator.spice
.include spice/gunsar_trim.spice
.include spice/gunsar_bias.spice
.include benches/gunsar_logic.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* Ramp corners of the differential input, before and after calibration
.param vd_wide=50m vd_narrow=4m
.param t_a0=0.3u t_a1=6.55u t_rel=6.72u t_c0=8.7u t_c1=12.7u t_c2=16.7u
.csparam vd_wide={vd_wide} vd_narrow={vd_narrow}
.csparam t_a0={t_a0} t_a1={t_a1} t_c0={t_c0} t_c1={t_c1} t_c2={t_c2}

* Supplies, reference and bias current
Vavdd AVDD_SRC 0 {vdd}
Ravdd AVDD_SRC AVDD 0.2
Vref VREF_SRC 0 1.2
Rref VREF_SRC VREF 20
Iref 0 IREF 10u

* Clock and reset with real edges
Vclk CLK_SRC 0 pulse(0 {dvdd} 10n 1n 1n 30.25n 62.5n)
Rclk CLK_SRC CLK 50
Vrst RST_SRC 0 pwl(0 0 {t_rel} 0 {t_rel+1n} {dvdd})
Rrst RST_SRC RST_N 50

* Top plates: the DAC's capacitance, driven through 1 kohm around VCM
* Calibration runs at 0.6 V, and vcm_in moves the common mode for the measurement after it.
.param vcm_in=0.6
Vcm CM_SRC 0 pwl(0 0.6 {t_c0-200n} 0.6 {t_c0-150n} {vcm_in})
Vdp TOPP_SRC CM_SRC pwl(0 0 {t_a0} {-vd_wide/2} {t_a1} {vd_wide/2} {t_a1+50n} 0
+ {t_c0-100n} 0 {t_c0} {-vd_narrow/2} {t_c1} {vd_narrow/2} {t_c2} {-vd_narrow/2})
Vdn TOPN_SRC CM_SRC pwl(0 0 {t_a0} {vd_wide/2} {t_a1} {-vd_wide/2} {t_a1+50n} 0
+ {t_c0-100n} 0 {t_c0} {vd_narrow/2} {t_c1} {-vd_narrow/2} {t_c2} {vd_narrow/2})
Rtp TOPP_SRC INP 1k
Rtn TOPN_SRC INN 1k
Ctp INP 0 4.75p
Ctn INN 0 4.75p

* Blocks under test
Xcmp INP INN CLK EN TRIMP TRIMN ITAIL DOUT AVDD 0 gunsar_comparator
Xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE ITRIM TRIMP TRIMN AVDD 0 gunsar_trim
Xbias IREF VREF VCM ITAIL ITRIM AVDD 0 gunsar_bias
Cw_trimp TRIMP 0 10f
Cw_trimn TRIMN 0 10f

* Engine, with the DAC controls left open
Xlogic CLK RST_N DOUT SAMPLE TRACK CONNECT
+ UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
+ EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE gunsar_logic

.option klu

.control
set num_threads=1
save v(dout) v(en)
tran 2n 16.7u

* Stimulus for the measurement script
echo "lsb 2.34375e-3" > stimulus.txt
echo "pwl 0 0 $&t_a0 -$&vd_wide $&t_a1 $&vd_wide" >> stimulus.txt
echo "pwl $&t_c0 -$&vd_narrow $&t_c1 $&vd_narrow $&t_c2 -$&vd_narrow" >> stimulus.txt
echo "window before $&t_a0 $&t_a1" >> stimulus.txt
echo "window after $&t_c0 $&t_c2" >> stimulus.txt
.endc
.end
