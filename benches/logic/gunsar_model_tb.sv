// GUNSAR model testbench

`timescale 1ns / 1ps

module gunsar_model_tb;

    localparam real PERIOD = 62.5;
    localparam real LSB = 2.4 / 1024;
    localparam real FULL_SCALE = 1.2;
    localparam real COMMON_MODE = 0.6;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  CAL_LIMIT = 64;
    localparam int  CONVERSION_CLOCKS = 16;
    localparam int  RANDOM_INPUTS = 300;
    localparam int  AFTER_RESET_INPUTS = 8;

    // A code may sit anywhere between the ideal codes of the input moved by the residual offset
    // and then by this many standard deviations of the model's own noise either way.
    localparam real SIGMAS = 4.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vinp = COMMON_MODE;
    real        vinn = COMMON_MODE;
    // Inputs are held still through each conversion, so the tracking delay moves no code.
    real        slope_p = 0.0;
    real        slope_n = 0.0;
    logic [9:0] code;
    logic       valid, cal_done;
    logic [6:0] trim;
    logic       continuous = 1'b1;
    logic       start = 1'b0;
    logic [2:0] average = 3'd0;
    logic       cal_req = 1'b0;
    logic       busy, mean_valid, standby;
    logic [13:0] mean;

    gunsar_model dut (.*);

    always #(PERIOD / 2.0) clk = !clk;

    int  failures = 0;
    int  stimulus_seed = 2718;
    real vdiff = 0.0;

    // Magnitude of a real
    function automatic real magnitude(real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Miss count, ideal code, array gain, decision noise and the trims a search can reach
    `include "gunsar_tb_rules.svh"

    // Residual comparator threshold after the search, with the centring cell on
    function automatic real residual_offset();
        return dut.offset + dut.trim_offset[trim] + dut.centre_offset;
    endfunction

    // Calibration timing from the release of RST_N
    int  release_edges = 0;
    bit  calibrating = 1'b0;

    always @(posedge clk) begin
        if (calibrating) release_edges++;
    end

    // Release RST_N and check the calibration that follows
    task automatic calibrate(input string label);
        int  edges_seen;
        string reached;
        @(negedge clk);
        #10.0;
        release_edges = 0;
        calibrating = 1'b1;
        rst_n = 1'b1;
        edges_seen = 0;
        while (cal_done !== 1'b1 && edges_seen < CAL_LIMIT) begin
            @(posedge clk or posedge cal_done);
            if (cal_done !== 1'b1) edges_seen++;
        end
        calibrating = 1'b0;
        if (cal_done !== 1'b1) begin
            miss($sformatf("%s: CAL_DONE still low %0d clocks after the release", label, CAL_LIMIT));
            return;
        end

        find_reachable_trims();
        reached = "";
        foreach (reachable[index]) if (reachable[index]) reached = {reached, $sformatf(" %0d", index)};
        $display("%s: CAL_DONE rose %0d clocks after the release, trim %0d (reachable:%s), residual offset %0.3f mV",
                 label, release_edges, trim, reached, residual_offset() * 1e3);
        if (release_edges > CAL_LIMIT) miss($sformatf("%s: calibration took %0d clocks", label, release_edges));
        if ($isunknown(trim) || !reachable[trim]) miss($sformatf("%s: trim %0d is not where the offset puts it", label, trim));
    endtask

    // Inputs held by each conversion, taken at the fall of SAMPLE
    real sampled_vdiff = 0.0;
    int  pending_samples = 0;

    always @(negedge dut.sample) begin
        if (cal_done) begin
            sampled_vdiff = vdiff;
            pending_samples++;
        end
    end

    // Check VALID: one clock high, once a conversion, 16 clocks apart
    int  valid_pulses = 0;
    int  valid_misses = 0;
    real last_valid = -1.0;
    real valid_rise = 0.0;

    task automatic valid_miss(input string message);
        valid_misses++;
        miss(message);
    endtask

    always @(posedge cal_done) last_valid = $realtime;

    always @(posedge valid) begin
        valid_pulses++;
        valid_rise = $realtime;
        if (!rst_n || !cal_done) valid_miss("VALID rose outside conversions");
        if (pending_samples != 1) valid_miss($sformatf("VALID rose after %0d samples", pending_samples));
        if (last_valid < 0.0 || magnitude($realtime - last_valid - CONVERSION_CLOCKS * PERIOD) > 0.01)
            valid_miss($sformatf("VALID rose %0.2f ns after the last one or CAL_DONE", $realtime - last_valid));
        last_valid = $realtime;
        pending_samples = 0;
    end

    always @(negedge valid) begin
        if (rst_n && magnitude($realtime - valid_rise - PERIOD) > 0.01)
            valid_miss($sformatf("VALID was high for %0.2f ns", $realtime - valid_rise));
    end

    always @(negedge rst_n) begin
        pending_samples = 0;
        last_valid = -1.0;
    end

    // Convert one input and check its code against the ideal within the noise
    task automatic convert(input real input_diff, input string label, output int error);
        real shift, spread;
        int  low, high, edges;
        vdiff = input_diff;
        vinp = COMMON_MODE + input_diff / 2.0;
        vinn = COMMON_MODE - input_diff / 2.0;

        // Wait for the next VALID, sampled just after each falling edge
        edges = 0;
        do begin
            @(negedge clk);
            #1.0;
            edges++;
        end while (valid !== 1'b1 && edges <= CONVERSION_CLOCKS + 1);
        if (valid !== 1'b1) begin
            miss($sformatf("%s: no VALID within %0d clocks", label, CONVERSION_CLOCKS + 1));
            error = 1024;
            return;
        end

        if (sampled_vdiff != input_diff)
            miss($sformatf("%s: the conversion held %0.6f V, not %0.6f V", label, sampled_vdiff, input_diff));

        shift = residual_offset() / array_gain();
        spread = SIGMAS * decision_sigma() / array_gain();
        low = ideal_code(input_diff - shift - spread);
        high = ideal_code(input_diff - shift + spread);
        error = $isunknown(code) ? 1024 : code - ideal_code(input_diff);
        if ($isunknown(code) || code < low || code > high)
            miss($sformatf("%s: %0.6f V gave code %0d, allowed %0d to %0d", label, input_diff, code, low, high));
    endtask

    // Run the listed inputs and report the group
    real inputs [$];

    task automatic convert_all(input string label);
        int misses_before = failures;
        int error, worst = 0;
        $display("%s: converting %0d inputs", label, inputs.size());
        foreach (inputs[index]) begin
            convert(inputs[index], label, error);
            if ((error < 0 ? -error : error) > (worst < 0 ? -worst : worst)) worst = error;
        end
        $display("%s: %0d conversions, largest code error %0d, %0d misses", label, inputs.size(), worst,
                 failures - misses_before);
    endtask

    // Random input within full scale
    function automatic real random_input();
        return $dist_uniform(stimulus_seed, -1000000, 999999) * 1e-6 * FULL_SCALE;
    endfunction

    initial begin
        real past;

        // Assert reset after time zero, so the flip-flops see its falling edge
        #1.0 rst_n = 1'b0;
        $display("model parameters: offset %0.2f mV, trim step %0.3f mV, noise %0.3f mV rms, array gain %0.4f",
                 dut.offset * 1e3, (dut.trim_offset[63] - dut.trim_offset[64]) * 1e3, dut.noise * 1e3, array_gain());
        $display("code tolerance: %0.1f sigma of %0.1f uV at the input", SIGMAS, decision_sigma() / array_gain() * 1e6);
        repeat (4) @(posedge clk);
        calibrate("calibration");

        // Check random inputs
        inputs = {};
        repeat (RANDOM_INPUTS) inputs.push_back(random_input());
        convert_all("random inputs");

        // Check the first and last transitions a quarter LSB apart, and the ends of full scale
        inputs = {};
        for (int transition = 1; transition <= 4; transition++) begin
            for (int quarter = -3; quarter <= 3; quarter += 2) begin
                inputs.push_back((transition - 512 + quarter / 4.0) * LSB);
                inputs.push_back((512 - transition + quarter / 4.0) * LSB);
            end
        end
        for (int half = 0; half <= 4; half++) begin
            inputs.push_back(FULL_SCALE - half * LSB / 2.0);
            inputs.push_back(-FULL_SCALE + half * LSB / 2.0);
        end
        convert_all("edge of range");

        // Check over-range inputs, each followed by one in range
        inputs = {};
        for (int beyond = 0; beyond < 3; beyond++) begin
            past = (beyond == 0) ? LSB : ((beyond == 1) ? 10.0 * LSB : 0.2);
            inputs.push_back(FULL_SCALE + past);
            inputs.push_back(random_input());
            inputs.push_back(-FULL_SCALE - past);
            inputs.push_back(random_input());
        end
        convert_all("over range");

        // Assert reset in mid-conversion, then calibrate and convert again
        @(negedge dut.sample);
        repeat (5) @(posedge clk);
        #10.0 rst_n = 1'b0;
        #1.0;
        if (cal_done !== 1'b0) miss("CAL_DONE did not fall under reset");
        if (valid !== 1'b0) miss("VALID did not fall under reset");
        $display("reset in mid-conversion: CAL_DONE %0b, trim %0d under reset", cal_done, trim);
        repeat (4) @(posedge clk);
        calibrate("calibration after reset");
        inputs = {};
        repeat (AFTER_RESET_INPUTS) inputs.push_back(random_input());
        convert_all("after reset");

        $display("VALID: %0d pulses, one clock high and 16 clocks apart, %0d misses", valid_pulses, valid_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
