// GUNSAR model record testbench

`timescale 1ns / 1ps

module gunsar_record_tb;

    localparam real PERIOD_NS = 62.5;
    localparam real COMMON = 0.6;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = COMMON;
    real        vinn = COMMON;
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

    gunsar_model model (.*);

    always #(PERIOD_NS / 2) clk = !clk;

    // Stimulus settings from the plusargs
    localparam int SINE = 0;
    localparam int RAMP = 1;
    localparam int LEVELS = 2;
    localparam int NOISY = 3;
    string mode, codes_path, levels_path;
    int    shape;
    int    count;
    real   amplitude, frequency, ramp_start, ramp_stop;
    real   level, sigma, drawn = 0.0;
    int    noise_seed;
    real   levels [$];
    real   calibrated_ns;
    int    taken = 0;
    int    recorded = 0;
    integer codes_file;

    // Read one differential level a line
    task automatic read_levels(input string path);
        integer file;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "gunsar_record_tb: cannot open levels file %s", path);
        while ($fscanf(file, "%g", value) == 1) levels.push_back(value);
        $fclose(file);
        if (levels.size() == 0) $fatal(1, "gunsar_record_tb: no levels in %s", path);
    endtask

    // Set both inputs from the differential value and its slope in V/s
    task automatic apply(real difference, real slope);
        vinp = COMMON + 0.5 * difference;
        vinn = COMMON - 0.5 * difference;
        slope_p = 0.5 * slope;
        slope_n = -0.5 * slope;
    endtask

    // Drive the inputs at every rising edge, before the model samples on the same edge
    always @(posedge clk) begin
        real seconds;
        seconds = $realtime * 1e-9;
        if (cal_done) begin
            case (shape)
                SINE: apply(amplitude * $sin(2.0 * PI * frequency * seconds),
                              amplitude * 2.0 * PI * frequency * $cos(2.0 * PI * frequency * seconds));
                RAMP: apply(ramp_start + (ramp_stop - ramp_start) * ($realtime - calibrated_ns) / (count * 1000.0),
                              (ramp_stop - ramp_start) / (count * 1e-6));
                LEVELS: apply(levels[taken < levels.size() ? taken : levels.size() - 1], 0.0);
                NOISY: apply(level + drawn, 0.0);
            endcase
        end

        // A noisy level records MEAN, which equals the code shifted by four without averaging
        if (shape == NOISY ? mean_valid : valid) begin
            $fdisplay(codes_file, "%0d", shape == NOISY ? mean : code);
            recorded++;
            if (recorded == count) begin
                $fclose(codes_file);
                $display("recorded %0d codes in %s", recorded, codes_path);
                $finish;
            end
        end
    end

    // Count the samples taken, so that each level is held for one conversion
    always @(negedge model.sample) begin
        if (cal_done) taken++;
    end

    // Draw the input noise as tracking starts, so that it holds through each sample
    always @(posedge model.sample) begin
        if (shape == NOISY) drawn = sigma * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
    end

    always @(posedge cal_done) begin
        calibrated_ns = $realtime;
        $display("calibrated at %0.1f ns, trim code %0d", $realtime, trim);
    end

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "gunsar_record_tb: no +mode=");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "gunsar_record_tb: no +codes=");
        // Icarus cannot switch on a string in a clocked block, so the mode becomes a number here.
        if (mode == "sine") begin
            shape = SINE;
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("amplitude=%g", amplitude)
                    || !$value$plusargs("frequency=%g", frequency))
                $fatal(1, "gunsar_record_tb: a sine needs +count=, +amplitude= and +frequency=");
        end else if (mode == "ramp") begin
            shape = RAMP;
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("start=%g", ramp_start)
                    || !$value$plusargs("stop=%g", ramp_stop))
                $fatal(1, "gunsar_record_tb: a ramp needs +count=, +start= and +stop=");
        end else if (mode == "levels") begin
            shape = LEVELS;
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "gunsar_record_tb: levels need +levels=");
            read_levels(levels_path);
            count = levels.size();
        end else if (mode == "noisy") begin
            shape = NOISY;
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("level=%g", level)
                    || !$value$plusargs("sigma=%g", sigma) || !$value$plusargs("average=%d", average))
                $fatal(1, "gunsar_record_tb: a noisy level needs +count=, +level=, +sigma= and +average=");

            // Keep the input noise apart from the model's own, which starts from the same seed
            if (!$value$plusargs("seed=%d", noise_seed)) noise_seed = 1;
            noise_seed = noise_seed ^ 32'h5a5a_0001;
        end else begin
            $fatal(1, "gunsar_record_tb: unknown mode %s", mode);
        end
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "gunsar_record_tb: cannot write %s", codes_path);
        $display("converting %0d points, mode %s", count, mode);

        // Release reset after four clocks, as the transistor benches do
        #250 rst_n = 1'b1;
    end

endmodule
