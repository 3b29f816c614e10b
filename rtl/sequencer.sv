// ---------------------------------------------------------------------------
// sequencer.sv    Chopper divider, DEM state and range latch
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic conv,
    input  logic range_pin,
    input  logic en,
    output logic chop,
    output logic dem,
    output logic range_l,
    output logic enable
);

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    // EN low clears the registers at once, even with CLK stopped, so the
    // amplifier is switched off without waiting for a clock. The release is
    // synchronised so that no register leaves reset close to a CLK edge.
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk or negedge en) begin
        if (!en) reset_sync <= 2'b00;
        else     reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run    = reset_sync[1];
    assign enable = run;

    // -----------------------------------------------------------------------
    // CONV synchroniser and edge detector
    // -----------------------------------------------------------------------
    // The stages reset to one, so a CONV pulse that is already high when EN
    // is released is not taken for a conversion reset at an unknown phase.
    logic [2:0] conv_sync;
    logic       conv_rise;

    always_ff @(posedge clk or negedge run) begin
        if (!run) conv_sync <= 3'b111;
        else      conv_sync <= {conv_sync[1:0], conv};
    end

    assign conv_rise = conv_sync[1] & ~conv_sync[2];

    // -----------------------------------------------------------------------
    // RANGE synchroniser
    // -----------------------------------------------------------------------
    // Not reset, because range_l must follow the pin while EN is low.
    logic [1:0] range_sync;

    always_ff @(posedge clk) begin
        range_sync <= {range_sync[0], range_pin};
    end

    // -----------------------------------------------------------------------
    // Chopper divider
    // -----------------------------------------------------------------------
    logic [5:0] count;

    always_ff @(posedge clk or negedge run) begin
        if (!run)           count <= 6'd0;
        else if (conv_rise) count <= 6'd0;
        else                count <= count + 6'd1;
    end

    assign chop = count[5];

    // -----------------------------------------------------------------------
    // DEM state and first-CONV flag
    // -----------------------------------------------------------------------
    logic converting;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            dem        <= 1'b0;
            converting <= 1'b0;
        end else if (conv_rise) begin
            dem        <= ~dem;
            converting <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Range latch
    // -----------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!converting || conv_rise) range_l <= range_sync[1];
    end

endmodule
