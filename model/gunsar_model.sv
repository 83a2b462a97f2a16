// GUNSAR real-number model

`timescale 1ns / 1ps

module gunsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       continuous,
    input  logic       start,
    input  logic [2:0] average,
    input  logic       cal_req,
    input  real        vinp,
    input  real        vinn,
    input  real        slope_p,
    input  real        slope_n,
    output logic [9:0] code,
    output logic       valid,
    output logic       cal_done,
    output logic [6:0] trim,
    output logic       busy,
    output logic [13:0] mean,
    output logic       mean_valid,
    output logic       standby
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  DUMMY = 9;
    localparam int  TRACKING_POINTS = 32;
    localparam int  INJECTION_POINTS = 16;
    localparam int  TRACKING = 0;
    localparam int  INJECTION = 1;
    localparam int  MAX_VALUES = 128;
    localparam int  SIDE_P = 0;
    localparam int  SIDE_N = 1;

    // Parameters simulated at the corner and sample, read from the file given by +parameters=
    real vref, temp_c;
    real cap [0:1][0:9];
    real parasitic [0:1];
    real offset, centre_offset, noise, wake_offset;
    real trim_offset [0:127];
    real injection_search;

    // Simulated curves, each interpolated in its input: TRACKING holds the tracking delay against
    // one side's input, INJECTION the top-plate switches' step against the differential input
    int  curve_count [0:1];
    real curve_x [0:1][0:TRACKING_POINTS-1];
    real curve_y [0:1][0:TRACKING_POINTS-1];
    int  seed;

    // Engine, the product's own logic
    logic       dout;
    logic       sample, track, connect, en, centre;
    logic [8:0] up_p, up_n;

    gunsar_engine engine (.*);

    // Read the parameter file, and stop on an unknown, short or missing entry
    task automatic read_parameters(input string path);
        string names [0:13] = '{"vref", "temp_c", "cap_p", "cap_n", "parasitic_p", "parasitic_n",
                                "offset", "centre_offset", "noise", "trim_offset", "tracking", "wake_offset",
                                "injection", "injection_search"};
        int expected [0:13] = '{1, 1, 10, 10, 1, 1, 1, 1, 1, 128, 0, 1, 0, 1};
        bit seen [0:13];
        integer file, count, index, entry, curve, limit;
        real value;
        real values [0:MAX_VALUES-1];
        reg [8*32:1] word;
        reg [8*256:1] comment;
        string key;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "gunsar_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            if ($fscanf(file, "%s", word) != 1) continue;
            key = word;

            // Skip a comment to the end of its line
            if (key.substr(0, 0) == "#") begin
                count = $fgets(comment, file);
                continue;
            end

            entry = -1;
            foreach (names[index]) if (names[index] == key) entry = index;
            if (entry < 0) $fatal(1, "gunsar_model: unknown parameter %s in %s", key, path);

            // Take every number up to the next name
            count = 0;
            while (count < MAX_VALUES && $fscanf(file, "%g", value) == 1) begin
                values[count] = value;
                count++;
            end

            // A curve gives its point count first, then each point's input and value
            curve = (key == "tracking") ? TRACKING : (key == "injection") ? INJECTION : -1;
            if (curve >= 0) begin
                limit = (curve == TRACKING) ? TRACKING_POINTS : INJECTION_POINTS;
                curve_count[curve] = $rtoi(values[0]);
                count--;
                expected[entry] = 2 * curve_count[curve];
                if (curve_count[curve] < 2 || curve_count[curve] > limit)
                    $fatal(1, "gunsar_model: %s needs 2 to %0d points in %s", key, limit, path);
            end
            if (count != expected[entry])
                $fatal(1, "gunsar_model: parameter %s in %s has %0d values, not %0d", key, path, count, expected[entry]);

            case (entry)
                0: vref = values[0];
                1: temp_c = values[0];
                2: for (index = 0; index <= DUMMY; index++) cap[SIDE_P][index] = values[index];
                3: for (index = 0; index <= DUMMY; index++) cap[SIDE_N][index] = values[index];
                4: parasitic[SIDE_P] = values[0];
                5: parasitic[SIDE_N] = values[0];
                6: offset = values[0];
                7: centre_offset = values[0];
                8: noise = values[0];
                9: for (index = 0; index < 128; index++) trim_offset[index] = values[index];
                10, 12: for (index = 0; index < curve_count[curve]; index++) begin
                    curve_x[curve][index] = values[2 * index + 1];
                    curve_y[curve][index] = values[2 * index + 2];
                end
                11: wake_offset = values[0];
                13: injection_search = values[0];
            endcase
            seen[entry] = 1'b1;
        end
        $fclose(file);

        foreach (names[index])
            if (!seen[index]) $fatal(1, "gunsar_model: parameter %s is missing from %s", names[index], path);
    endtask

    // Seeded unit Gaussian
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Value of one simulated curve at an input, linear between its points and held beyond its ends
    function automatic real curve_at(int curve, real x);
        int index;
        if (x <= curve_x[curve][0]) return curve_y[curve][0];
        for (index = 1; index < curve_count[curve]; index++) begin
            if (x <= curve_x[curve][index])
                return curve_y[curve][index - 1] + (curve_y[curve][index] - curve_y[curve][index - 1])
                       * (x - curve_x[curve][index - 1]) / (curve_x[curve][index] - curve_x[curve][index - 1]);
        end
        return curve_y[curve][curve_count[curve] - 1];
    endfunction

    // Whole capacitance on each top plate, the units and the parasitic, summed once read
    real whole [0:1];

    task automatic sum_capacitance();
        for (int side = SIDE_P; side <= SIDE_N; side++) begin
            whole[side] = parasitic[side];
            for (int index = 0; index <= DUMMY; index++) whole[side] += cap[side][index];
        end
    endtask

    // Bottom-plate voltage of one capacitor in the hold phase
    function automatic real bottom(int side, int index);
        if (index == DUMMY) return 0.0;
        return (side == SIDE_P ? up_p[index] : up_n[index]) ? vref : 0.0;
    endfunction

    // Charge on each top plate, with VCM taken as zero
    real charge [0:1];

    // Sample: the top plate opens at VCM while the bottom plates sit on the delayed input or on
    // the calibration trial state, and takes kT/C on its whole capacitance.
    task automatic take_sample(int side, real vin, real slope);
        real held = vin - slope * curve_at(TRACKING, vin);
        charge[side] = 0.0;
        for (int index = 0; index <= DUMMY; index++)
            charge[side] -= cap[side][index] * (track ? held : bottom(side, index));
        charge[side] += gauss() * $sqrt(BOLTZMANN * (temp_c + 273.15) * whole[side]);
    endtask

    // Top-plate voltage above VCM with the bottom plates in the present DAC state
    // The dummy stays on VSS, and the sum skips the bits on VSS, because this runs at every
    // firing and function calls dominate the model's run time in Icarus.
    function automatic real top(int side);
        logic [8:0] up = (side == SIDE_P) ? up_p : up_n;
        real sum = charge[side];
        for (int index = 0; index < DUMMY; index++) if (up[index]) sum += cap[side][index] * vref;
        return sum / whole[side];
    endfunction

    // Mark the first frame or search after standby, which decides before the wake shift has gone
    logic woken = 1'b0;

    always @(negedge standby) woken <= 1'b1;
    always @(posedge valid or posedge cal_done) woken <= 1'b0;

    // Comparator threshold: offset before trim, the trim code's shift, the centring cell and the wake
    function automatic real threshold();
        return offset + trim_offset[trim] + (centre ? centre_offset : 0.0) + (woken ? wake_offset : 0.0);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path)) path = "model.params";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_parameters(path);
        sum_capacitance();
        dout = 1'b0;
    end

    // Top-plate difference that the opening switches leave, held until the next sample
    real injected = 0.0;

    always @(negedge sample) begin
        take_sample(SIDE_P, vinp, slope_p);
        take_sample(SIDE_N, vinn, slope_n);
        injected = track ? curve_at(INJECTION, vinp - vinn) : injection_search;
    end

    // Fire the latch: the comparator's positive input is the N top plate
    always @(posedge clk) begin
        if (rst_n && en) begin
            dout <= (top(SIDE_N) - top(SIDE_P) + injected + noise * gauss()) > threshold();
        end
    end

endmodule
