// GUNSAR search engine

module gunsar_engine (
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
    localparam logic [4:0] CAL_LAST = 5'd27;
    localparam logic [6:0] TRIM_MID = 7'b100_0000;
    localparam logic [8:0] D9_TRIAL = 9'b1_0000_0000;
    localparam logic [2:0] AVERAGE_MAX = 3'd4;

    // Clocks of wake after standby, before the next frame or search
    localparam logic [2:0] WAKE_CLOCKS = 3'd4;

    // Engine states, held on the rising edge
    localparam logic [1:0] SEARCH = 2'd0;
    localparam logic [1:0] FRAME  = 2'd1;
    localparam logic [1:0] IDLE   = 2'd2;
    localparam logic [1:0] WAKE   = 2'd3;

    logic [1:0] sync;
    logic [1:0] state;
    logic [4:0] cal_count;
    logic [3:0] phase;
    logic [2:0] wake_count;
    logic       conn_rise;
    logic       conn_hold;

    // Requests and the averaging group
    logic       start_last, cal_last, continuous_last;
    logic       start_held, cal_held;
    logic       reading;
    logic [2:0] group_size;
    logic [3:0] group_count;
    logic [13:0] total;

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

    // Ends of the timed states
    logic search_end, frame_end, wake_end, group_last;
    logic [3:0] group_top;

    assign search_end = (state == SEARCH) && (cal_count == CAL_LAST);
    assign frame_end  = (state == FRAME) && (phase == 4'd15);
    assign wake_end   = (state == WAKE) && (wake_count == WAKE_CLOCKS - 3'd1);
    assign group_top  = ~(4'hf << group_size);
    assign group_last = (group_count == group_top);

    // Requests taken at this edge
    logic start_edge, cal_edge, start_take, cal_take;

    assign start_edge = start && !start_last;
    assign cal_edge   = cal_req && !cal_last;
    assign start_take = start_edge && !continuous && !reading;
    assign cal_take   = cal_edge && (state != SEARCH) && !cal_held;

    // What follows the end of a frame, search or wake
    // The choice reads only what was held before this edge, because the falling edge ahead of a
    // search has already returned the trim to TRIM_MID. A CAL_REQ or CONTINUOUS change sampled
    // at the edge that starts a conversion therefore acts at the end of that conversion.
    logic more_frames, search_next, reading_next, group_next;
    logic [1:0] state_next;

    assign more_frames  = frame_end && !group_last && (reading || (continuous_last && !start_held && !cal_held));
    assign search_next  = cal_held && (frame_end || wake_end) && !(frame_end && reading && !group_last);
    assign reading_next = start_held && !search_next && !more_frames;

    always_comb begin
        state_next = state;
        group_next = 1'b0;
        if (state == IDLE) begin
            if (start_take || cal_take || start_held || cal_held || continuous) state_next = WAKE;
        end else if (search_end || frame_end || wake_end) begin
            if (more_frames) begin
                state_next = FRAME;
            end else if (search_next) begin
                state_next = SEARCH;
            end else if (start_held || continuous_last) begin
                state_next = FRAME;
                group_next = 1'b1;
            end else if (start_take || cal_take) begin
                // Skip standby for a request taken at this very edge
                state_next = WAKE;
            end else begin
                state_next = IDLE;
            end
        end
    end

    // The DAC reaches its reference switches only between the two edges.
    assign connect = conn_rise & conn_hold;

    // Rising edge: reset release, requests, sampling and reference connection
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync        <= 2'b00;
            state       <= SEARCH;
            cal_count   <= CAL_IDLE;
            phase       <= 4'd15;
            wake_count  <= 3'd0;
            sample      <= 1'b1;
            conn_rise   <= 1'b1;
            standby     <= 1'b0;
            // A request pin held high through reset must fall before it counts.
            start_last  <= 1'b1;
            cal_last    <= 1'b1;
            continuous_last <= 1'b1;
            start_held  <= 1'b0;
            cal_held    <= 1'b0;
            reading     <= 1'b0;
            group_size  <= 3'd0;
            group_count <= 4'd0;
        end else begin
            sync       <= {sync[0], 1'b1};
            start_last <= start;
            cal_last   <= cal_req;
            continuous_last <= continuous;
            state      <= state_next;
            standby    <= (state_next == IDLE);

            // Hold requests until their turn
            if (reading_next && group_next) start_held <= 1'b0;
            else if (start_take) start_held <= 1'b1;
            if (search_next) cal_held <= 1'b0;
            else if (cal_take) cal_held <= 1'b1;

            // Count the wake
            wake_count <= (state == WAKE) ? wake_count + 3'd1 : 3'd0;

            // Track the reading and its averaging group
            if (frame_end && group_last) reading <= 1'b0;
            if (group_next) begin
                reading     <= reading_next;
                group_size  <= (average > AVERAGE_MAX) ? AVERAGE_MAX : average;
                group_count <= 4'd0;
            end else if (more_frames) begin
                group_count <= group_count + 4'd1;
            end

            case (state_next)
                SEARCH: begin
                    if (state != SEARCH) begin
                        cal_count <= 5'd0;
                        sample    <= 1'b1;
                    end else if (sync[1]) begin
                        cal_count <= cal_next;
                        sample    <= (cal_next[1:0] <= 2'd1);
                    end
                    conn_rise <= 1'b1;
                end
                FRAME: begin
                    cal_count <= CAL_IDLE;
                    if (state == FRAME && !frame_end) begin
                        phase     <= phase_next;
                        sample    <= (phase_next <= 4'd3);
                        // The DAC holds CONNECT back until its input switches are off.
                        conn_rise <= (phase_next >= 4'd4);
                    end else begin
                        phase     <= 4'd0;
                        sample    <= 1'b1;
                        conn_rise <= 1'b0;
                    end
                end
                default: begin
                    // Idle and wake hold the first clock of a frame: tracking, latch off
                    cal_count <= CAL_IDLE;
                    phase     <= 4'd0;
                    sample    <= 1'b1;
                    conn_rise <= 1'b0;
                end
            endcase
        end
    end

    // Falling edge: decisions, trim search, DAC moves and readback
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= TRIM_MID;
            centre     <= 1'b0;
            cal_done   <= 1'b0;
            track      <= 1'b0;
            conn_hold  <= 1'b1;
            en         <= 1'b1;
            up_p       <= D9_TRIAL;
            up_n       <= D9_TRIAL;
            code       <= 10'd0;
            valid      <= 1'b0;
            busy       <= 1'b1;
            mean       <= 14'd0;
            mean_valid <= 1'b0;
            total      <= 14'd0;
        end else begin
            busy <= start_held || cal_held || (reading && !(frame_end && group_last))
                    || ((state == SEARCH) && !search_end);

            if (state == SEARCH) begin
                valid      <= 1'b0;
                mean_valid <= 1'b0;

                // Keep firing the latch until the search starts, so the untrimmed offset can be read.
                if (cal_count == CAL_IDLE) begin
                    en <= !sync[1];
                end else begin
                    en <= (cal_step == 2'd2);

                    // Leave the inputs and take the D9 trial state on both sides
                    if (cal_count == 5'd0) begin
                        track     <= 1'b0;
                        conn_hold <= 1'b1;
                        up_p      <= D9_TRIAL;
                        up_n      <= D9_TRIAL;
                    end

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
                track      <= (phase <= 4'd3);
                conn_hold  <= (phase != 4'd15);
                en         <= (phase >= 4'd5) && (phase <= 4'd14);
                valid      <= frame_end;
                mean_valid <= frame_end && group_last;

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

                // Decide D0, release the DAC and add the code to the group
                if (frame_end) begin
                    code <= {up_p, dout};
                    up_p <= 9'd0;
                    up_n <= 9'd0;
                    if (group_last) begin
                        mean <= (((group_count == 4'd0) ? 14'd0 : total) + {4'd0, up_p, dout})
                                << (3'd4 - group_size);
                    end else begin
                        total <= ((group_count == 4'd0) ? 14'd0 : total) + {4'd0, up_p, dout};
                    end
                end

                // Return to TRIM_MID with the centring cell off, a clock ahead of the first trial
                if (search_next) begin
                    trim     <= TRIM_MID;
                    centre   <= 1'b0;
                    cal_done <= 1'b0;
                end
            end
        end
    end

endmodule
