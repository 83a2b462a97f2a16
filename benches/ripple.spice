* GUNSAR supply ripple

* Edges on the rising clock edges, then shifted by a tenth of a clock
.param off1=0 off2=6.25n off3=0 off4=0
.include benches/gunsar_ripple.spice

.option klu

.control
set num_threads=1
save v(dout)
* Let the step grow to 10 ns between clock edges, since the print step would cap it at 2 ns.
tran 2n 26.12u 0 10n

* Stimulus for the measurement script
let t1 = t_conv0 + t_set
let t2 = t_conv0 + 2 * t_set
let t3 = t_conv0 + 3 * t_set
echo "lsb 2.34375e-3" > stimulus.txt
echo "window clean $&t_conv0 $&t1" >> stimulus.txt
echo "window on_clock $&t1 $&t2" >> stimulus.txt
echo "window shifted $&t2 $&t3" >> stimulus.txt
.endc
.end
