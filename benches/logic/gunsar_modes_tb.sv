// GUNSAR request mode testbench

`timescale 1ns / 1ps

module gunsar_modes_tb;

    localparam real PERIOD = 62.5;
    localparam real HALF = PERIOD / 2.0;
    localparam real LSB = 2.4 / 1024;
    localparam real FULL_SCALE = 1.2;
    localparam real COMMON_MODE = 0.6;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SIGMAS = 4.0;
    localparam int  CAL_CLOCKS = 30;
    localparam int  SEARCH_CLOCKS = 28;
    localparam int  WAKE_LIMIT = 4;
    localparam logic [6:0] TRIM_MID = 7'b100_0000;
    localparam logic [8:0] D9_TRIAL = 9'b1_0000_0000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vinp = COMMON_MODE;
    real        vinn = COMMON_MODE;
    real        slope_p = 0.0;
    real        slope_n = 0.0;
    logic [9:0] code;
    logic       valid, cal_done;
    logic [6:0] trim;
    logic       continuous = 1'b0;
    logic       start = 1'b0;
    logic [2:0] average = 3'd0;
    logic       cal_req = 1'b0;
    logic       busy, mean_valid, standby;
    logic [13:0] mean;

    gunsar_model dut (.*);

    always #(HALF) clk = !clk;

    int  failures = 0;
    int  stimulus_seed = 8191;
    int  wake = 0;
    real vdiff = 0.0;

    // Miss count, ideal code, array gain, decision noise and the trims a search can reach, as in
    // the model testbench
    `include "gunsar_tb_rules.svh"

    // Half-clock index of the edge at or just before now: rising edges are odd, falling even
    function automatic int now_half();
        return $rtoi($floor($realtime / HALF + 1.0e-6));
    endfunction

    // Event record: each change of an output, at the half clock it followed
    int    event_half [$];
    string event_name [$];
    int    event_value [$];
    logic [5:0] last_levels = 6'bxxxxxx;

    function automatic int first_event(string name, int value, int from_half);
        foreach (event_half[index])
            if (event_name[index] == name && event_value[index] == value && event_half[index] >= from_half)
                return event_half[index];
        return -1;
    endfunction

    function automatic int count_events(string name, int value, int from_half, int to_half);
        int count = 0;
        foreach (event_half[index])
            if (event_name[index] == name && event_value[index] == value
                && event_half[index] >= from_half && event_half[index] <= to_half) count++;
        return count;
    endfunction

    // Expect one event at one half clock
    task automatic expect_at(string label, string name, int value, int half);
        int seen = first_event(name, value, half);
        if (seen != half)
            miss($sformatf("%s: %s %0d expected at half clock %0d, seen at %0d", label, name, value, half, seen));
    endtask

    // Expect no event in a window
    task automatic expect_none(string label, string name, int value, int from_half, int to_half);
        int count = count_events(name, value, from_half, to_half);
        if (count != 0)
            miss($sformatf("%s: %0d of %s %0d between half clocks %0d and %0d", label, count, name, value,
                           from_half, to_half));
    endtask

    // Output monitors, a nanosecond after every clock edge
    logic [9:0] recent_codes [$];
    int  codes_since_boundary = 0;
    int  expected_size = 0;
    real sampled_vdiff = 0.0;
    logic [6:0] sampled_trim = 7'd0;
    int  pending_samples = 0;
    int  search_from = -1;
    bit  search_fired = 1'b0;
    int  standby_fell = -1;
    int  unknown_edges = 0;
    int  calibrated = 0;
    int  sizes [7] = '{1, 2, 3, 4, 5, 7, 0};

    always @(negedge dut.sample) begin
        if (cal_done) begin
            sampled_vdiff = vdiff;
            sampled_trim = trim;
            pending_samples++;
        end
    end

    task automatic check_code();
        real shift = (dut.offset + dut.trim_offset[sampled_trim] + dut.centre_offset) / array_gain();
        real spread = SIGMAS * decision_sigma() / array_gain();
        int low = ideal_code(sampled_vdiff - shift - spread);
        int high = ideal_code(sampled_vdiff - shift + spread);
        if (pending_samples != 1) miss($sformatf("VALID after %0d samples", pending_samples));
        pending_samples = 0;
        if ($isunknown(code) || code < low || code > high)
            miss($sformatf("%0.6f V gave code %0d, allowed %0d to %0d", sampled_vdiff, code, low, high));
    endtask

    // MEAN must be the sum of the group's codes, shifted to span 14 bits
    task automatic check_mean();
        int count = 1 << expected_size;
        int sum = 0;
        if (recent_codes.size() < count || codes_since_boundary < count) begin
            miss($sformatf("MEAN_VALID after %0d codes of a group of %0d", codes_since_boundary, count));
            return;
        end
        for (int index = recent_codes.size() - count; index < recent_codes.size(); index++)
            sum += recent_codes[index];
        if ($isunknown(mean) || mean != (sum << (4 - expected_size)))
            miss($sformatf("MEAN %0d, the sum of %0d codes %0d gives %0d", mean, count, sum,
                           sum << (4 - expected_size)));
        codes_since_boundary = 0;
    endtask

    task automatic record(string name, int value);
        event_half.push_back(now_half());
        event_name.push_back(name);
        event_value.push_back(value);
    endtask

    always @(clk) begin
        logic [5:0] levels;
        logic [58:0] watched;
        int half;
        #1.0;
        half = now_half();
        levels = {standby, busy, valid, mean_valid, cal_done, dut.sample};

        watched = {levels, code, mean, trim, dut.track, dut.connect, dut.en, dut.centre, dut.up_p, dut.up_n};
        if (rst_n && $isunknown(watched)) begin
            unknown_edges++;
            miss($sformatf("unknown output bits %b", watched));
        end

        // Record changes
        if (levels[5] !== last_levels[5]) record("standby", standby);
        if (levels[4] !== last_levels[4]) record("busy", busy);
        if (levels[3] !== last_levels[3]) record("valid", valid);
        if (levels[2] !== last_levels[2]) record("mean_valid", mean_valid);
        if (levels[1] !== last_levels[1]) record("cal_done", cal_done);
        if (levels[0] !== last_levels[0] && !dut.sample && cal_done) record("sample", 0);

        // Standby holds the first clock of a frame: tracking, latch off, DAC released
        if (standby && last_levels[5] && !(dut.sample && dut.track && !dut.en && !dut.connect && dut.up_p == 9'd0 && dut.up_n == 9'd0))
            miss("standby without the tracking state");
        if (!rst_n && standby !== 1'b0) miss("STANDBY high in reset");

        // Check every code and mean
        if (valid && !last_levels[3]) begin
            check_code();
            recent_codes.push_back(code);
            if (recent_codes.size() > 16) void'(recent_codes.pop_front());
            codes_since_boundary++;
        end
        if (mean_valid && !last_levels[2]) begin
            if (!valid) miss("MEAN_VALID without VALID");
            check_mean();
        end
        if (!mean_valid && last_levels[2] === 1'b1 && rst_n && first_event("mean_valid", 1, half - 2) != half - 2)
            miss("MEAN_VALID not high for one clock");
        if ((standby && !last_levels[5]) || (!cal_done && last_levels[1] === 1'b1)) codes_since_boundary = 0;

        // Every requested search starts from TRIM_MID with CENTRE cleared and takes 28 clocks
        if (rst_n && !cal_done && last_levels[1] === 1'b1) begin
            search_from = half;
            search_fired = 1'b0;
            if (trim !== TRIM_MID || dut.centre !== 1'b0)
                miss($sformatf("search starts from trim %0d, centre %0b", trim, dut.centre));
        end
        if (search_from >= 0 && !cal_done && half >= search_from + 2) begin
            if (dut.up_p !== D9_TRIAL || dut.up_n !== D9_TRIAL || dut.track !== 1'b0)
                miss($sformatf("search without the D9 trial state on both sides (%b %b %b)", dut.up_p, dut.up_n, dut.track));
            if (dut.en && !search_fired && (half % 2) == 0) begin
                search_fired = 1'b1;
                if (trim !== TRIM_MID) miss($sformatf("first trial of a search at trim %0d", trim));
            end
        end
        if (search_from >= 0 && cal_done && !last_levels[1]) begin
            if (half != search_from + 2 * SEARCH_CLOCKS)
                miss($sformatf("search took %0d half clocks", half - search_from));
            find_reachable_trims();
            if (!reachable[trim]) miss($sformatf("search ended on trim %0d", trim));
            search_from = -1;
        end

        // Every frame or search after standby follows exactly the wake
        if (rst_n && !standby && last_levels[5] === 1'b1) standby_fell = half;
        if (standby_fell >= 0 && half > standby_fell) begin
            if (!cal_done && last_levels[1] === 1'b1) begin
                if (half != standby_fell + 2 * wake - 1)
                    miss($sformatf("search started %0d half clocks after standby fell", half + 1 - standby_fell));
                standby_fell = -1;
            end else if (!dut.sample && last_levels[0] && cal_done) begin
                if (half != standby_fell + 2 * wake + 8)
                    miss($sformatf("frame sampled %0d half clocks after standby fell", half - standby_fell));
                standby_fell = -1;
            end else if (standby) begin
                if (half != standby_fell + 2 * wake)
                    miss($sformatf("standby again %0d half clocks after it fell", half - standby_fell));
                standby_fell = -1;
            end
        end

        last_levels = levels;
    end

    always @(negedge rst_n) begin
        codes_since_boundary = 0;
        pending_samples = 0;
        search_from = -1;
        standby_fell = -1;
    end

    // Pin drivers: each pin changes 5 ns after a falling edge, and the next rising edge samples it
    task automatic set_input(real input_diff);
        vdiff = input_diff;
        vinp = COMMON_MODE + input_diff / 2.0;
        vinn = COMMON_MODE - input_diff / 2.0;
    endtask

    function automatic real random_input();
        return $dist_uniform(stimulus_seed, -900000, 899999) * 1e-6 * FULL_SCALE;
    endfunction

    task automatic after_fall();
        @(negedge clk);
        #5.0;
    endtask

    // Raise START or CAL_REQ for one clock and return the half clock of the edge that samples it
    task automatic pulse_start(output int taken);
        after_fall();
        start = 1'b1;
        taken = now_half() + 1;
        after_fall();
        start = 1'b0;
    endtask

    task automatic pulse_cal(output int taken);
        after_fall();
        cal_req = 1'b1;
        taken = now_half() + 1;
        after_fall();
        cal_req = 1'b0;
    endtask

    // Raise one request pin and then the other, the second taken inside the wake that the first starts.
    // A one-clock wake has no edge inside it, so there both are taken at the same edge.
    task automatic pulse_pair(input bit cal_first, output int taken);
        after_fall();
        if (cal_first) cal_req = 1'b1;
        else start = 1'b1;
        taken = now_half() + 1;
        if (wake >= 2) begin
            after_fall();
            start = 1'b0;
            cal_req = 1'b0;
        end
        if (cal_first) start = 1'b1;
        else cal_req = 1'b1;
        after_fall();
        start = 1'b0;
        cal_req = 1'b0;
    endtask

    task automatic set_continuous(input logic level, output int taken);
        after_fall();
        continuous = level;
        taken = now_half() + 1;
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for a half clock index
    task automatic until_half(int half);
        while (now_half() < half) @(clk);
        #2.0;
    endtask

    // Reset and the power-up search in the present mode
    task automatic reset_and_calibrate(input string label);
        int released;
        after_fall();
        rst_n = 1'b0;
        #1.0;
        if (standby !== 1'b0 || busy !== 1'b1 || cal_done !== 1'b0 || valid !== 1'b0 || mean_valid !== 1'b0)
            miss($sformatf("%s: under reset STANDBY %b, BUSY %b, CAL_DONE %b, VALID %b, MEAN_VALID %b",
                           label, standby, busy, cal_done, valid, mean_valid));
        clocks(3);
        after_fall();
        #5.0 rst_n = 1'b1;
        released = now_half();
        if (trim !== TRIM_MID || dut.centre !== 1'b0) miss($sformatf("%s: reset left trim %0d", label, trim));
        until_half(released + 2 * CAL_CLOCKS + 4);
        expect_at(label, "cal_done", 1, released + 2 * CAL_CLOCKS);
        expect_at(label, "busy", 0, released + 2 * CAL_CLOCKS);
        calibrated = released + 2 * CAL_CLOCKS;
        find_reachable_trims();
        if (!reachable[trim]) miss($sformatf("%s: power-up search ended on trim %0d", label, trim));
    endtask

    // Check a reading whose first frame starts at a half clock, and return the half of its MEAN_VALID
    task automatic check_reading(input string label, input int first, input int conversions, output int ended);
        ended = first + 32 * (conversions - 1) + 31;
        until_half(ended + 4);
        for (int index = 0; index < conversions; index++) begin
            expect_at(label, "sample", 0, first + 32 * index + 8);
            expect_at(label, "valid", 1, first + 32 * index + 31);
        end
        expect_at(label, "mean_valid", 1, ended);
        expect_none(label, "mean_valid", 1, first, ended - 1);
        expect_none(label, "valid", 1, ended + 1, ended + 4);
    endtask

    // One reading from standby: wake, frames, MEAN_VALID, then standby again
    task automatic idle_reading(input string label, input int size_pin, input real input_diff);
        int taken, ended, size;
        size = (size_pin > 4) ? 4 : size_pin;
        set_input(input_diff);
        average = size_pin;
        expected_size = size;
        pulse_start(taken);
        check_reading(label, taken + 2 * wake, 1 << size, ended);
        expect_at(label, "standby", 0, taken);
        expect_at(label, "busy", 1, taken + 1);
        expect_at(label, "busy", 0, ended);
        expect_at(label, "standby", 1, ended + 1);
        expect_none(label, "busy", 0, taken + 2, ended - 1);
    endtask

    initial begin
        int taken, second, ended, searched, first_valid, last_valid;

        // Read the wake from the engine, and hold it to the budget
        wake = dut.engine.WAKE_CLOCKS;
        $display("wake: %0d clocks", wake);
        if (wake < 1 || wake > WAKE_LIMIT) miss($sformatf("wake of %0d clocks", wake));

        #1.0 rst_n = 1'b0;
        clocks(2);

        // Power-up in request mode, then standby
        reset_and_calibrate("power-up in request mode");
        expect_at("power-up in request mode", "standby", 1, calibrated + 1);

        // Single readings after wake over the range
        for (int index = 0; index < 8; index++)
            idle_reading($sformatf("reading %0d from standby", index), 0, random_input());
        $display("single readings: done, %0d failures so far", failures);

        // AVERAGE changed between readings, values above 4 acting as 4
        foreach (sizes[index])
            idle_reading($sformatf("reading of AVERAGE %0d", sizes[index]), sizes[index], random_input());
        $display("averaged readings: done, %0d failures so far", failures);

        // AVERAGE changed during a reading is not taken
        set_input(0.1);
        average = 3'd2;
        expected_size = 2;
        pulse_start(taken);
        clocks(wake + 3);
        average = 3'd0;
        check_reading("AVERAGE changed during a reading", taken + 2 * wake, 4, ended);
        expect_at("AVERAGE changed during a reading", "standby", 1, ended + 1);

        // Reading: a second START is ignored
        average = 3'd2;
        expected_size = 2;
        pulse_start(taken);
        clocks(wake + 20);
        pulse_start(second);
        check_reading("START during a reading", taken + 2 * wake, 4, ended);
        expect_at("START during a reading", "standby", 1, ended + 1);
        until_half(ended + 80);
        expect_none("START during a reading", "valid", 1, ended + 1, ended + 80);
        expect_none("START during a reading", "busy", 1, ended + 1, ended + 80);

        // START held high past the reading counts once
        average = 3'd0;
        expected_size = 0;
        after_fall();
        start = 1'b1;
        taken = now_half() + 1;
        clocks(wake + 40);
        after_fall();
        start = 1'b0;
        until_half(taken + 2 * wake + 120);
        expect_at("START held high", "valid", 1, taken + 2 * wake + 31);
        expect_none("START held high", "valid", 1, taken + 2 * wake + 32, now_half());
        expect_at("START held high", "standby", 1, taken + 2 * wake + 32);

        // Reading: CAL_REQ is held until MEAN_VALID, then the search
        average = 3'd1;
        expected_size = 1;
        pulse_start(taken);
        clocks(wake + 6);
        pulse_cal(second);
        check_reading("CAL_REQ during a reading", taken + 2 * wake, 2, ended);
        until_half(ended + 2 * SEARCH_CLOCKS + 6);
        expect_at("CAL_REQ during a reading", "cal_done", 0, ended);
        expect_at("CAL_REQ during a reading", "cal_done", 1, ended + 2 * SEARCH_CLOCKS);
        expect_none("CAL_REQ during a reading", "busy", 0, taken + 2, ended + 2 * SEARCH_CLOCKS - 1);
        expect_at("CAL_REQ during a reading", "busy", 0, ended + 2 * SEARCH_CLOCKS);
        expect_at("CAL_REQ during a reading", "standby", 1, ended + 2 * SEARCH_CLOCKS + 1);

        // Standby: CAL_REQ wakes, then searches
        pulse_cal(taken);
        searched = taken + 2 * wake;
        until_half(searched + 2 * SEARCH_CLOCKS + 6);
        expect_at("CAL_REQ from standby", "standby", 0, taken);
        expect_at("CAL_REQ from standby", "busy", 1, taken + 1);
        expect_at("CAL_REQ from standby", "cal_done", 0, searched - 1);
        expect_at("CAL_REQ from standby", "cal_done", 1, searched + 2 * SEARCH_CLOCKS - 1);
        expect_at("CAL_REQ from standby", "busy", 0, searched + 2 * SEARCH_CLOCKS - 1);
        expect_at("CAL_REQ from standby", "standby", 1, searched + 2 * SEARCH_CLOCKS);
        expect_none("CAL_REQ from standby", "valid", 1, taken, searched + 2 * SEARCH_CLOCKS + 4);

        // Wake: a second START is held as one
        average = 3'd0;
        expected_size = 0;
        pulse_start(taken);
        pulse_start(second);
        check_reading("START during a wake", taken + 2 * wake, 1, ended);
        expect_at("START during a wake", "standby", 1, ended + 1);
        until_half(ended + 60);
        expect_none("START during a wake", "valid", 1, ended + 1, ended + 60);

        // Wake before a search: START is held and the reading follows the search
        pulse_pair(1'b1, taken);
        searched = taken + 2 * wake;
        check_reading("START during a wake before a search", searched + 2 * SEARCH_CLOCKS, 1, ended);
        expect_at("START during a wake before a search", "cal_done", 1, searched + 2 * SEARCH_CLOCKS - 1);
        expect_none("START during a wake before a search", "busy", 0, taken + 2, ended - 1);
        expect_none("START during a wake before a search", "standby", 1, taken + 1, ended);
        expect_at("START during a wake before a search", "standby", 1, ended + 1);

        // Wake before a reading: CAL_REQ is held and its search goes first
        pulse_pair(1'b0, taken);
        searched = taken + 2 * wake;
        check_reading("CAL_REQ during a wake before a reading", searched + 2 * SEARCH_CLOCKS, 1, ended);
        expect_at("CAL_REQ during a wake before a reading", "cal_done", 0, searched - 1);
        expect_none("CAL_REQ during a wake before a reading", "busy", 0, taken + 2, ended - 1);

        // Wake before a search: a second CAL_REQ is ignored
        pulse_cal(taken);
        pulse_cal(second);
        searched = taken + 2 * wake;
        until_half(searched + 2 * SEARCH_CLOCKS + 100);
        expect_at("CAL_REQ during a wake before a search", "standby", 1, searched + 2 * SEARCH_CLOCKS);
        expect_none("CAL_REQ during a wake before a search", "cal_done", 0, searched, searched + 2 * SEARCH_CLOCKS + 100);

        // Search: START is held, CAL_REQ ignored
        pulse_cal(taken);
        searched = taken + 2 * wake;
        until_half(searched + 20);
        pulse_start(second);
        pulse_cal(second);
        check_reading("START and CAL_REQ during a search", searched + 2 * SEARCH_CLOCKS, 1, ended);
        expect_none("START and CAL_REQ during a search", "busy", 0, taken + 2, ended - 1);
        until_half(ended + 100);
        expect_none("START and CAL_REQ during a search", "cal_done", 0, searched, ended + 100);
        expect_at("START and CAL_REQ during a search", "standby", 1, ended + 1);
        $display("request table in request mode: done, %0d failures so far", failures);

        // Power-up search: START is held and the reading follows it
        after_fall();
        rst_n = 1'b0;
        clocks(2);
        after_fall();
        rst_n = 1'b1;
        taken = now_half();
        clocks(10);
        pulse_start(second);
        searched = first_event("cal_done", 1, taken);
        until_half(taken + 2 * CAL_CLOCKS + 40);
        searched = first_event("cal_done", 1, taken);
        if (searched != taken + 2 * CAL_CLOCKS) miss($sformatf("power-up search ended at %0d", searched - taken));
        check_reading("START during the power-up search", searched + 1, 1, ended);
        expect_at("START during the power-up search", "busy", 0, ended);
        expect_none("START during the power-up search", "standby", 1, taken, ended);

        // Continuous: START is ignored, CAL_REQ waits for the end of the conversion
        average = 3'd2;
        expected_size = 2;
        set_continuous(1'b1, taken);
        until_half(taken + 2 * wake + 32 * 5);
        expect_at("CONTINUOUS raised in standby", "standby", 0, taken);
        first_valid = first_event("valid", 1, taken);
        if (first_valid != taken + 2 * wake + 31)
            miss($sformatf("first code %0d half clocks after CONTINUOUS rose", first_valid - taken));
        expect_at("CONTINUOUS raised in standby", "mean_valid", 1, taken + 2 * wake + 31 + 3 * 32);
        expect_none("CONTINUOUS raised in standby", "busy", 1, taken, now_half());
        pulse_start(second);
        until_half(second + 64);
        expect_none("START in continuous mode", "busy", 1, second, second + 64);
        for (int index = 0; index < 12; index++) begin
            clocks(3 + index);
            pulse_cal(second);
            last_valid = first_event("valid", 1, second);
            while (last_valid < 0) begin
                @(clk);
                last_valid = first_event("valid", 1, second);
            end
            searched = last_valid + 1;
            until_half(searched + 2 * SEARCH_CLOCKS + 32 * 4 + 4);
            expect_at("CAL_REQ in continuous mode", "cal_done", 0, last_valid);
            expect_at("CAL_REQ in continuous mode", "busy", 1, second + 1);
            expect_at("CAL_REQ in continuous mode", "busy", 0, searched + 2 * SEARCH_CLOCKS - 1);
            expect_at("CAL_REQ in continuous mode", "valid", 1, searched + 2 * SEARCH_CLOCKS + 31);
            expect_none("CAL_REQ in continuous mode", "mean_valid", 1, last_valid + 1,
                        searched + 2 * SEARCH_CLOCKS + 31 + 3 * 32 - 1);
            expect_at("CAL_REQ in continuous mode", "mean_valid", 1, searched + 2 * SEARCH_CLOCKS + 31 + 3 * 32);
            expect_none("CAL_REQ in continuous mode", "standby", 1, second, now_half());
        end
        $display("continuous mode: done, %0d failures so far", failures);

        // CONTINUOUS lowered: standby follows the conversion in progress, and the group is dropped
        for (int index = 0; index < 8; index++) begin
            clocks(2 + 3 * index);
            set_continuous(1'b0, taken);
            last_valid = first_event("valid", 1, taken);
            while (last_valid < 0) begin
                @(clk);
                last_valid = first_event("valid", 1, taken);
            end
            until_half(last_valid + 40);
            expect_at("CONTINUOUS lowered", "standby", 1, last_valid + 1);
            expect_none("CONTINUOUS lowered", "valid", 1, last_valid + 1, last_valid + 40);
            set_continuous(1'b1, taken);
            until_half(taken + 2 * wake + 32 * 6);
            expect_at("CONTINUOUS raised again", "valid", 1, taken + 2 * wake + 31);
        end

        // CONTINUOUS lowered with START in the same clock: the reading follows without standby
        clocks(5);
        after_fall();
        continuous = 1'b0;
        start = 1'b1;
        taken = now_half() + 1;
        average = 3'd1;
        after_fall();
        start = 1'b0;
        last_valid = first_event("valid", 1, taken);
        while (last_valid < 0) begin
            @(clk);
            last_valid = first_event("valid", 1, taken);
        end
        expected_size = 1;
        check_reading("START as CONTINUOUS falls", last_valid + 1, 2, ended);
        expect_at("START as CONTINUOUS falls", "busy", 1, taken + 1);
        expect_at("START as CONTINUOUS falls", "busy", 0, ended);
        expect_at("START as CONTINUOUS falls", "standby", 1, ended + 1);
        expect_none("START as CONTINUOUS falls", "standby", 1, taken, ended);

        // CONTINUOUS raised during a reading: the reading ends with its MEAN_VALID, then conversions go on
        average = 3'd2;
        expected_size = 2;
        pulse_start(taken);
        clocks(wake + 20);
        set_continuous(1'b1, second);
        check_reading("CONTINUOUS raised during a reading", taken + 2 * wake, 4, ended);
        expect_at("CONTINUOUS raised during a reading", "busy", 0, ended);
        until_half(ended + 32 * 4 + 4);
        expect_at("CONTINUOUS raised during a reading", "valid", 1, ended + 32);
        expect_at("CONTINUOUS raised during a reading", "mean_valid", 1, ended + 32 * 4);
        expect_none("CONTINUOUS raised during a reading", "standby", 1, taken + 1, now_half());
        $display("mode changes: done, %0d failures so far", failures);

        // Reset in each state: continuous conversion, standby, wake, reading, search
        continuous = 1'b0;
        average = 3'd0;
        expected_size = 0;
        reset_and_calibrate("reset in continuous conversion");
        clocks(10);
        reset_and_calibrate("reset in standby");
        expect_at("reset in standby", "standby", 1, calibrated + 1);

        pulse_start(taken);
        clocks(1);
        reset_and_calibrate("reset in a wake");
        until_half(now_half() + 80);
        expect_none("reset in a wake", "valid", 1, taken, now_half());

        pulse_start(taken);
        clocks(wake + 9);
        reset_and_calibrate("reset in a reading");
        until_half(now_half() + 80);
        expect_none("reset in a reading", "mean_valid", 1, taken, now_half());
        expect_none("reset in a reading", "busy", 1, calibrated + 1, now_half());

        pulse_cal(taken);
        clocks(wake + 12);
        pulse_start(second);
        reset_and_calibrate("reset in a requested search");
        until_half(now_half() + 80);
        expect_none("reset in a requested search", "valid", 1, taken, now_half());
        expect_none("reset in a requested search", "busy", 1, calibrated + 1, now_half());

        // One reading after all that
        idle_reading("reading after the resets", 0, random_input());

        $display("monitors: %0d events recorded, %0d edges with an unknown output", event_half.size(), unknown_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
