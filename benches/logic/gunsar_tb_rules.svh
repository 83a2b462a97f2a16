// GUNSAR testbench pass rule, shared by the model and request mode testbenches
//
// Included inside each testbench module, which declares LSB, SIGMAS, BOLTZMANN, failures and the
// model instance dut.

    // Count one miss
    task automatic miss(input string message);
        failures++;
        $display("  MISS at %0.2f ns: %s", $realtime, message);
    endtask

    // Ideal code of a differential input
    function automatic int ideal_code(real input_diff);
        real position = $floor(input_diff / LSB) + 512.0;
        if (position < 0.0) return 0;
        if (position > 1023.0) return 1023;
        return $rtoi(position);
    endfunction

    // Array gain from the inputs to the comparator, the mean of both sides
    function automatic real array_gain();
        real units [0:1];
        real totals [0:1];
        for (int side = 0; side < 2; side++) begin
            units[side] = 0.0;
            for (int index = 0; index <= 9; index++) units[side] += dut.cap[side][index];
            totals[side] = units[side] + dut.parasitic[side];
        end
        return (units[0] / totals[0] + units[1] / totals[1]) / 2.0;
    endfunction

    // Noise at the comparator input in one decision, comparator and kT/C on both plates
    function automatic real decision_sigma();
        real kelvin = dut.temp_c + 273.15;
        real sampled = BOLTZMANN * kelvin / dut.whole[0] + BOLTZMANN * kelvin / dut.whole[1];
        return $sqrt(dut.noise * dut.noise + sampled);
    endfunction

    // Trim codes that the search can reach when a decision within the noise may go either way
    bit reachable [0:127];

    task automatic find_reachable_trims();
        bit next [0:127];
        real margin = SIGMAS * decision_sigma();
        real threshold;
        int  kept, cleared;
        foreach (reachable[index]) reachable[index] = 1'b0;
        reachable[64] = 1'b1;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            foreach (next[index]) next[index] = 1'b0;
            foreach (reachable[candidate]) begin
                if (!reachable[candidate]) continue;
                // The bit is cleared when the comparator reads high, so when the threshold is below zero
                threshold = dut.offset + dut.trim_offset[candidate];
                kept = candidate;
                cleared = candidate & ~(1 << bit_index);
                if (bit_index > 0) begin
                    kept = kept | (1 << (bit_index - 1));
                    cleared = cleared | (1 << (bit_index - 1));
                end
                if (threshold > -margin) next[kept] = 1'b1;
                if (threshold < margin) next[cleared] = 1'b1;
            end
            foreach (next[index]) reachable[index] = next[index];
        end
    endtask
