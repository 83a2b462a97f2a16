GUNSAR drawn DAC levels
.include spice/gunsar_cdac_drive.spice
.include spice/gunsar_cdac.spice
.include spice/gunsar_comparator.spice

* Eight code centres within 90 % of full scale, as in the converter bench
.param lsb=2.34375m
.param vd0={-451.5*lsb} vd1={-321.5*lsb} vd2={-191.5*lsb} vd3={-61.5*lsb}
.param vd4={68.5*lsb} vd5={198.5*lsb} vd6={328.5*lsb} vd7={452.5*lsb}

* supplies and reference
vavdd avdd 0 {vdd}
vref_source vref_source 0 1.2
rref vref_source vref 20

* Stand in for the bias block with 10 kohm and a decoupling capacitor
vcm_source vcm_source 0 0.6
rcm vcm_source vcm 10k
ccm vcm 0 20p

* Step the input to the next level 5 ns into each 500 ns frame. The ninth
* frame samples zero for the attenuation measurement.
vinp_source vinp_source 0 pwl(0 {0.6+vd0/2} 505n {0.6+vd0/2} 510n {0.6+vd1/2} 1005n {0.6+vd1/2}
+ 1010n {0.6+vd2/2} 1505n {0.6+vd2/2} 1510n {0.6+vd3/2} 2005n {0.6+vd3/2}
+ 2010n {0.6+vd4/2} 2505n {0.6+vd4/2} 2510n {0.6+vd5/2} 3005n {0.6+vd5/2}
+ 3010n {0.6+vd6/2} 3505n {0.6+vd6/2} 3510n {0.6+vd7/2} 4005n {0.6+vd7/2}
+ 4010n 0.6)
vinn_source vinn_source 0 pwl(0 {0.6-vd0/2} 505n {0.6-vd0/2} 510n {0.6-vd1/2} 1005n {0.6-vd1/2}
+ 1010n {0.6-vd2/2} 1505n {0.6-vd2/2} 1510n {0.6-vd3/2} 2005n {0.6-vd3/2}
+ 2010n {0.6-vd4/2} 2505n {0.6-vd4/2} 2510n {0.6-vd5/2} 3005n {0.6-vd5/2}
+ 3010n {0.6-vd6/2} 3505n {0.6-vd6/2} 3510n {0.6-vd7/2} 4005n {0.6-vd7/2}
+ 4010n 0.6)
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* Sample for 250 ns, open the top plates, leave the inputs at 281.25 ns and
* connect the code at 312.5 ns, as the converter does for its first trial
vsample sample_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vtrack track_source 0 pulse(0 {vdd} 0 1n 1n 280.25n 500n)
vconnect connect_source 0 pulse(0 {vdd} 312.5n 1n 1n 176.5n 500n)

* Set bits 9 to 1 of each ideal code on side P and their complement on side N
* 290 ns into the frame. In the ninth frame every bit of P is low and every
* bit of N high, and both sides flip at 410 ns.
vupp8 upp8_source 0 pwl(0 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4410n 0 4411n {vdd})
vupp7 upp7_source 0 pwl(0 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4410n 0 4411n {vdd})
vupp6 upp6_source 0 pwl(0 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4410n 0 4411n {vdd})
vupp5 upp5_source 0 pwl(0 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4410n 0 4411n {vdd})
vupp4 upp4_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 4410n 0 4411n {vdd})
vupp3 upp3_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 4410n 0 4411n {vdd})
vupp2 upp2_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 4410n 0 4411n {vdd})
vupp1 upp1_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4410n 0 4411n {vdd})
vupp0 upp0_source 0 pwl(0 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 4410n 0 4411n {vdd})
vupn8 upn8_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn7 upn7_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn6 upn6_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn5 upn5_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 790n 0 791n {vdd} 994n {vdd}
+ 995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn4 upn4_source 0 pwl(0 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn3 upn3_source 0 pwl(0 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn2 upn2_source 0 pwl(0 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 2790n 0 2791n {vdd} 2994n {vdd}
+ 2995n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn1 upn1_source 0 pwl(0 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 1790n 0 1791n {vdd} 1994n {vdd}
+ 1995n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)
vupn0 upn0_source 0 pwl(0 0 290n 0 291n {vdd} 494n {vdd}
+ 495n 0 1290n 0 1291n {vdd} 1494n {vdd}
+ 1495n 0 2290n 0 2291n {vdd} 2494n {vdd}
+ 2495n 0 3290n 0 3291n {vdd} 3494n {vdd}
+ 3495n 0 3790n 0 3791n {vdd} 3994n {vdd}
+ 3995n 0 4290n 0 4291n {vdd} 4410n {vdd}
+ 4411n 0)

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

* Load the top plates with the comparator, held in reset with its preamplifier
* biased, as between the clocks of a conversion
vclk clk 0 0
itail itail 0 10u
xcmp topn topp clk avdd standby trimp trimn itail dout avdd 0 gunsar_comparator
rstandby standby 0 100

.control
set num_threads=1
save v(topp) v(topn)
tran 0.2n 4.5u 0 1n
echo "levels run done"
let lsb = 2.34375e-3
let diff = v(topn) - v(topp)

* Measure the attenuation of the top plates from the full swing of the
* ninth frame, where bits 9 to 1 of both sides move together by 1022 LSB
meas tran swing_low find diff at=4.4u
meas tran swing_high find diff at=4.48u
let attenuation = (swing_low - swing_high)/(1022*lsb)
echo "top-plate attenuation $&attenuation"

* Refer each residue to the input and compare it with the ideal, which is
* half an LSB below zero for an even code
let codes = vector(8)
let codes[0] = 60
let codes[1] = 190
let codes[2] = 320
let codes[3] = 450
let codes[4] = 580
let codes[5] = 710
let codes[6] = 840
let codes[7] = 964
let error = vector(8)
let k = 0
while k < 8
  let t_read = k*500e-9 + 470e-9
  meas tran residue find diff at=$&t_read
  let code = codes[k]
  let half = floor(code/2)
  let ideal = (code - 511.5) - (2*half - 511)
  let referred = residue/attenuation/lsb
  let error[k] = referred - ideal
  let e = error[k]
  echo "code $&code: residue $&referred LSB, ideal $&ideal LSB, error $&e LSB"
  let k = k + 1
end
let error_lsb = vecmax(abs(error))
echo "error_lsb = $&error_lsb"
.endc
.end
