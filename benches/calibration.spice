* GUNSAR calibration after reset release

.include benches/gunsar_harness.spice
.include benches/gunsar_continuous.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* Supply and a mid-scale input
Vavdd AVDD_SRC 0 {vdd}
Vinp VINP_SRC 0 0.6
Vinn VINN_SRC 0 0.6

.option klu

.control
set num_threads=1
save i(Vavdd)
tran 2n 2.2u
meas tran i_cal avg i(Vavdd) from=0.5u to=2.05u
let i_cal_ua = -i_cal * 1e6
echo "i_cal_ua = $&i_cal_ua"
.endc
.end
