// GUNSAR engine equivalence at default pins

`timescale 1ns / 1ps

module gunsar_engine_equivalence_tb;

    localparam int CONVERSIONS = 120;
    localparam int CONVERSION_CLOCKS = 16;
    localparam int CAL_CLOCKS = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dout = 1'b0;
    logic       continuous = 1'b1;
    logic       start = 1'b0;
    logic [2:0] average = 3'd0;
    logic       cal_req = 1'b0;
    int         seed = 4127;

    // Outputs of each engine, in one vector
    logic [59:0] built, reference;

    gunsar_engine engine (
        .clk, .rst_n, .dout, .continuous, .start, .average, .cal_req,
        .sample(built[59]), .track(built[58]), .connect(built[57]), .up_p(built[56:48]),
        .up_n(built[47:39]), .en(built[38]), .trim(built[37:31]), .centre(built[30]),
        .cal_done(built[29]), .code(built[28:19]), .valid(built[18]), .busy(built[17]),
        .mean(built[16:3]), .mean_valid(built[2]), .standby(built[1])
    );

    gunsar_engine_reference old_engine (
        .clk, .rst_n, .dout, .continuous, .start, .average, .cal_req,
        .sample(reference[59]), .track(reference[58]), .connect(reference[57]), .up_p(reference[56:48]),
        .up_n(reference[47:39]), .en(reference[38]), .trim(reference[37:31]), .centre(reference[30]),
        .cal_done(reference[29]), .code(reference[28:19]), .valid(reference[18]), .busy(reference[17]),
        .mean(reference[16:3]), .mean_valid(reference[2]), .standby(reference[1])
    );

    assign built[0] = 1'b0;
    assign reference[0] = 1'b0;

    always #31.25 clk = !clk;

    // Draw a random decision on every rising edge
    always @(posedge clk) dout <= $random(seed);

    // Compare every output just after each clock edge and each reset change
    int compared = 0;
    int mismatches = 0;
    int codes = 0;

    task automatic compare(input string where);
        compared++;
        if (built !== reference) begin
            mismatches++;
            if (mismatches <= 10)
                $display("  MISS at %0.2f ns (%s): outputs %h, before the modes %h", $realtime, where, built, reference);
        end
    endtask

    always @(clk) begin
        #1.0;
        compare("clock edge");
    end

    always @(rst_n) begin
        #0.5;
        compare("reset");
    end

    always @(posedge built[18]) codes++;

    initial begin
        // Assert reset after time zero, so the flip-flops see its falling edge
        #1.0 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #10.0 rst_n = 1'b1;
        $display("equivalence: calibration and %0d conversions with random decisions", CONVERSIONS);
        repeat (CAL_CLOCKS + CONVERSIONS * CONVERSION_CLOCKS + 1) @(posedge clk);

        // Reset in mid-conversion and in mid-search
        repeat (7) @(posedge clk);
        #20.0 rst_n = 1'b0;
        #100.0 rst_n = 1'b1;
        $display("equivalence: reset in mid-conversion, then in mid-search");
        repeat (12) @(posedge clk);
        #40.0 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #5.0 rst_n = 1'b1;
        repeat (CAL_CLOCKS + CONVERSIONS * CONVERSION_CLOCKS + 1) @(posedge clk);

        $display("equivalence: %0d comparisons over %0d conversions, %0d mismatches", compared, codes, mismatches);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
