Bias operating point

.include ../spice/gunsar_bias.spice
.include ../spice/gunsar_trim.spice

* Supplies and references
VAVDD AVDD 0 {vdd}
IREF AVDD IREF 10u
VREF_SOURCE VREF_BENCH 0 1.2
RREF VREF_BENCH VREF 20

* Comparator tail diode stand-in
Xtail_load TAIL_LOAD TAIL_LOAD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
VTAIL_METER TAIL_LOAD ITAIL 0

* Trim block at mid code as the ITRIM load
* Outputs sit at the preamplifier output level, slow, fast and typical in that order.
.param vout = {vdd < 1.7 ? 0.78 : vdd > 1.9 ? 0.69 : 0.74}
VOUTP OUTP 0 {vout}
VOUTN OUTN 0 {vout}
VT6 T6 0 {vdd}
RT6 T6 TRIM6 100
RT5 0 TRIM5 100
RT4 0 TRIM4 100
RT3 0 TRIM3 100
RT2 0 TRIM2 100
RT1 0 TRIM1 100
RT0 0 TRIM0 100
RCENTRE 0 CENTRE 100
VTRIM_METER TRIM_LOAD ITRIM 0

* Top-plate reset charge, 5 fC taken from VCM at 100 ns
IKICK VCM 0 pulse(0 5u 100n 0.1n 0.1n 0.9n 10u)

Xbias IREF VREF VCM ITAIL ITRIM AVDD 0 gunsar_bias
Xtrim T6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY TRIM_LOAD OUTP OUTN AVDD 0 gunsar_trim
RSTANDBY STANDBY 0 100

.control
set num_threads=1

* Report the operating point
op
let vcm_v = v(vcm)
let itail_ua = i(vtail_meter) * 1e6
let itrim_ua = i(vtrim_meter) * 1e6
let iref_v = v(iref)
let ivref_ua = i(vref_source) * -1e6
let itail_v = v(itail)
let itrim_v = v(itrim)
let tail_margin_mv = (v(itail) - @m.xbias.xtail_1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let trim_margin_mv = (v(itrim) - @m.xbias.xtrim_1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "vcm_v = $&vcm_v"
echo "itail_ua = $&itail_ua"
echo "itrim_ua = $&itrim_ua"
echo "iref_v = $&iref_v"
echo "ivref_ua = $&ivref_ua"
echo "itail_v = $&itail_v"
echo "itrim_v = $&itrim_v"
echo "tail_margin_mv = $&tail_margin_mv"
echo "trim_margin_mv = $&trim_margin_mv"

* Measure the VCM step from one reset charge
tran 0.1n 120n 0 0.2n
linearize v(vcm)
let vcm_kick_uv = (v(vcm)[990] - v(vcm)[1100]) * 1e6
echo "vcm_kick_uv = $&vcm_kick_uv"
.endc
.end
