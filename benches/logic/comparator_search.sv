// Comparator threshold search

`timescale 1ns / 1ps

// Successive approximation of the comparator's switching input, one decision a firing
module comparator_search #(
    parameter int BITS = 10
) (
    input  logic            clk,
    input  logic            search,
    input  logic            en,
    input  logic            dout,
    output logic [BITS-1:0] level
);

    localparam logic [BITS-1:0] MIDDLE = 1 << (BITS - 1);

    logic [BITS-1:0] trial;
    logic            fired;
    integer          log_file;

    initial begin
        log_file = $fopen("search.log", "w");
        level = MIDDLE;
        trial = MIDDLE;
        fired = 1'b0;
    end

    // Note a firing of the latch inside the window
    always @(posedge clk) begin
        fired = search && en && (trial != 0);
        if (!search) begin
            level = MIDDLE;
            trial = MIDDLE;
        end
    end

    // Keep the trial bit while the input is below the threshold, then halve the step
    always @(negedge clk) begin
        if (fired) begin
            $fdisplay(log_file, "trial %0.3f %0d %0d", $realtime, level, dout);
            $fflush(log_file);
            if (dout) level = level & ~trial;
            trial = trial >> 1;
            level = level | trial;
        end
    end

endmodule

// Engine and search in one co-simulation, since ivlng serves one vector each way
module comparator_search_cosim (
    input  logic [3:0]  pins_in,
    output logic [18:0] pins_out
);

    logic        clk, rst_n, dout, search;
    logic [30:0] engine_pins;
    logic [9:0]  level;

    assign {clk, rst_n, dout, search} = pins_in;

    // Pass on the comparator controls alone: EN, TRIM[6:0] and CENTRE
    assign pins_out = {engine_pins[9:1], level};

    // Run the engine in continuous mode, as after power-up
    gunsar_engine_cosim engine (
        .pins_in({clk, rst_n, dout, 1'b1, 1'b0, 1'b0, 3'd0}), .pins_out(engine_pins));

    comparator_search #(.BITS(10)) searcher (
        .clk(clk), .search(search), .en(engine_pins[9]), .dout(dout), .level(level));

endmodule
