// GUNSAR engine for d_cosim

`timescale 1ns / 1ps

module gunsar_engine_cosim (
    input  logic [8:0]  pins_in,
    output logic [30:0] pins_out
);

    logic       clk, rst_n, dout, continuous, start, cal_req;
    logic [2:0] average;
    logic       sample, track, connect, en, centre, cal_done, valid;
    logic       busy, mean_valid, standby;
    logic [13:0] mean;
    logic [8:0] up_p, up_n;
    logic [6:0] trim;
    logic [9:0] code;

    assign {clk, rst_n, dout, continuous, start, cal_req, average} = pins_in;
    // Drive only the pins that reach the analog blocks, since ivlng passes at most 32 bits a vector.
    assign pins_out = {sample, track, connect, up_p, up_n, en, trim, centre, standby};

    gunsar_engine engine (.*);

    // Record events for the bench measurements
    integer log_file;
    integer clocks;
    real    release_ns;
    logic   fired;

    initial begin
        log_file = $fopen("engine.log", "w");
        clocks = -1;
        fired = 1'b0;
    end

    always @(posedge rst_n) begin
        release_ns = $realtime;
        clocks = 0;
        $fdisplay(log_file, "release %0.3f", release_ns); $fflush(log_file);
    end

    always @(negedge rst_n) begin
        clocks = -1;
        $fdisplay(log_file, "reset %0.3f", $realtime); $fflush(log_file);
    end

    always @(posedge clk) begin
        if (rst_n && !cal_done && clocks >= 0) clocks = clocks + 1;
        fired = en;
        if (fired) $fdisplay(log_file, "fire %0.3f", $realtime); $fflush(log_file);
    end

    always @(negedge clk) begin
        if (fired) $fdisplay(log_file, "decision %0.3f %0d", $realtime, dout); $fflush(log_file);
    end

    always @(negedge sample) begin
        if (cal_done) begin
            $fdisplay(log_file, "sample %0.3f", $realtime); $fflush(log_file);
        end
    end

    // Count a requested search's clocks from the edge that took its CAL_REQ
    integer edges;
    integer request_edge;
    logic   requested;
    logic   searching;

    initial begin
        edges = 0;
        request_edge = 0;
        requested = 1'b0;
        searching = 1'b0;
    end

    always @(posedge clk) begin
        edges = edges + 1;
        if (searching) begin
            $fdisplay(log_file, "search %0.3f", $realtime); $fflush(log_file);
            searching = 1'b0;
        end
    end

    // Read the held request between edges, where the engine's registers are settled
    always @(negedge clk) begin
        if (engine.cal_held && !requested) begin
            requested = 1'b1;
            request_edge = edges;
        end
    end

    always @(negedge cal_done) begin
        if (rst_n && requested) searching = 1'b1;
    end

    always @(posedge cal_done) begin
        if (requested) begin
            $fdisplay(log_file, "cal_done %0.3f clocks %0d trim %0d", $realtime, edges - request_edge + 1, trim);
            requested = 1'b0;
        end else begin
            $fdisplay(log_file, "cal_done %0.3f clocks %0d trim %0d", $realtime, clocks, trim);
        end
        $fflush(log_file);
    end

    always @(negedge rst_n) requested = 1'b0;

    always @(standby) begin
        $fdisplay(log_file, "standby %0.3f %0d", $realtime, standby); $fflush(log_file);
    end

    always @(busy) begin
        $fdisplay(log_file, "busy %0.3f %0d", $realtime, busy); $fflush(log_file);
    end

    always @(posedge mean_valid) begin
        $fdisplay(log_file, "mean %0.3f %0d", $realtime, mean); $fflush(log_file);
    end

    always @(posedge valid) begin
        $fdisplay(log_file, "code %0.3f %0d", $realtime, code); $fflush(log_file);
    end

endmodule
