* GUNSAR calibration and conversion after power-up from AVDD = 0

.include benches/gunsar_harness.spice
.include benches/gunsar_continuous.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* Reset released 20 us after the start of the AVDD ramp
* VREF, IREF and the engine's supply are present from the start, so AVDD is the late supply.
.param t_ramp=1u t_rel=20u t_stop={t_rel + 4u}
.csparam t_stop={t_stop}

* AVDD from zero, and a mid-scale input
Vavdd AVDD_SRC 0 pwl(0 0 {t_ramp} {vdd})
Vinp VINP_SRC 0 0.6
Vinn VINN_SRC 0 0.6

.option klu

.control
set num_threads=1
save i(Vavdd)
tran 2n $&t_stop 0 10n uic
.endc
.end
