// trim_msb: the phase generator and two trim searches, one with the MSB given 16 cycles and one with 8
// Two Verilator models in one ngspice process crashed it, so the bench's digital part is one model.

`timescale 1ns / 100ps

module trim_msb (
    input  wire       clk,
    input  wire       reset,
    input  wire       start,
    input  wire       above16,
    input  wire       above8,
    output wire       phi1,
    output wire       phi2,
    output wire [5:0] d16,
    output wire       done16,
    output wire [5:0] d8,
    output wire       done8
);

    wire phi1e, phi2e, phi3, rst;

    phasegen phases (
        .clk(clk), .reset(reset),
        .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .phi3(phi3), .rst(rst)
    );

    trimsearch msb16 (.phi1(phi1), .start(start), .above(above16), .d(d16), .done(done16));

    trimsearch #(.MSB_CYCLES(8)) msb8 (.phi1(phi1), .start(start), .above(above8), .d(d8), .done(done8));

endmodule
