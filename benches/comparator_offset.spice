comparator operating point, noise, supply rejection and current
.include ../spice/gunsar_comparator.spice

* supplies
* VRIPPLE carries the AC stimulus for the supply rejection run.
VA AVDDS 0 {vdd}
VRIPPLE AVDD AVDDS 0 ac 1
VMETER AVDD AVDDC 0

* bias and trim stand-ins
* The trim sources hold a 20 uA imbalance, which cancels about 30 mV of input offset.
.param imbalance=20u
ITAIL ITAIL 0 10u
ITRIMP AVDD TRIMP {28u + imbalance/2}
ITRIMN AVDD TRIMN {28u - imbalance/2}
CTRIMP TRIMP 0 20f
CTRIMN TRIMN 0 20f

* inputs, offset by what the trim cancels
* VOFFSET stands in for the input offset that the trim cancels. VDIFF is the noise input.
VINP INPS 0 0.6
VDIFF INPS INPX 0 ac 0
VOFFSET INPX INPY 0
RINP INPY INP 100
CINP INP 0 4p
VINN INNS 0 0.6
RINN INNS INN 100
CINN INN 0 4p

* clock and enable
* EN is high for 10 of 16 clocks, as in a conversion, and moves only while CLK is low.
VCLK CLKS 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
RCLK CLKS CLK 200
VEN ENS 0 pulse(0 {vdd} 312n 1n 1n 624n 1000n)
REN ENS EN 200

XCOMP INP INN CLK EN STANDBY TRIMP TRIMN ITAIL DOUT AVDDC 0 gunsar_comparator
RSTANDBY STANDBY 0 200
CLOAD DOUT 0 25f

.control
set num_threads=1
save all

* find the offset that the trim imbalance cancels
op
let vout = v(trimp) - v(trimn)
set vout0 = "$&vout"
let v_high = max(v(trimp), v(trimn))
set v_high_raw = "$&v_high"
alter voffset dc = 0.01
op
let vout = v(trimp) - v(trimn)
let gain = ($vout0 - vout) / 0.01
let offset = $vout0 / gain
set gain_dc = "$&gain"
set offset_v = "$&offset"

* refine once, since the pair is not linear over a large offset
alter voffset dc = $offset_v
op
let offset = $offset_v + (v(trimp) - v(trimn)) / $gain_dc
set offset_v = "$&offset"
alter voffset dc = $offset_v
op
let offset_mv = 1000 * $offset_v
let v_diff_mv = 1000 * (v(trimp) - v(trimn))
let v_trimp = v(trimp)
let v_trimn = v(trimn)
let v_tail = v(xcomp.tail)
let v_itail = v(itail)
let gm_ms = 2000 * (@m.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xcomp.xinn1.msky130_fd_pr__pfet_01v8_lvt[gm])
let i_pair_ua = 4e6 * (@m.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomp.xinn1.msky130_fd_pr__pfet_01v8_lvt[id])
let cdb_ff = 4e15 * @m.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt[cdb]
let cgd_ff = 4e15 * @m.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt[cgd]
let cgs_ff = 4e15 * @m.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt[cgs]
echo "gain_dc = $gain_dc"
echo "offset_cancelled_mv = $&offset_mv"
echo "v_diff_mv = $&v_diff_mv"
echo "v_high_untrimmed = $v_high_raw"
echo "v_trimp = $&v_trimp"
echo "v_trimn = $&v_trimn"
echo "v_tail = $&v_tail"
echo "v_itail = $&v_itail"
echo "gm_ms = $&gm_ms"
echo "i_pair_ua = $&i_pair_ua"
echo "cdb_ff = $&cdb_ff"
echo "cgd_ff = $&cgd_ff"
echo "cgs_ff = $&cgs_ff"

* supply rejection at 10 MHz with the offset trimmed out
ac lin 1 10e6 10e6
let to_diff = mag(v(trimp) - v(trimn))
let psrr_db = 20 * log10($gain_dc / (to_diff + 1e-12))
let shift_mv = 1000 * 0.025 * to_diff / $gain_dc
echo "psrr_db = $&psrr_db"
echo "ripple_shift_mv = $&shift_mv"

* preamp noise over the output band
alter vripple ac = 0
alter vdiff ac = 1
noise v(trimp, trimn) vdiff dec 20 1e3 1e10
let noise_uv = 1e6 * onoise_total / $gain_dc
echo "noise_in_uv = $&noise_uv"

* supply current over one conversion, and latch overdrive at a firing
alter vdiff ac = 0
save i(vmeter) trimp trimn avdd xcomp.ltail xcomp.fireb @m.xcomp.xlina.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 0.1n 1312.5n 312.5n
let i_avdd = 1e6 * mean(i(vmeter))
echo "i_avdd_ua = $&i_avdd"
let half = v(avdd)[0] / 2
meas tran t_fire when v(xcomp.fireb)=half fall=1
let overdrive = v(xcomp.ltail) - v(trimn) - abs(@m.xcomp.xlina.msky130_fd_pr__pfet_01v8_lvt[vth])
meas tran od_max max overdrive from=t_fire to=$&t_fire+1n
let latch_overdrive_mv = 1000 * od_max
echo "latch_overdrive_mv = $&latch_overdrive_mv"
.endc
.end
