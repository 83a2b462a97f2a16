Trim DAC steps over all codes

.include ../spice/gunsar_bias.spice
.include ../spice/gunsar_trim.spice

* Comparator input pair gm and preamplifier output level
* Values are slow, fast and typical in that order, from the comparator's own benches
* without mismatch.
.param gm_ms = {vdd < 1.7 ? 0.71 : vdd > 1.9 ? 0.60 : 0.65}
.param vout = {vdd < 1.7 ? 0.78 : vdd > 1.9 ? 0.69 : 0.74}

* Supplies and references
* The pulse acts only in the closing ripple run, because op takes the dc value.
VAVDD AVDD 0 dc {vdd} pulse({vdd - 0.025} {vdd + 0.025} 100n 1n 1n 49n 100n)
IREF AVDD IREF 10u
VREF_SOURCE VREF_BENCH 0 1.2
RREF VREF_BENCH VREF 20
VGM GM 0 {gm_ms}

* Comparator stand-ins
Xtail_load ITAIL ITAIL AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
VOUTP OUTP 0 {vout}
VOUTN OUTN 0 {vout}

* Code drive through bridge-like source resistance
VT6 T6 0 0
VT5 T5 0 0
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VCENTRE C 0 0
RT6 T6 TRIM6 100
RT5 T5 TRIM5 100
RT4 T4 TRIM4 100
RT3 T3 TRIM3 100
RT2 T2 TRIM2 100
RT1 T1 TRIM1 100
RT0 T0 TRIM0 100
RCENTRE C CENTRE 100

Xbias IREF VREF VCM ITAIL ITRIM AVDD 0 gunsar_bias
Xtrim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY ITRIM OUTP OUTN AVDD 0 gunsar_trim
RSTANDBY STANDBY 0 100

.control
set num_threads=1

* Keep results in their own plot, since every op opens a new one
op
let high = v(avdd)
let gm = v(gm) * 1e-3
setplot new
set results = $curplot
let high = op1.high
let gm = op1.gm
let idiff = vector(256)
let itotal = vector(256)

* Step the code, CENTRE low then high
let k = 0
while k < 256
  let code = k % 128
  let b = high * floor(k / 128)
  alter vcentre dc = $&b
  let b = high * (floor(code / 64) % 2)
  alter vt6 dc = $&b
  let b = high * (floor(code / 32) % 2)
  alter vt5 dc = $&b
  let b = high * (floor(code / 16) % 2)
  alter vt4 dc = $&b
  let b = high * (floor(code / 8) % 2)
  alter vt3 dc = $&b
  let b = high * (floor(code / 4) % 2)
  alter vt2 dc = $&b
  let b = high * (floor(code / 2) % 2)
  alter vt1 dc = $&b
  let b = high * (code % 2)
  alter vt0 dc = $&b
  op
  let difference = i(voutp) - i(voutn)
  let total = i(voutp) + i(voutn)
  set point = $curplot
  setplot $results
  let idiff[k] = {$point}.difference
  let itotal[k] = {$point}.total
  destroy $point
  let k = k + 1
end

* Report the unit current and the largest and smallest steps
let iu = mean(itotal) / 127.5
let steps_low = idiff[1,127] - idiff[0,126]
let steps_high = idiff[129,255] - idiff[128,254]
let step_max = max(vecmax(steps_low), vecmax(steps_high))
let step_min = min(vecmin(steps_low), vecmin(steps_high))
let iu_na = iu * 1e9
let step_max_mv = step_max / gm * 1e3
let step_min_mv = step_min / gm * 1e3
let step_max_units = step_max / (2 * iu)
let step_min_units = step_min / (2 * iu)
echo "iu_na = $&iu_na"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_units = $&step_max_units"
echo "step_min_units = $&step_min_units"

* Report the mid-code step, where every binary cell hands over to the fourth unary cell
let midcode_low = (idiff[64] - idiff[63]) / (2 * iu)
let midcode_high = (idiff[192] - idiff[191]) / (2 * iu)
let midcode_step_units = min(midcode_low, midcode_high)
echo "midcode_step_units = $&midcode_step_units"

* Ripple on AVDD with code 88 and CENTRE high, about 20 uA of imbalance
let dc_difference = idiff[216]
alter vcentre dc = $&high
alter vt6 dc = $&high
alter vt5 dc = 0
alter vt4 dc = $&high
alter vt3 dc = $&high
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let low = high - 0.025
alter vavdd dc = $&low
tran 0.2n 600n 0 0.5n
let difference = i(voutp) - i(voutn)
linearize difference
let high_half = mean(difference[2550,2745])
let low_half = mean(difference[2800,2995])
let whole = mean(difference[2500,2999])
let shift_high = abs(high_half / {$results}.dc_difference - 1) * 100
let shift_low = abs(low_half / {$results}.dc_difference - 1) * 100
let ripple_shift_pct = max(shift_high, shift_low)
let ripple_mean_pct = (whole / {$results}.dc_difference - 1) * 100
let imbalance_ua = {$results}.dc_difference * 1e6
echo "imbalance_ua = $&imbalance_ua"
echo "ripple_shift_pct = $&ripple_shift_pct"
echo "ripple_mean_pct = $&ripple_mean_pct"
.endc
.end
