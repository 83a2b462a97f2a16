GUNSAR model parameters of the preamplifier, noise and offset trim

* Supplies, reference and bias current
Vavdd avdd 0 {vdd}
Vref vref_source 0 1.2
Rref vref_source vref 20
Iref 0 iref 10u

* Differential input about VCM, through noiseless resistors so that .noise sees the blocks alone
* The servo drives the input from the preamplifier outputs until they balance, and its
* gain of 1e4 leaves under 2 uV of input error at the ends of the trim range. It adds
* nothing while the outputs are held at one level.
Eservo servo 0 trimn trimp 1e4
Vdiff vd servo dc 0 ac 1
Btp inp_source 0 V = v(vcm) + 0.5*v(vd)
Btn inn_source 0 V = v(vcm) - 0.5*v(vd)
Rtp inp_source inp 1k noisy=0
Rtn inn_source inn 1k noisy=0
Ctp inp 0 4.75p
Ctn inn 0 4.75p

* Hold both preamplifier outputs at one level for the sweeps, open until then
Vhold_p hold_p 0 0.7
Vhold_n hold_n 0 0.7
Rhold_p hold_p trimp 1e12
Rhold_n hold_n trimn 1e12

* Latch in reset
Vclk clk_source 0 0
Ven en_source 0 0
Rclk clk_source clk 50
Ren en_source en 100

* Trim code from the swept level of Vcode, bit by bit
Vcode code 0 64
Btrim6 trim6_source 0 V = {vdd} * (floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
Btrim5 trim5_source 0 V = {vdd} * (floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
Btrim4 trim4_source 0 V = {vdd} * (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Btrim3 trim3_source 0 V = {vdd} * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Btrim2 trim2_source 0 V = {vdd} * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Btrim1 trim1_source 0 V = {vdd} * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Btrim0 trim0_source 0 V = {vdd} * (floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
Vcentre centre_source 0 0
Rtrim6 trim6_source trim6 100
Rtrim5 trim5_source trim5 100
Rtrim4 trim4_source trim4 100
Rtrim3 trim3_source trim3 100
Rtrim2 trim2_source trim2 100
Rtrim1 trim1_source trim1 100
Rtrim0 trim0_source trim0 100
Rcentre centre_source centre 100

* Blocks, connected as at the top level
xcmp inp inn clk en standby trimp trimn itail dout avdd 0 gunsar_comparator
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 centre standby itrim trimp trimn avdd 0 gunsar_trim
xbias iref vref vcm itail itrim avdd 0 gunsar_bias
rstandby standby 0 100
Cw_trimp trimp 0 10f
Cw_trimn trimn 0 10f
Cw_clk clk 0 15f
Cw_dout dout 0 10f

* Give every node 10 Gohm to ground, because the midpoints of the trim decoder's gate stacks
* float at DC and each operating point otherwise fell back to gmin stepping. The unit trim
* cells lose about 0.1 nA to it, 0.03 % of Iu. KLU stays off, since it breaks .noise.
.option rshunt=1e10
.csparam vdd={vdd}

.control
set num_threads=1
set high = "$&vdd"

* Balance at mid-code, the centring cell off and then on
op
let balance = v(vd)
let level = v(trimp)
set balance = "$&balance"
set level = "$&level"
echo "balance 64 0 $balance $level" > comparator.txt
alter vcentre dc = $high
op
let balance = v(vd)
let centre_level = v(trimp)
echo "balance 64 1 $&balance $&centre_level" >> comparator.txt
alter vcentre dc = 0

* Open the servo at the mid-code balance and take the output noise, latch in reset
* ngspice has no periodic noise analysis, so this is an estimate. It integrates from 244 Hz,
* the inverse of a 4096-conversion record, to 10 GHz, far past the output pole near 200 MHz
* that sets the bandwidth.
alter eservo gain = 0
alter vdiff dc = $balance
noise v(trimn, trimp) vdiff dec 20 244 10e9
echo "output_noise $&onoise_total" >> comparator.txt
ac lin 1 244 244
let gain = mag(v(trimn) - v(trimp))
echo "gain $&gain" >> comparator.txt

* Hold the outputs at the mid-code level and sweep the code, then the input over the trim range
* The pair and the trim cells then feed the holding sources independently, so the balance
* of any code follows from the two sweeps.
alter vhold_p dc = $level
alter vhold_n dc = $level
alter rhold_p = 1m
alter rhold_n = 1m
dc vcode 0 127 1
let difference = i(vhold_p) - i(vhold_n)
wrdata comparator_codes.txt difference
alter vcode dc = 64
dc vdiff -0.15 0.15 3m
let difference = i(vhold_p) - i(vhold_n)
wrdata comparator_input.txt difference
echo "model comparator runs done"
.endc
.end
