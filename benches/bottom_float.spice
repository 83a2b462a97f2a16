* GUNSAR bottom plates while they float

.include benches/gunsar_harness.spice
.include benches/gunsar_continuous.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* Convert with VINP at 0 V and VINN at 1.2 V, then with them swapped
Vavdd AVDD_SRC 0 {vdd}
Vinp VINP_SRC 0 pwl(0 0 2.8855u 0 2.8905u 1.2)
Vinn VINN_SRC 0 pwl(0 1.2 2.8855u 1.2 2.8905u 0)

.csparam logic_half={dvdd/2}

.option klu

.control
set num_threads=1
save v(track) v(xadc.connect_gate)
+ v(xadc.xdac.botp8) v(xadc.xdac.botp7) v(xadc.xdac.botp6) v(xadc.xdac.botp5) v(xadc.xdac.botp4)
+ v(xadc.xdac.botp3) v(xadc.xdac.botp2) v(xadc.xdac.botp1) v(xadc.xdac.botp0) v(xadc.xdac.botpd)
+ v(xadc.xdac.botn8) v(xadc.xdac.botn7) v(xadc.xdac.botn6) v(xadc.xdac.botn5) v(xadc.xdac.botn4)
+ v(xadc.xdac.botn3) v(xadc.xdac.botn2) v(xadc.xdac.botn1) v(xadc.xdac.botn0) v(xadc.xdac.botnd)
tran 0.5n 4.2u 2u

* Find each float, from TRACK falling to the DAC's own connect gate rising
meas tran leave0 when v(track)=$&logic_half fall=1 from=2.1u
meas tran take0 when v(xadc.connect_gate)=$&logic_half rise=1 from=$&leave0
meas tran leave1 when v(track)=$&logic_half fall=1 from=3.1u
meas tran take1 when v(xadc.connect_gate)=$&logic_half rise=1 from=$&leave1
let float0_ns = (take0 - leave0) * 1e9
let float1_ns = (take1 - leave1) * 1e9
echo "float0_ns = $&float0_ns"
echo "float1_ns = $&float1_ns"

* Report the lowest and highest voltage of every plate in the half clock after TRACK falls
let stop0 = leave0 + 31e-9
let stop1 = leave1 + 31e-9
foreach side p n
  let low0 = vector(10)
  let high0 = vector(10)
  let low1 = vector(10)
  let high1 = vector(10)
  let k = 0
  foreach bit 8 7 6 5 4 3 2 1 0 d
    meas tran l0 min v(xadc.xdac.bot$side$bit) from=$&leave0 to=$&stop0
    meas tran h0 max v(xadc.xdac.bot$side$bit) from=$&leave0 to=$&stop0
    meas tran e0 find v(xadc.xdac.bot$side$bit) at=$&take0
    meas tran l1 min v(xadc.xdac.bot$side$bit) from=$&leave1 to=$&stop1
    meas tran h1 max v(xadc.xdac.bot$side$bit) from=$&leave1 to=$&stop1
    meas tran e1 find v(xadc.xdac.bot$side$bit) at=$&take1
    let low0[k] = l0
    let high0[k] = h0
    let low1[k] = l1
    let high1[k] = h1
    echo "bot$side$bit: first $&l0 to $&h0 V, $&e0 V at CONNECT; second $&l1 to $&h1 V, $&e1 V at CONNECT"
    let k = k + 1
  end
  let lowest0_v = vecmin(low0)
  let highest0_v = vecmax(high0)
  let lowest1_v = vecmin(low1)
  let highest1_v = vecmax(high1)
  echo "lowest_first_v_bot$side = $&lowest0_v"
  echo "highest_first_v_bot$side = $&highest0_v"
  echo "lowest_second_v_bot$side = $&lowest1_v"
  echo "highest_second_v_bot$side = $&highest1_v"
end
.endc
.end
