// GUNSAR engine reset test

`timescale 1ns / 1ps

module gunsar_engine_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dout = 1'b0;
    logic       sample, track, connect, en, centre, cal_done, valid;
    logic [8:0] up_p, up_n;
    logic [6:0] trim;
    logic [9:0] code;
    logic       continuous = 1'b1;
    logic       start = 1'b0;
    logic [2:0] average = 3'd0;
    logic       cal_req = 1'b0;
    logic       busy, mean_valid, standby;
    logic [13:0] mean;

    gunsar_engine engine (.*);

    always #31.25 clk = !clk;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [64:0] outputs;
        int count;
        outputs = {sample, track, connect, up_p, up_n, en, trim, centre, cal_done, code, valid,
                   busy, mean, mean_valid, standby};
        count = 0;
        foreach (outputs[bit_index]) begin
            if ($isunknown(outputs[bit_index])) count++;
        end
        return count;
    endfunction

    int worst_unknown = 0;
    int checks = 0;

    // Check every output at each clock edge from the first reset clock on
    always @(clk) begin
        if ($realtime > 40.0) begin
            checks++;
            if (unknown_bits() > worst_unknown) begin
                worst_unknown = unknown_bits();
                $display("unknown output bits at %0.1f ns: %0d", $realtime, worst_unknown);
            end
        end
    end

    // Toggle the comparator decision so that both branches of the search run
    always @(posedge clk) begin
        if (en) dout <= $urandom_range(0, 1);
    end

    initial begin
        // Assert reset after time zero, so the flip-flops see its falling edge
        #1 rst_n = 1'b0;
        $display("holding reset for 4 clocks");
        #249 rst_n = 1'b1;
        $display("released reset, running calibration and 4 conversions");
        #6000;
        $display("asserting reset again in mid-conversion");
        #20 rst_n = 1'b0;
        #500 rst_n = 1'b1;
        #2500;
        $display("checked %0d clock edges", checks);
        $display("unknown_outputs = %0d", worst_unknown);
        $finish;
    end

endmodule
