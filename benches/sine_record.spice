* GUNSAR converter, coherent near-Nyquist record

.include benches/gunsar_harness.spice
.include benches/gunsar_continuous.spice

.model gunsar_engine_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/gunsar_engine.vvp"]

* 31 cycles in 64 conversions at 1.17 V peak differential
.param fin=484.375k amp=1.17
.csparam fin={fin} amp={amp}

Vavdd AVDD_SRC 0 {vdd}
Vinp VINP_SRC 0 sin(0.6 {amp/2} {fin} 0 0 0)
Vinn VINN_SRC 0 sin(0.6 {-amp/2} {fin} 0 0 0)

.option klu

.control
set num_threads=1
save v(dout)
* Let the step grow to 10 ns between clock edges, since the print step would cap it at 2 ns.
tran 2n 66.4u 0 10n

* Stimulus for the measurement script
echo "lsb 2.34375e-3" > stimulus.txt
echo "sine $&amp $&fin 0 0" >> stimulus.txt
.endc
.end
