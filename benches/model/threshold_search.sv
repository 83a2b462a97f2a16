// Comparator threshold search for the model's offset run

`timescale 1ns / 1ps

// Search alone in one co-simulation, started by SEARCH once the inputs have settled
module threshold_search_cosim (
    input  logic [2:0] pins_in,
    output logic [9:0] pins_out
);

    logic clk, dout, search;

    assign {clk, dout, search} = pins_in;

    comparator_search #(.BITS(10)) searcher (
        .clk(clk), .search(search), .en(1'b1), .dout(dout), .level(pins_out));

endmodule
