comparator step response after a large opposite input
.include spice/gunsar_comparator.spice

* supplies
VA AVDD 0 {vdd}

* bias and trim stand-ins
* The trim block loads each preamplifier output with 40 fF at mid-code, wiring included
* (trim_steps at typical), and its currents are split evenly here, so that the small inputs
* below are not shifted by the quarter-step residual of a real trim code.
ITAIL ITAIL 0 10u
.param trim_imbalance=0 input_offset=0
ITRIMP AVDD TRIMP {28u + trim_imbalance/2}
ITRIMN AVDD TRIMN {28u - trim_imbalance/2}
CTRIMP TRIMP 0 40f
CTRIMN TRIMN 0 40f

* clock and enable
* Rising edges at 31.25 + k * 62.5 ns. EN moves only while CLK is low, and it is low for
* the fifth edge (281.25 ns) only, which must leave DOUT alone.
VCLK CLKS 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
RCLK CLKS CLK 200
VEN ENS 0 pwl(0 0 10n 0 11n {vdd} 250n {vdd} 251n 0 312.5n 0 313.5n {vdd})
REN ENS EN 200

* inputs through a capacitive source
* The differential input is -0.6 V at the first firing, +0.6 mV at the second,
* +0.6 V at the third and -0.6 mV at the fourth. Each small input starts 27 ns
* before its firing. A large positive input follows for the fifth and sixth edges.
* The DC value balances the inputs for the AC run.
.param vcm=0.6 big=0.3 small=0.3m
VINP INPS 0 dc {vcm} ac 0.5 pwl(0 {vcm-big} 66.75n {vcm-big} 67.75n {vcm+small} 125n {vcm+small} 126n {vcm+big}
+ 191.75n {vcm+big} 192.75n {vcm-small} 250n {vcm-small} 251n {vcm+big})
VINN INNS 0 dc {vcm} ac 0.5 180 pwl(0 {vcm+big} 66.75n {vcm+big} 67.75n {vcm-small} 125n {vcm-small} 126n {vcm-big}
+ 191.75n {vcm-big} 192.75n {vcm+small} 250n {vcm+small} 251n {vcm-big})
VOFFSET INPS INPO {input_offset}
RINP INPO INP 100
CINP INP 0 4p
RINN INNS INN 100
CINN INN 0 4p

XCOMP INP INN CLK EN STANDBY TRIMP TRIMN ITAIL DOUT AVDD 0 gunsar_comparator
RSTANDBY STANDBY 0 200

* logic input plus wire
CLOAD DOUT 0 25f

.control
set num_threads=1
save inp inn trimp trimn clk dout avdd

* preamp gain and pole, measured pin to pin with the latch in reset
op
ac dec 40 1e4 1e10
let hdiff = mag((v(trimp) - v(trimn)) / (v(inp) - v(inn)))
meas ac gain0 find hdiff at=1e5
let hcut = gain0 / sqrt(2)
meas ac fcut when hdiff=hcut fall=1
let tau_ns = 1e9 / (2 * pi * fcut)
set gain_ac = "$&gain0"
echo "preamp_gain = $gain_ac"
echo "preamp_tau_ns = $&tau_ns"

* small input after a large opposite one
* The preamp output just before each small-input firing, divided by the gain, is the input
* that the latch sees (+-0.6 mV when the step has settled).
tran 0.05n 360n
let half = v(avdd)[0] / 2
meas tran t_clk2 when v(clk)=half rise=2
meas tran t_up when v(dout)=half rise=1 from=93n
meas tran t_clk4 when v(clk)=half rise=4
meas tran t_down when v(dout)=half fall=1 from=218n
let vout = v(trimp) - v(trimn)
meas tran out2 find vout at=93.5n
meas tran out4 find vout at=218.5n
meas tran d1 find v(dout) at=90n
meas tran d2 find v(dout) at=150n
meas tran d3 find v(dout) at=215n
meas tran d4 find v(dout) at=240n
meas tran d5 find v(dout) at=310n
meas tran d6 find v(dout) at=355n
let rise_ns = (t_up - t_clk2) * 1e9
let fall_ns = (t_down - t_clk4) * 1e9
let decision = rise_ns
if fall_ns gt rise_ns
  let decision = fall_ns
end
let correct = (d1 lt half) * (d2 gt half) * (d3 gt half) * (d4 lt half) * (rise_ns gt 0) * (rise_ns lt 31) * (fall_ns gt 0) * (fall_ns lt 31)
let settled2 = 1000 * out2 / $gain_ac
let settled4 = 1000 * out4 / $gain_ac
echo "input_seen_rise_mv = $&settled2"
echo "input_seen_fall_mv = $&settled4"
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision"
echo "small_after_large_ok = $&correct"
let held = (d5 lt half) * (d6 gt half)
echo "enable_hold_ok = $&held"
.endc
.end
