* GUNSAR comparator with trim

.include spice/gunsar_comparator.spice
.include spice/gunsar_trim.spice
.include spice/gunsar_bias.spice

* Engine and threshold search share one co-simulation.
.model search_cosim_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/comparator_search.vvp"]

* Search windows, the first with the trim at mid-code under reset and the second after calibration
* The second window holds the ten firings of the first conversion, so that the finest trials are
* decided on consecutive firings, as D1 and D0 are in a conversion.
.param t_b0=0.3u t_b1=0.95u t_rel=1u t_cm={t_rel+2.0u} t_c0={t_rel+2.1u} t_c1={t_rel+3.05u}
.csparam t_b0={t_b0} t_b1={t_b1} t_c0={t_c0} t_c1={t_c1}

* Search DAC, 10 bits of 62.5 uV over +-32 mV differential
.param step=62.5u middle=512
.csparam step={step} middle={middle}

* Supplies, reference and bias current
Vavdd AVDD_SRC 0 {vdd}
Ravdd AVDD_SRC AVDD 0.2
Vref VREF_SRC 0 1.2
Rref VREF_SRC VREF 20
Iref 0 IREF 10u

* Clock, reset and search windows with real edges
Vclk CLK_SRC 0 pulse(0 {dvdd} 10n 1n 1n 30.25n 62.5n)
Rclk CLK_SRC CLK 50
Vrst RST_SRC 0 pwl(0 0 {t_rel} 0 {t_rel+1n} {dvdd})
Rrst RST_SRC RST_N 50
Vsearch SEARCH_SRC 0 pwl(0 0 {t_b0} 0 {t_b0+1n} {dvdd} {t_b1} {dvdd} {t_b1+1n} 0
+ {t_c0} 0 {t_c0+1n} {dvdd} {t_c1} {dvdd} {t_c1+1n} 0)
Rsearch SEARCH_SRC SEARCH 50

* Differential input from the search code
* Each bit comes from a bridge with 0.5 ns edges, and the sum reaches the top plates through
* 1 kohm, so every trial settles with a 4.75 ns time constant.
Bsearch VD 0 V = {step}/{dvdd} * (512*v(L9) + 256*v(L8) + 128*v(L7) + 64*v(L6) + 32*v(L5)
+ + 16*v(L4) + 8*v(L3) + 4*v(L2) + 2*v(L1) + v(L0)) - {step*middle}

* Top plates: the DAC's capacitance, driven through 1 kohm around VCM
* Calibration runs at 0.6 V, and vcm_in moves the common mode for the search after it.
.param vcm_in=0.6
Vcm CM_SRC 0 pwl(0 0.6 {t_cm} 0.6 {t_cm+50n} {vcm_in})
Btp TOPP_SRC 0 V = v(CM_SRC) + 0.5*v(VD)
Btn TOPN_SRC 0 V = v(CM_SRC) - 0.5*v(VD)
Rtp TOPP_SRC INP 1k
Rtn TOPN_SRC INN 1k
Ctp INP 0 4.75p
Ctn INN 0 4.75p

* Blocks under test
Xcmp INP INN CLK EN STANDBY TRIMP TRIMN ITAIL DOUT AVDD 0 gunsar_comparator
Xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY ITRIM TRIMP TRIMN AVDD 0 gunsar_trim
Rstandby STANDBY 0 50
Xbias IREF VREF VCM ITAIL ITRIM AVDD 0 gunsar_bias
Cw_trimp TRIMP 0 10f
Cw_trimn TRIMN 0 10f

* Engine and search logic, each output into a driver gate or the search DAC
.model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.5n t_fall=0.5n)
Ain [CLK RST_N DOUT SEARCH] [d_clk d_rst_n d_dout d_search] logic_in
Alogic [d_clk d_rst_n d_dout d_search]
+ [d_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_centre
+ d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0] search_cosim_model
Aout [d_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_centre
+ d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0]
+ [EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE
+ L9 L8 L7 L6 L5 L4 L3 L2 L1 L0] logic_out

.option klu

.control
set num_threads=1
save v(dout) v(en)
tran 2n $&t_c1

* Stimulus for the measurement script
echo "lsb 2.34375e-3" > stimulus.txt
echo "search $&step $&middle" >> stimulus.txt
echo "window before $&t_b0 $&t_b1" >> stimulus.txt
echo "window after $&t_c0 $&t_c1" >> stimulus.txt
.endc
.end
