GUNSAR model parameters of the top-plate switch's charge injection

* The top-plate switches open at t_open, and the plates are read before and after it.
.param t_open=20n
.csparam t_open={t_open}

* Supplies, reference and bias current
Vavdd avdd 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 20
Iref 0 iref 10u

* Inputs through their source resistance
Vinp vinp_source 0 0.6
Vinn vinn_source 0 0.6
Rinp vinp_source vinp 100
Rinn vinn_source vinn 100

* Engine outputs as static levels through their output resistance
Vsample sample_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open+0.5n} 0)
Vtrack track_source 0 0
Vconnect connect_source 0 {vdd}
Rsample sample_source sample 100
Rtrack track_source track 100
Rconnect connect_source connect 100
Vupp8 upp8_source 0 0
Vupp7 upp7_source 0 0
Vupp6 upp6_source 0 0
Vupp5 upp5_source 0 0
Vupp4 upp4_source 0 0
Vupp3 upp3_source 0 0
Vupp2 upp2_source 0 0
Vupp1 upp1_source 0 0
Vupp0 upp0_source 0 0
Vupn8 upn8_source 0 0
Vupn7 upn7_source 0 0
Vupn6 upn6_source 0 0
Vupn5 upn5_source 0 0
Vupn4 upn4_source 0 0
Vupn3 upn3_source 0 0
Vupn2 upn2_source 0 0
Vupn1 upn1_source 0 0
Vupn0 upn0_source 0 0
Rupp8 upp8_source upp8 100
Rupp7 upp7_source upp7 100
Rupp6 upp6_source upp6 100
Rupp5 upp5_source upp5 100
Rupp4 upp4_source upp4 100
Rupp3 upp3_source upp3 100
Rupp2 upp2_source upp2 100
Rupp1 upp1_source upp1 100
Rupp0 upp0_source upp0 100
Rupn8 upn8_source upn8 100
Rupn7 upn7_source upn7 100
Rupn6 upn6_source upn6 100
Rupn5 upn5_source upn5 100
Rupn4 upn4_source upn4 100
Rupn3 upn3_source upn3 100
Rupn2 upn2_source upn2 100
Rupn1 upn1_source upn1 100
Rupn0 upn0_source upn0 100

* Comparator in reset, trim at mid-code with the centring cell on, as after calibration
Vclk clk_source 0 0
Ven en_source 0 0
Rclk clk_source clk 50
Ren en_source en 100
Vtrim6 trim6 0 {vdd}
Rtrim5 0 trim5 100
Rtrim4 0 trim4 100
Rtrim3 0 trim3 100
Rtrim2 0 trim2 100
Rtrim1 0 trim1 100
Rtrim0 0 trim0 100
Vcentre centre 0 {vdd}

* Blocks, connected as at the top level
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

xdac vinp vinn vref vcm topp topn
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

xcmp topn topp clk en standby trimp trimn itail dout avdd 0 gunsar_comparator
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 centre standby itrim trimp trimn avdd 0 gunsar_trim
xbias iref vref vcm itail itrim avdd 0 gunsar_bias
rstandby standby 0 100

* Estimated wire loads between the blocks, as at the top level
Cw_topp topp 0 20f
Cw_topn topn 0 20f
Cw_vcm vcm 0 30f
Cw_trimp trimp 0 10f
Cw_trimn trimn 0 10f
Cw_clk clk 0 15f
Cw_dout dout 0 10f

.option klu
.csparam vdd={vdd}

.control
set num_threads=1
set high = "$&vdd"
let before = $&t_open - 1n
let after = $&t_open + 25n

* Search: bottom plates on the D9 trial state of both sides, reference switches closed
alter vupp8 dc = $high
alter vupn8 dc = $high
tran 0.1n 50n 0 0.5n
let difference = v(topn) - v(topp)
meas tran open_before find difference at=$&before
meas tran open_after find difference at=$&after
let step = open_after - open_before
echo "search $&step" > injection.txt
alter vupp8 dc = 0
alter vupn8 dc = 0

* Conversion: bottom plates on the inputs, CONNECT rising as the top plates open
alter vtrack dc = $high
* The vector repeats t_open, since a control block cannot put a parameter into one.
alter vconnect dc = 0
alter @vconnect[pwl] = [ 0 0 20n 0 20.5n $high ]
foreach input -1.0 -0.5 0 0.5 1.0
  let positive = 0.6 + $input / 2
  let negative = 0.6 - $input / 2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran 0.1n 50n 0 0.5n
  let difference = v(topn) - v(topp)
  meas tran open_before find difference at=$&before
  meas tran open_after find difference at=$&after
  let step = open_after - open_before
  echo "sample $input $&step" >> injection.txt
end
echo "model injection runs done"
.endc
.end
