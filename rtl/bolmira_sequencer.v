// ---------------------------------------------------------------------------
// bolmira_sequencer.v    Vector ports of the sequencer for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen reorders scalar ports, so d_cosim sees one vector each way.
module bolmira_sequencer (
    input  wire [3:0] din,
    output wire [3:0] dout
);

    sequencer core (
        .clk       (din[3]),
        .conv      (din[2]),
        .range_pin (din[1]),
        .en        (din[0]),
        .chop      (dout[3]),
        .dem       (dout[2]),
        .range_l   (dout[1]),
        .enable    (dout[0])
    );

endmodule
