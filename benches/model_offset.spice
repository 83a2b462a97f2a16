GUNSAR model parameters of the comparator, offset before trim

* The bench writes the preamplifier's balance at mid-code and the search step here.
.include offset_inputs.spice

* Threshold search in co-simulation, compiled by the bench into the run folder
.model search_cosim_model d_cosim simulation="ivlng" sim_args=["threshold_search.vvp"]

* Supplies, reference and bias current
Vavdd avdd 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 20
Iref 0 iref 10u

* Clock with real edges, rising at 10 ns + k * 62.5 ns, and the search from the third edge
* Started on the first edge, the search decided its first trial before the inputs had settled.
Vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n 30.25n 62.5n)
Rclk clk_source clk 50
Vsearch search_source 0 pwl(0 0 100n 0 101n {dvdd})
Rsearch search_source search 50
Ven en_source 0 {vdd}
Ren en_source en 100

* Differential input from the search code about the balance, through the top plates' capacitance
Bsearch vd 0 V = {step}/{dvdd} * (512*v(l9) + 256*v(l8) + 128*v(l7) + 64*v(l6) + 32*v(l5)
+ + 16*v(l4) + 8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0)) - {512*step} + {balance}
Btp inp_source 0 V = v(vcm) + 0.5*v(vd)
Btn inn_source 0 V = v(vcm) - 0.5*v(vd)
Rtp inp_source inp 1k
Rtn inn_source inn 1k
Ctp inp 0 4.75p
Ctn inn 0 4.75p

* Trim at mid-code, centring cell off
Vtrim6 trim6_source 0 {vdd}
Rtrim6 trim6_source trim6 100
Rtrim5 0 trim5 100
Rtrim4 0 trim4 100
Rtrim3 0 trim3 100
Rtrim2 0 trim2 100
Rtrim1 0 trim1 100
Rtrim0 0 trim0 100
Rcentre 0 centre 100

* Blocks, connected as at the top level
xcmp inp inn clk en standby trimp trimn itail dout avdd 0 gunsar_comparator
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 centre standby itrim trimp trimn avdd 0 gunsar_trim
xbias iref vref vcm itail itrim avdd 0 gunsar_bias
rstandby standby 0 100
Cw_trimp trimp 0 10f
Cw_trimn trimn 0 10f
Cw_clk clk 0 15f
Cw_dout dout 0 10f

* Search logic, each output into the search DAC
.model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.5n t_fall=0.5n)
Ain [clk dout search] [d_clk d_dout d_search] logic_in
Asearch [d_clk d_dout d_search] [d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0] search_cosim_model
Aout [d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0] [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] logic_out

* Integrate with Gear's method, because the trapezoidal rule gave wrong latch decisions with
* 100 mV on the preamplifier outputs at a 1 ns step limit. Bypass skips the trim cells, which
* sit still, and saves about a quarter of the run.
.option rshunt=1e10 method=gear bypass=1

.control
set num_threads=1
save v(dout)
tran 0.5n 760n 0 5n
echo "model offset run done"
.endc
.end
