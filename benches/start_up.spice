GUNSAR comparator, trim and bias powering up from AVDD = 0

.include spice/gunsar_comparator.spice
.include spice/gunsar_trim.spice
.include spice/gunsar_bias.spice

* Ramp and run length
* The run lasts well past the review's 12.4 us at slow, and the final currents are the means
* of its last 2 us.
.param t_ramp=1u t_stop=32u t_final={t_stop - 2u}
.csparam t_ramp={t_ramp} t_stop={t_stop} t_final={t_final}

* Supplies and reference from zero, IREF on from the start
Vavdd AVDD_SRC 0 pwl(0 0 {t_ramp} {vdd})
Ravdd AVDD_SRC AVDD 0.2
Vdvdd DVDD 0 pwl(0 0 {t_ramp} {dvdd})
Vref VREF_SRC 0 pwl(0 0 {t_ramp} 1.2)
Rref VREF_SRC VREF 20
Iref 0 IREF 10u

* Split the supply per block
* Zero-volt sources in the AVDD and reference branches give the tail and trim currents as a
* block's AVDD current less its reference diode's, since device probes vanish on extraction.
Vsupply_cmp AVDD AVDD_CMP 0
Vsupply_trim AVDD AVDD_TRIM 0
Vsupply_bias AVDD AVDD_BIAS 0
Vref_tail ITAIL_CMP ITAIL 0
Vref_trim ITRIM_TRIM ITRIM 0

* Blocks awake, latch disarmed, clock low
Rclk CLK 0 50
Ren EN 0 100
Rstandby STANDBY 0 50

* Trim at mid-code, where the search starts
Rtrim6 DVDD TRIM6 100
Rtrim5 TRIM5 0 100
Rtrim4 TRIM4 0 100
Rtrim3 TRIM3 0 100
Rtrim2 TRIM2 0 100
Rtrim1 TRIM1 0 100
Rtrim0 TRIM0 0 100
Rcentre CENTRE 0 100

* Top plates with the DAC's capacitance, at VCM through the sampling switches
Rtp VCM INP 1k
Rtn VCM INN 1k
Ctp INP 0 4.75p
Ctn INN 0 4.75p

* Blocks under test
Xcmp INP INN CLK EN STANDBY TRIMP TRIMN ITAIL_CMP DOUT AVDD_CMP 0 gunsar_comparator
Xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY ITRIM_TRIM TRIMP TRIMN AVDD_TRIM 0 gunsar_trim
Xbias IREF VREF VCM ITAIL ITRIM AVDD_BIAS 0 gunsar_bias
Cw_trimp TRIMP 0 10f
Cw_trimn TRIMN 0 10f
Cw_dout DOUT 0 10f

.option klu method=gear

.control
set num_threads=1
save i(vsupply_cmp) i(vsupply_trim) i(vref_tail) i(vref_trim) v(vcm)
* Hold the step to 2 ns, because at slow a longer step left a jitter of 2 to 3 % in the supply
* currents while every node voltage was smooth (50 ns gave a tail "settled" only at 31.6 us).
tran 1n $&t_stop 0 2n uic

* Tail and trim currents
let tail = i(vsupply_cmp) - i(vref_tail)
let trim = i(vsupply_trim) - i(vref_trim)
wrdata start_up_currents.txt tail trim v(vcm)
meas tran tail_final avg tail from=$&t_final to=$&t_stop
meas tran trim_final avg trim from=$&t_final to=$&t_stop
meas tran vcm_final avg v(vcm) from=$&t_final to=$&t_stop
let tail_ua = tail_final * 1e6
let trim_ua = trim_final * 1e6
echo "tail_final_ua = $&tail_ua"
echo "trim_final_ua = $&trim_ua"

* Time to come within 2 % for good
* A current outside 2 % at the end of the run never settled, so it counts as the run's length.
let tail_error = abs(tail / tail_final - 1)
let trim_error = abs(trim / trim_final - 1)
let vcm_error = abs(v(vcm) / vcm_final - 1)
let t_end = t_stop - 10n
meas tran tail_within when tail_error=0.02 cross=last
meas tran tail_error_end find tail_error at=$&t_end
if tail_error_end > 0.02
  let tail_within = t_stop
end
meas tran trim_within when trim_error=0.02 cross=last
meas tran trim_error_end find trim_error at=$&t_end
if trim_error_end > 0.02
  let trim_within = t_stop
end
meas tran vcm_within when vcm_error=0.02 cross=last
let tail_settle_us = tail_within * 1e6
let trim_settle_us = trim_within * 1e6
let vcm_settle_us = vcm_within * 1e6
echo "tail_settle_us = $&tail_settle_us"
echo "trim_settle_us = $&trim_settle_us"
echo "vcm_settle_us = $&vcm_settle_us"
let settle_us = max(tail_settle_us, trim_settle_us)
echo "settle_us = $&settle_us"
.endc
.end
