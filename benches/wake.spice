GUNSAR comparator, trim and bias waking from standby

* Clock, release and decision times
* STANDBY falls with the rising clock edge at t_wake. A search after a wake fires the latch
* first at the rising edge wake_clocks + 3 clocks after the release, a reading three clocks
* later, so the deck reads the comparator just before that first edge.
* One clock of wake meets the offset shift and current limits at the slow corner.
.param period=62.5n t_edge=10n t_wake={t_edge + 10*period} wake_clocks=1
.param t_stop={t_wake + 3u}
.csparam period={period} t_wake={t_wake} wake_clocks={wake_clocks} t_stop={t_stop} dvdd={dvdd}

* Supplies, reference and bias current
Vavdd AVDD_SRC 0 {vdd}
Ravdd AVDD_SRC AVDD 0.2
Vref VREF_SRC 0 1.2
Rref VREF_SRC VREF 20
Iref 0 IREF 10u

* Clock running throughout, with real edges
Vclk CLK_SRC 0 pulse(0 {dvdd} {t_edge} 1n 1n 30.25n {period})
Rclk CLK_SRC CLK 50

* STANDBY from the logic, high for the operating point and released at t_wake
* Vasleep holds the level and Vrelease takes it away, so an operating point with Vasleep at
* zero gives the awake steady state.
Vasleep STANDBY_HOLD 0 {dvdd}
Vrelease STANDBY_SRC STANDBY_HOLD pwl(0 0 {t_wake} 0 {t_wake+1n} {-dvdd})
Rstandby STANDBY_SRC STANDBY 50

* Latch disarmed, as the logic holds EN low in standby and through the wake
Ren EN 0 100

* Trim code 72 with CENTRE high, which holds about 10 mV
Vtrim_high TRIM_HIGH 0 {dvdd}
Rtrim6 TRIM_HIGH TRIM6 100
Rtrim5 TRIM5 0 100
Rtrim4 TRIM4 0 100
Rtrim3 TRIM_HIGH TRIM3 100
Rtrim2 TRIM2 0 100
Rtrim1 TRIM1 0 100
Rtrim0 TRIM0 0 100
Rcentre TRIM_HIGH CENTRE 100

* Top plates: the DAC's capacitance, at VCM through its sampling switches
* Vdiff is zero except in the operating points that measure the preamplifier gain.
Vdiff VCM_P VCM dc 0
Rtp VCM_P INP 1k
Rtn VCM INN 1k
Ctp INP 0 4.75p
Ctn INN 0 4.75p

* Split the supply per block
* Zero-volt sources in the AVDD and reference branches give the tail and trim currents as a
* block's AVDD current less its reference diode's, since device probes vanish on extraction.
Vsupply_cmp AVDD AVDD_CMP 0
Vsupply_trim AVDD AVDD_TRIM 0
Vsupply_bias AVDD AVDD_BIAS 0
Vref_tail ITAIL_CMP ITAIL 0
Vref_trim ITRIM_TRIM ITRIM 0

* Blocks under test
Xcmp INP INN CLK EN STANDBY TRIMP TRIMN ITAIL_CMP DOUT AVDD_CMP 0 gunsar_comparator
Xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY ITRIM_TRIM TRIMP TRIMN AVDD_TRIM 0 gunsar_trim
Xbias IREF VREF VCM ITAIL ITRIM AVDD_BIAS 0 gunsar_bias
Cw_trimp TRIMP 0 10f
Cw_trimn TRIMN 0 10f
Cw_dout DOUT 0 10f

* Output latch resolved
* The latch never fires here, and the operating point left its set-reset stage halfway,
* drawing about 50 uA through the output buffer at typical. A nodeset did not hold it.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

* Gear integration, because the trapezoidal rule rang in the probed drain currents for
* microseconds after the wake while every node voltage had settled.
.option klu method=gear

.control
set num_threads=1

* Awake steady state and preamplifier gain
alter vasleep dc = 0
op
let trim_steady = i(vsupply_trim) - i(vref_trim)
let out_steady = v(trimp) - v(trimn)
set trim_steady = "$&trim_steady"
set out_steady = "$&out_steady"
alter vdiff dc = 0.5m
op
let out_high = v(trimp) - v(trimn)
set out_high = "$&out_high"
alter vdiff dc = -0.5m
op
let gain = ($out_high - (v(trimp) - v(trimn))) / 1m
set gain = "$&gain"
echo "preamp_gain = $gain"
alter vdiff dc = 0
alter vasleep dc = $&dvdd

* Wake from the standby operating point
save i(vavdd) v(trimp) v(trimn) i(vsupply_cmp) i(vsupply_trim) i(vref_tail) i(vref_trim)
tran 0.2n $&t_stop 0 1n
* AVDD current of the three blocks in standby, ahead of the release
let t_quiet = t_wake - 500n
meas tran i_avdd_standby avg i(vavdd) from=$&t_quiet to=$&t_wake
let i_avdd_standby_ua = -i_avdd_standby * 1e6
echo "i_avdd_standby_ua = $&i_avdd_standby_ua"

let tail = i(vsupply_cmp) - i(vref_tail)
let trim = i(vsupply_trim) - i(vref_trim)

* Take the steady tail from the end of the run
* The operating point leaves the set-reset stage halfway, and its current through the output
* buffer would join the comparator's supply current there.
let t_late = t_stop - 500n
meas tran tail_steady avg tail from=$&t_late to=$&t_stop
let tail_error = abs(tail / tail_steady - 1)
let trim_error = abs(trim / $trim_steady - 1)
let out = v(trimp) - v(trimn)
wrdata wake_currents.txt tail trim out

* Time after the release to come within 2 % for good
* A current still outside 2 % at the end of the run counts as never settled, since the last
* crossing would then be the one on its way up.
meas tran trim_within when trim_error=0.02 cross=last from=$&t_wake
let t_end = t_stop - 1n
meas tran trim_error_end find trim_error at=$&t_end
if trim_error_end > 0.02
  let trim_within = t_stop
end
* Sample the tail 1 ns before each rising clock edge, walking back from the end of the run
* The clock edges couple into the comparator's supply through the disarmed clock gate, and
* those spikes would stand as the last crossing of an instantaneous current.
let tail_within = t_stop
let edges = floor((t_stop - t_wake) / period)
let edge = edges
while edge >= 1
  let t_sample = t_wake + edge * period - 1n
  meas tran tail_sample find tail_error at=$&t_sample
  if tail_sample > 0.02
    break
  end
  let tail_within = t_sample
  let edge = edge - 1
end
let tail_settle_ns = (tail_within - t_wake) * 1e9
let trim_settle_ns = (trim_within - t_wake) * 1e9
echo "tail_settle_ns = $&tail_settle_ns"
echo "trim_settle_ns = $&trim_settle_ns"
let t_first = t_wake + (wake_clocks + 3) * period - 1n
meas tran tail_error_first find tail_error at=$&t_first
meas tran trim_error_first find trim_error at=$&t_first
let tail_error_pct = tail_error_first * 100
let trim_error_pct = trim_error_first * 100
let decision_ns = (wake_clocks + 3) * period * 1e9
echo "at the first decision, $&decision_ns ns after the release: tail $&tail_error_pct %, trim $&trim_error_pct % from steady"

* Input-referred threshold shift just before each candidate first decision
* The latch decides on the preamplifier outputs, so the change in their difference from the
* awake steady state, divided by the gain, is the input that the threshold has moved by.
let clocks = 0
while clocks <= 4
  let t_decide = t_wake + (clocks + 3) * period - 1n
  meas tran out_decide find out at=$&t_decide
  let shift_mv = -(out_decide - $out_steady) / $gain * 1e3
  echo "offset shift with a wait of $&clocks clocks: $&shift_mv mV"
  if clocks = wake_clocks
    let offset_shift_mv = shift_mv
  end
  let clocks = clocks + 1
end
let offset_shift_lsb = abs(offset_shift_mv) / 2.34375
echo "offset_shift_mv = $&offset_shift_mv"
echo "offset_shift_lsb = $&offset_shift_lsb"
.endc
.end
