GUNSAR capacitor DAC settling and transfer
.include spice/gunsar_cdac_drive.spice
.include spice/gunsar_cdac.spice

* supplies and reference
vavdd avdd 0 {vdd}
vref_source vref_source 0 1.2
rref vref_source vref 20

* Stand in for the bias block with 10 kohm and a decoupling capacitor
vcm_source vcm_source 0 0.6
rcm vcm_source vcm 10k
ccm vcm 0 20p

* Hold 0.4123 V differential at 0.6 V common mode
vinp_source vinp_source 0 0.80615
vinn_source vinn_source 0 0.39385
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* Sample for 4 clocks of 62.5 ns, open the top plates at edge 4, leave the
* inputs at its falling edge and connect the D9 trial state at edge 5
vsample sample_source 0 pwl(0 {vdd} 250n {vdd} 251n 0)
vtrack track_source 0 pwl(0 {vdd} 281.25n {vdd} 282.25n 0)
vconnect connect_source 0 pwl(0 0 312.5n 0 313.5n {vdd} 968.75n {vdd} 969.75n 0)

* Move one bit per falling edge, deciding 1 0 1 0 1 0 1 1 1 for D9 to D1
vupp8 upp8_source 0 pwl(0 0 312.5n 0 313.5n {vdd})
vupp7 upp7_source 0 pwl(0 0 406.25n 0 407.25n {vdd} 468.75n {vdd} 469.75n 0)
vupp6 upp6_source 0 pwl(0 0 468.75n 0 469.75n {vdd})
vupp5 upp5_source 0 pwl(0 0 531.25n 0 532.25n {vdd} 593.75n {vdd} 594.75n 0)
vupp4 upp4_source 0 pwl(0 0 593.75n 0 594.75n {vdd})
vupp3 upp3_source 0 pwl(0 0 656.25n 0 657.25n {vdd} 718.75n {vdd} 719.75n 0)
vupp2 upp2_source 0 pwl(0 0 718.75n 0 719.75n {vdd})
vupp1 upp1_source 0 pwl(0 0 781.25n 0 782.25n {vdd})
vupp0 upp0_source 0 pwl(0 0 843.75n 0 844.75n {vdd})
vupn8 upn8_source 0 pwl(0 0 312.5n 0 313.5n {vdd} 406.25n {vdd} 407.25n 0)
vupn7 upn7_source 0 pwl(0 0 406.25n 0 407.25n {vdd})
vupn6 upn6_source 0 pwl(0 0 468.75n 0 469.75n {vdd} 531.25n {vdd} 532.25n 0)
vupn5 upn5_source 0 pwl(0 0 531.25n 0 532.25n {vdd})
vupn4 upn4_source 0 pwl(0 0 593.75n 0 594.75n {vdd} 656.25n {vdd} 657.25n 0)
vupn3 upn3_source 0 pwl(0 0 656.25n 0 657.25n {vdd})
vupn2 upn2_source 0 pwl(0 0 718.75n 0 719.75n {vdd} 781.25n {vdd} 782.25n 0)
vupn1 upn1_source 0 pwl(0 0 781.25n 0 782.25n {vdd} 843.75n {vdd} 844.75n 0)
vupn0 upn0_source 0 pwl(0 0 843.75n 0 844.75n {vdd} 906.25n {vdd} 907.25n 0)

* logic output impedance
rsample sample_source sample 100
rtrack track_source track 100
rconnect connect_source connect 100
rupp8 upp8_source upp8 100
rupp7 upp7_source upp7 100
rupp6 upp6_source upp6 100
rupp5 upp5_source upp5 100
rupp4 upp4_source upp4 100
rupp3 upp3_source upp3 100
rupp2 upp2_source upp2 100
rupp1 upp1_source upp1 100
rupp0 upp0_source upp0 100
rupn8 upn8_source upn8 100
rupn7 upn7_source upn7 100
rupn6 upn6_source upn6 100
rupn5 upn5_source upn5 100
rupn4 upn4_source upn4 100
rupn3 upn3_source upn3 100
rupn2 upn2_source upn2 100
rupn1 upn1_source upn1 100
rupn0 upn0_source upn0 100

* comparator input stand-in
ctopp topp 0 30f
ctopn topn 0 30f

xdrive sample track connect
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0
+ sample_gate sample_dummy p_track_gate_n p_track_gate_p n_track_gate_n n_track_gate_p connect_gate connect_b
+ p8_ref_gate_n p8_ref_gate_p p8_vss_gate_n p8_vss_gate_p
+ p7_ref_gate_n p7_ref_gate_p p7_vss_gate_n p7_vss_gate_p
+ p6_ref_gate_n p6_ref_gate_p p6_vss_gate_n p6_vss_gate_p
+ p5_ref_gate_n p5_ref_gate_p p5_vss_gate_n p5_vss_gate_p
+ p4_ref_gate_n p4_ref_gate_p p4_vss_gate_n p4_vss_gate_p
+ p3_ref_gate_n p3_ref_gate_p p3_vss_gate_n p3_vss_gate_p
+ p2_ref_gate_n p2_ref_gate_p p2_vss_gate_n p2_vss_gate_p
+ p1_ref_gate_n p1_ref_gate_p p1_vss_gate_n p1_vss_gate_p
+ p0_ref_gate_n p0_ref_gate_p p0_vss_gate_n p0_vss_gate_p
+ n8_ref_gate_n n8_ref_gate_p n8_vss_gate_n n8_vss_gate_p
+ n7_ref_gate_n n7_ref_gate_p n7_vss_gate_n n7_vss_gate_p
+ n6_ref_gate_n n6_ref_gate_p n6_vss_gate_n n6_vss_gate_p
+ n5_ref_gate_n n5_ref_gate_p n5_vss_gate_n n5_vss_gate_p
+ n4_ref_gate_n n4_ref_gate_p n4_vss_gate_n n4_vss_gate_p
+ n3_ref_gate_n n3_ref_gate_p n3_vss_gate_n n3_vss_gate_p
+ n2_ref_gate_n n2_ref_gate_p n2_vss_gate_n n2_vss_gate_p
+ n1_ref_gate_n n1_ref_gate_p n1_vss_gate_n n1_vss_gate_p
+ n0_ref_gate_n n0_ref_gate_p n0_vss_gate_n n0_vss_gate_p
+ avdd 0 gunsar_cdac_drive

xdut vinp vinn vref vcm topp topn
+ sample_gate sample_dummy p_track_gate_n p_track_gate_p n_track_gate_n n_track_gate_p connect_gate connect_b
+ p8_ref_gate_n p8_ref_gate_p p8_vss_gate_n p8_vss_gate_p
+ p7_ref_gate_n p7_ref_gate_p p7_vss_gate_n p7_vss_gate_p
+ p6_ref_gate_n p6_ref_gate_p p6_vss_gate_n p6_vss_gate_p
+ p5_ref_gate_n p5_ref_gate_p p5_vss_gate_n p5_vss_gate_p
+ p4_ref_gate_n p4_ref_gate_p p4_vss_gate_n p4_vss_gate_p
+ p3_ref_gate_n p3_ref_gate_p p3_vss_gate_n p3_vss_gate_p
+ p2_ref_gate_n p2_ref_gate_p p2_vss_gate_n p2_vss_gate_p
+ p1_ref_gate_n p1_ref_gate_p p1_vss_gate_n p1_vss_gate_p
+ p0_ref_gate_n p0_ref_gate_p p0_vss_gate_n p0_vss_gate_p
+ n8_ref_gate_n n8_ref_gate_p n8_vss_gate_n n8_vss_gate_p
+ n7_ref_gate_n n7_ref_gate_p n7_vss_gate_n n7_vss_gate_p
+ n6_ref_gate_n n6_ref_gate_p n6_vss_gate_n n6_vss_gate_p
+ n5_ref_gate_n n5_ref_gate_p n5_vss_gate_n n5_vss_gate_p
+ n4_ref_gate_n n4_ref_gate_p n4_vss_gate_n n4_vss_gate_p
+ n3_ref_gate_n n3_ref_gate_p n3_vss_gate_n n3_vss_gate_p
+ n2_ref_gate_n n2_ref_gate_p n2_vss_gate_n n2_vss_gate_p
+ n1_ref_gate_n n1_ref_gate_p n1_vss_gate_n n1_vss_gate_p
+ n0_ref_gate_n n0_ref_gate_p n0_vss_gate_n n0_vss_gate_p
+ avdd 0 gunsar_cdac

.control
set num_threads=1
save v(topp) v(topn) v(vcm)
+ v(n8_ref_gate_p) v(n8_ref_gate_n) v(n8_vss_gate_p) v(n8_vss_gate_n)
+ v(p6_ref_gate_p) v(p6_ref_gate_n) v(p6_vss_gate_p) v(p6_vss_gate_n)
tran 0.05n 990n 0 0.25n
echo "settling run done"
let lsb = 2.4/1024

* Report what the top switches leave on the plates once they open
meas tran held_p find v(topp) at=275n
meas tran held_n find v(topn) at=275n
meas tran held_cm find v(vcm) at=275n
let shift_common = ((held_p + held_n)/2 - held_cm)*1e3
let shift_difference = (held_n - held_p)/lsb
echo "after sampling: common mode $&shift_common mV, difference $&shift_difference LSB"
let diff = v(topn) - v(topp)

* Report the gaps between reference and ground switches in both directions,
* taking an NMOS as on above 0.4 V and a PMOS as on below 0.9 V on its gate
let gap = vector(4)
meas tran ref_off when v(n8_ref_gate_p)=0.9 rise=1 from=400n
meas tran vss_on when v(n8_vss_gate_n)=0.4 rise=1 from=400n
let gap[0] = (vss_on - ref_off)*1e9
meas tran vss_on when v(n8_vss_gate_p)=0.9 fall=1 from=400n
let gap[1] = (vss_on - ref_off)*1e9
meas tran vss_off when v(p6_vss_gate_n)=0.4 fall=1 from=460n
meas tran ref_on when v(p6_ref_gate_p)=0.9 fall=1 from=460n
let gap[2] = (ref_on - vss_off)*1e9
meas tran ref_on when v(p6_ref_gate_n)=0.4 rise=1 from=460n
let gap[3] = (ref_on - vss_off)*1e9
let gap_down = vecmin(gap[0,1])
let gap_up = vecmin(gap[2,3])
echo "break before make: reference to ground $&gap_down ns, ground to reference $&gap_up ns"

* Fit one time constant to each first step, from the first 50 % crossing of the
* error to its last 0.5 % crossing, because an overshoot hides a plain tail fit
meas tran p_before find v(topp) at=312n
meas tran p_final find v(topp) at=400n
meas tran n_before find v(topn) at=312n
meas tran n_final find v(topn) at=400n
let error_p = abs((v(topp) - p_final)/(p_final - p_before))
let error_n = abs((v(topn) - n_final)/(n_final - n_before))
meas tran p_half when error_p=0.5 cross=1 from=312n
meas tran p_settled when error_p=0.005 cross=last from=312n to=400n
meas tran n_half when error_n=0.5 cross=1 from=312n
meas tran n_settled when error_n=0.005 cross=last from=312n to=400n
let tau_p = (p_settled - p_half)/ln(100)*1e9
let tau_n = (n_settled - n_half)/ln(100)*1e9
echo "first-step time constant: side P $&tau_p ns, side N $&tau_n ns"

* Read each top plate 27 ns after the first step against its settled value
meas tran p_early find v(topp) at=340n
meas tran n_early find v(topn) at=340n
let settle = vector(11)
let settle[0] = abs(p_early - p_final)/lsb
let settle[1] = abs(n_early - n_final)/lsb

* Read the difference 27 ns after each bit move against the decision instant
let k = 0
while k < 9
  let t_early = 433.75e-9 + k*62.5e-9
  let t_decision = 437.5e-9 + k*62.5e-9
  meas tran diff_early find diff at=$&t_early
  meas tran diff_decision find diff at=$&t_decision
  let settle[k + 2] = abs(diff_early - diff_decision)/lsb
  let k = k + 1
end
let first_p = settle[0]
let first_n = settle[1]
echo "error 27 ns after the first step: side P $&first_p LSB, side N $&first_n LSB"

* Compare the difference at each decision with the charge-redistribution ideal
let ideal = vector(10)
let ideal[0] = 0.4123
let ideal[1] = -0.1877
let ideal[2] = 0.1123
let ideal[3] = -0.0377
let ideal[4] = 0.0373
let ideal[5] = -0.0002
let ideal[6] = 0.01855
let ideal[7] = 0.009175
let ideal[8] = 0.0044875
let ideal[9] = 0.00214375
let measured = vector(10)
let k = 0
while k < 10
  let t_decision = 375e-9 + k*62.5e-9
  meas tran diff_decision find diff at=$&t_decision
  let measured[k] = diff_decision
  let k = k + 1
end

* Remove the attenuation of the top-plate parasitics as one fitted gain
let gain = mean(measured*ideal)/mean(ideal*ideal)
let transfer = abs(measured/gain - ideal)/lsb
echo "array gain $&gain"
let k = 0
while k < 10
  let residual = transfer[k]
  let m = measured[k]
  let expected = ideal[k]
  echo "decision $&k: measured $&m ideal $&expected error $&residual LSB"
  let k = k + 1
end

let taus = vector(2)
let taus[0] = tau_p
let taus[1] = tau_n
let tau_dac_ns = vecmax(taus)
let settle_error_lsb = vecmax(settle)
let transfer_error_lsb = vecmax(transfer)
echo "tau_dac_ns = $&tau_dac_ns"
echo "settle_error_lsb = $&settle_error_lsb"
echo "transfer_error_lsb = $&transfer_error_lsb"
.endc
.end
