// Trim search of the readout channel: a binary search, MSB first, for the DAC code that
// returns the output to vcm. It samples the bench's comparator at each fall of phi1 and
// holds every trial code while the low-pass stage settles, 16 cycles for the MSB and 8 for
// the other bits, then the final code 6 more cycles before done rises, 62 cycles a search.
// A bit is cleared when the output lies above the threshold, since a higher code raises it.

`timescale 1ns / 100ps

module trimsearch (
    input  wire       phi1,
    input  wire       start,
    input  wire       above,
    output reg  [5:0] d,
    output reg        done
);

    // the MSB follows a full-scale output: 8 cycles leave 1.95 mV of a 1.4 V start
    parameter integer MSB_CYCLES = 16;
    localparam [4:0] BIT_CYCLES  = 5'd8;
    localparam [4:0] LAST_CYCLES = 5'd6;

    // the bit on trial, one-hot; zero once every bit is decided
    reg [5:0] trial;
    reg [4:0] wait_cycles;
    reg       busy;

    initial begin
        d = 6'd0;
        done = 1'b0;
        trial = 6'd0;
        wait_cycles = 5'd0;
        busy = 1'b0;
    end

    always @(negedge phi1) begin
        if (start) begin
            d           <= 6'b100000;
            trial       <= 6'b100000;
            wait_cycles <= MSB_CYCLES[4:0] - 5'd1;
            busy        <= 1'b1;
            done        <= 1'b0;
        end else if (busy) begin
            if (wait_cycles != 5'd0) begin
                wait_cycles <= wait_cycles - 5'd1;
            end else if (trial != 6'd0) begin
                // decide the bit on trial, then try the next one
                d <= ((above ? d & ~trial : d) | (trial >> 1));
                trial <= trial >> 1;
                wait_cycles <= (trial == 6'b000001 ? LAST_CYCLES : BIT_CYCLES) - 5'd1;
            end else begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
