// GUNSAR search engine before the modes, for the equivalence run

module gunsar_engine_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    input  logic       continuous,
    input  logic       start,
    input  logic [2:0] average,
    input  logic       cal_req,
    output logic       sample,
    output logic       track,
    output logic       connect,
    output logic [8:0] up_p,
    output logic [8:0] up_n,
    output logic       en,
    output logic [6:0] trim,
    output logic       centre,
    output logic       cal_done,
    output logic [9:0] code,
    output logic       valid,
    output logic       busy,
    output logic [13:0] mean,
    output logic       mean_valid,
    output logic       standby
);

    localparam logic [4:0] CAL_IDLE = 5'd31;
    localparam logic [6:0] TRIM_MID = 7'b100_0000;
    localparam logic [8:0] D9_TRIAL = 9'b1_0000_0000;

    logic [1:0] sync;
    logic [4:0] cal_count;
    logic [3:0] phase;
    logic       conn_rise;
    logic       conn_hold;

    logic [4:0] cal_next;
    logic [3:0] phase_next;
    logic [1:0] cal_step;
    logic [2:0] cal_bit;
    logic [3:0] conv_bit;

    assign cal_next   = cal_count + 5'd1;
    assign phase_next = phase + 4'd1;
    assign cal_step   = cal_count[1:0];
    assign cal_bit    = 3'd6 - cal_count[4:2];
    assign conv_bit   = 4'd14 - phase;

    // Modes not built yet: continuous conversion only
    assign busy       = !cal_done;
    assign mean       = {code, 4'd0};
    assign mean_valid = valid;
    assign standby    = 1'b0;

    // The DAC reaches its reference switches only between the two edges.
    assign connect = conn_rise & conn_hold;

    // Rising edge: reset release, sampling and reference connection
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync      <= 2'b00;
            cal_count <= CAL_IDLE;
            phase     <= 4'd15;
            sample    <= 1'b1;
            conn_rise <= 1'b1;
        end else begin
            sync <= {sync[0], 1'b1};

            if (!cal_done) begin
                if (sync[1]) begin
                    cal_count <= cal_next;
                    sample    <= (cal_next[1:0] <= 2'd1);
                end
                conn_rise <= 1'b1;
            end else begin
                phase     <= phase_next;
                sample    <= (phase_next <= 4'd3);
                // The DAC holds CONNECT back until its input switches are off.
                conn_rise <= (phase_next >= 4'd4);
            end
        end
    end

    // Falling edge: decisions, trim search and DAC moves
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= TRIM_MID;
            centre    <= 1'b0;
            cal_done  <= 1'b0;
            track     <= 1'b0;
            conn_hold <= 1'b1;
            en        <= 1'b1;
            up_p      <= D9_TRIAL;
            up_n      <= D9_TRIAL;
            code      <= 10'd0;
            valid     <= 1'b0;
        end else if (!cal_done) begin
            // Keep firing the latch until the search starts, so the untrimmed offset can be read.
            if (cal_count == CAL_IDLE) begin
                en <= !sync[1];
            end else begin
                en <= (cal_step == 2'd2);

                if (cal_step == 2'd3) begin
                    if (dout) trim[cal_bit] <= 1'b0;

                    if (cal_bit != 3'd0) begin
                        trim[cal_bit - 3'd1] <= 1'b1;
                    end else begin
                        cal_done  <= 1'b1;
                        centre    <= 1'b1;
                        conn_hold <= 1'b0;
                        up_p      <= 9'd0;
                        up_n      <= 9'd0;
                    end
                end
            end
        end else begin
            track     <= (phase <= 4'd3);
            conn_hold <= (phase != 4'd15);
            en        <= (phase >= 4'd5) && (phase <= 4'd14);
            valid     <= (phase == 4'd15);

            // Open the D9 trial before the reference switches close
            if (phase == 4'd4) begin
                up_p <= D9_TRIAL;
                up_n <= D9_TRIAL;
            end

            // Decide D9 to D1 and open the next trial
            if ((phase >= 4'd6) && (phase <= 4'd14)) begin
                up_p[conv_bit] <= dout;
                up_n[conv_bit] <= !dout;
                if (conv_bit != 4'd0) begin
                    up_p[conv_bit - 4'd1] <= 1'b1;
                    up_n[conv_bit - 4'd1] <= 1'b1;
                end
            end

            // Decide D0 and release the DAC
            if (phase == 4'd15) begin
                code <= {up_p, dout};
                up_p <= 9'd0;
                up_n <= 9'd0;
            end
        end
    end

endmodule
