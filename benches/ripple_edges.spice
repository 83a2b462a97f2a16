* GUNSAR supply ripple, edges before the deciding clocks

* An edge 2 ns before the latch fires at clocks 6 and 14, then at clock 15, each in both polarities
.param off1=23n off2=73n off3=35.5n off4=85.5n
.include benches/gunsar_ripple.spice

.option klu

.control
set num_threads=1
save v(dout)
* Let the step grow to 10 ns between clock edges, since the print step would cap it at 2 ns.
tran 2n 42.12u 0 10n

* Stimulus for the measurement script
let t1 = t_conv0 + t_set
let t2 = t_conv0 + 2 * t_set
let t3 = t_conv0 + 3 * t_set
let t4 = t_conv0 + 4 * t_set
let t5 = t_conv0 + 5 * t_set
echo "lsb 2.34375e-3" > stimulus.txt
echo "window clean $&t_conv0 $&t1" >> stimulus.txt
echo "window falling_d9_d1 $&t1 $&t2" >> stimulus.txt
echo "window rising_d9_d1 $&t2 $&t3" >> stimulus.txt
echo "window rising_d0 $&t3 $&t4" >> stimulus.txt
echo "window falling_d0 $&t4 $&t5" >> stimulus.txt
.endc
.end
