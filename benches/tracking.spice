GUNSAR sampling network tracking delay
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

* Ramp VINP at 3.3 mV/ns, the steepest slope of the full-scale tone, and mirror VINN
vinp_source vinp_source 0 pwl(0 0 50n 0 413.64n 1.2 500n 1.2)
vinn_source vinn_source 0 pwl(0 1.2 50n 1.2 413.64n 0 500n 0)
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* Hold the array in tracking
vsample sample_source 0 {vdd}
vtrack track_source 0 {vdd}
rsample sample_source sample 100
rtrack track_source track 100

* comparator input stand-in
ctopp topp 0 30f
ctopn topn 0 30f

xdrive sample track 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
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
save v(vinp_source) v(vinn_source) v(vcm) v(topp) v(topn)
+ v(xdut.botp8) v(xdut.botp7) v(xdut.botp6) v(xdut.botp5) v(xdut.botp4)
+ v(xdut.botp3) v(xdut.botp2) v(xdut.botp1) v(xdut.botp0) v(xdut.botpd)
+ v(xdut.botn8) v(xdut.botn7) v(xdut.botn6) v(xdut.botn5) v(xdut.botn4)
+ v(xdut.botn3) v(xdut.botn2) v(xdut.botn1) v(xdut.botn0) v(xdut.botnd)
tran 0.05n 420n 0 0.2n
echo "tracking run done"

* Form the voltage that each side would hold if sampled now
let held_p = (256*v(xdut.botp8) + 128*v(xdut.botp7) + 64*v(xdut.botp6) + 32*v(xdut.botp5) + 16*v(xdut.botp4) + 8*v(xdut.botp3) + 4*v(xdut.botp2) + 2*v(xdut.botp1) + v(xdut.botp0) + v(xdut.botpd))/512 - v(topp) + v(vcm)
let held_n = (256*v(xdut.botn8) + 128*v(xdut.botn7) + 64*v(xdut.botn6) + 32*v(xdut.botn5) + 16*v(xdut.botn4) + 8*v(xdut.botn3) + 4*v(xdut.botn2) + 2*v(xdut.botn1) + v(xdut.botn0) + v(xdut.botnd))/512 - v(topn) + v(vcm)
let source_p = v(vinp_source)
let source_n = v(vinn_source)

* Read the lag at twelve levels on both sides
let delay = vector(24)
let k = 0
while k < 12
  let level = 0.05 + 0.1*k
  meas tran t_source when source_p=$&level rise=1
  meas tran t_held when held_p=$&level rise=1
  let delay_p = (t_held - t_source)*1e9
  meas tran t_source when source_n=$&level fall=1
  meas tran t_held when held_n=$&level fall=1
  let delay_n = (t_held - t_source)*1e9
  let delay[2*k] = delay_p
  let delay[2*k + 1] = delay_n
  echo "level $&level V: side P $&delay_p ns, side N $&delay_n ns"
  let k = k + 1
end

let delay_min_ns = vecmin(delay)
let delay_max_ns = vecmax(delay)
let delay_spread_ns = delay_max_ns - delay_min_ns
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "delay_spread_ns = $&delay_spread_ns"
.endc
.end
