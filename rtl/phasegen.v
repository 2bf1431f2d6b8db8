// Phase generator of the readout channel. It counts the 80 MHz master clock in a period
// of 80 ticks and decodes phi2 (56 ticks), phi3 (4) and phi1 (16) from the count, with a
// gap of one tick after phi2 and after phi3 and two after phi1. phi2e and phi1e fall one
// tick before their phases, and rst runs from the rise of phi3 to the fall of phi1e.
//
// tick  0 .. 55  phi2 (phi2e to 54)
// tick 56        gap
// tick 57 .. 60  phi3, rst from 57
// tick 61        gap
// tick 62 .. 77  phi1 (phi1e and rst to 76)
// tick 78 .. 79  gap

`timescale 1ns / 100ps

module phasegen (
    input  wire clk,
    input  wire reset,
    output reg  phi1,
    output reg  phi1e,
    output reg  phi2,
    output reg  phi2e,
    output reg  phi3,
    output reg  rst
);

    localparam [6:0] PERIOD   = 7'd80;
    localparam [6:0] PHI2_END = 7'd55;
    localparam [6:0] PHI3_ON  = 7'd57;
    localparam [6:0] PHI3_END = 7'd60;
    localparam [6:0] PHI1_ON  = 7'd62;
    localparam [6:0] PHI1_END = 7'd77;

    // outputs are flip-flops, so they do not glitch; reset parks the count in the last gap tick
    reg  [6:0] tick;
    wire [6:0] next = (tick == PERIOD - 7'd1) ? 7'd0 : tick + 7'd1;

    always @(posedge clk) begin
        if (reset) begin
            tick  <= PERIOD - 7'd1;
            phi1  <= 1'b0;
            phi1e <= 1'b0;
            phi2  <= 1'b0;
            phi2e <= 1'b0;
            phi3  <= 1'b0;
            rst   <= 1'b0;
        end else begin
            tick  <= next;
            phi2  <= next <= PHI2_END;
            phi2e <= next <= PHI2_END - 7'd1;
            phi3  <= next >= PHI3_ON && next <= PHI3_END;
            phi1  <= next >= PHI1_ON && next <= PHI1_END;
            phi1e <= next >= PHI1_ON && next <= PHI1_END - 7'd1;
            rst   <= next >= PHI3_ON && next <= PHI1_END - 7'd1;
        end
    end

endmodule
