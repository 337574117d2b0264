// ----------------------------------------------------------------------------
// trim_sar_cosim.sv   trim_sar wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its node lists onto the top module's ports in declaration
// order, so inputs and outputs are packed into one vector each to keep the
// order fixed. The first node of each list is the most significant bit.

module trim_sar_cosim (
    input  logic [3:0] inputs,
    output logic [8:0] outputs
);

    logic [3:0] code;
    logic       strobe;
    logic       search;
    logic       done;
    logic       active;
    logic       wake;

    trim_sar sar (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .cmp    (inputs[1]),
        .en     (inputs[0]),
        .code   (code),
        .strobe (strobe),
        .search (search),
        .done   (done),
        .active (active),
        .wake   (wake)
    );

    // active leaves inverted. The bridges read every output as 0 at the
    // transient's first point, before Icarus has run, and trim_sar resets
    // active high, so an inverted bit keeps the macro awake from the start
    // instead of waking every block in one bridge edge a moment later.
    assign outputs = {wake, ~active, done, search, strobe, code};

endmodule
