// ---------------------------------------------------------------------------
// reset_tb.sv    Unknown sequencer outputs after three reset edges
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 312.5;   // 1.6 MHz CLK
    localparam int  RESET_EDGES = 3;

    // -----------------------------------------------------------------------
    // One sequencer for each RANGE level
    // -----------------------------------------------------------------------
    logic       clk  = 1'b0;
    logic       conv = 1'b0;
    logic       en   = 1'bx;
    logic [1:0] chop, dem, range_l, enable;

    for (genvar level = 0; level < 2; level++) begin : sequencers
        sequencer dut (
            .clk       (clk),
            .conv      (conv),
            .range_pin (level[0]),
            .en        (en),
            .chop      (chop[level]),
            .dem       (dem[level]),
            .range_l   (range_l[level]),
            .enable    (enable[level])
        );
    end

    function automatic int unknown_bits();
        logic [7:0] outputs;
        int         count;
        outputs = {chop, dem, range_l, enable};
        count   = 0;
        for (int i = 0; i < 8; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count += 1;
        return count;
    endfunction

    // -----------------------------------------------------------------------
    // EN low from an unknown state, CLK running
    // -----------------------------------------------------------------------
    initial begin
        #(HALF_PERIOD / 2) en = 1'b0;

        for (int edges = 1; edges <= RESET_EDGES; edges++) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;

            // Each vector prints the range L sequencer first
            if (edges == RESET_EDGES - 1)
                $display("# after %0d CLK rising edges: chop %b, dem %b, range_l %b, enable %b",
                         edges, chop, dem, range_l, enable);
        end

        $display("# after %0d CLK rising edges: chop %b, dem %b, range_l %b, enable %b",
                 RESET_EDGES, chop, dem, range_l, enable);
        $display("unknown_outputs = %0d", unknown_bits());
        $finish(0);
    end

endmodule
