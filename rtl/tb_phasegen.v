// Testbench of phasegen, timed by ticks counted on its outputs
`timescale 1ns / 100ps

module tb_phasegen;

    localparam integer PERIOD  = 80;
    localparam integer TIMEOUT = 4000;
    localparam integer PRINTED = 40;

    // signal indices
    localparam integer PHI2 = 0, PHI3 = 1, PHI1 = 2, PHI2E = 3, PHI1E = 4, RST = 5;

    reg  clk   = 1'b0;
    reg  reset = 1'b1;
    wire phi1, phi1e, phi2, phi2e, phi3, rst;

    phasegen dut (
        .clk(clk), .reset(reset),
        .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .phi3(phi3), .rst(rst)
    );

    // 80 MHz
    always #6.25 clk = ~clk;

    integer tick = 0;
    integer errors = 0;

    function automatic string name(input integer i);
        case (i)
            PHI2:    name = "phi2";
            PHI3:    name = "phi3";
            PHI1:    name = "phi1";
            PHI2E:   name = "phi2e";
            PHI1E:   name = "phi1e";
            RST:     name = "rst";
            default: name = "reset";
        endcase
    endfunction

    function automatic integer width(input integer i);
        case (i)
            PHI2:    width = 56;
            PHI3:    width = 4;
            PHI1:    width = 16;
            PHI2E:   width = 55;
            PHI1E:   width = 15;
            default: width = 20;
        endcase
    endfunction

    task automatic error(input string what);
        errors = errors + 1;
        if (errors <= PRINTED) $display("tick %0d: %s", tick, what);
        if (errors == PRINTED) $display("further errors are counted but not printed");
    endtask

    task automatic verdict;
        if (errors == 0) begin
            $display("tb_phasegen: PASS");
            $finish;
        end else begin
            $display("tb_phasegen: FAIL %0d errors", errors);
            $fatal(1);
        end
    endtask

    // tick count and time-out
    always @(posedge clk) begin
        tick = tick + 1;
        if (tick > TIMEOUT) begin
            error($sformatf("time-out after %0d ticks", TIMEOUT));
            verdict;
        end
    end

    // what the outputs have shown since the last reset
    reg [5:0] previous;
    integer   rise_at [0:5];
    integer   fall_at [0:5];
    integer   last_rise [0:5];
    integer   widths [0:5];
    integer   phase;
    integer   run_ticks;
    integer   i;

    task automatic forget;
        for (i = 0; i < 6; i = i + 1) begin
            rise_at[i] = -1;
            fall_at[i] = -1;
            last_rise[i] = -1;
            widths[i] = 0;
        end
        previous = 6'b0;
        phase = -1;
        run_ticks = 0;
    endtask

    // every phase must have completed once in every full period of a run
    task automatic check_run;
        for (i = 0; i < 6; i = i + 1)
            if (widths[i] < run_ticks / PERIOD)
                error($sformatf("%s completed %0d times in a run of %0d ticks", name(i), widths[i], run_ticks));
    endtask

    initial forget;

    // Sample at the falling clock edge, half a tick after the outputs change. Reset changes
    // just after it, so its value here is the one the last rising edge saw.
    reg [5:0] now, rose, fell;

    always @(negedge clk) begin
        now = {rst, phi1e, phi2e, phi1, phi3, phi2};

        if (reset) begin
            if (now !== 6'b0)
                error($sformatf("reset held, outputs rst phi1e phi2e phi1 phi3 phi2 = %b", now));
            if (run_ticks > 0) check_run;
            forget;
        end else if (^now === 1'bx) begin
            error($sformatf("outputs unknown: rst phi1e phi2e phi1 phi3 phi2 = %b", now));
        end else begin
            // first tick after reset
            if (run_ticks == 0 && now !== 6'b001001)
                error($sformatf("first tick after reset, rst phi1e phi2e phi1 phi3 phi2 = %b, expected 001001", now));
            run_ticks = run_ticks + 1;

            rose = now & ~previous;
            fell = ~now & previous;

            // non-overlap
            if (now[PHI1] + now[PHI2] + now[PHI3] > 1)
                error($sformatf("phases overlap: phi1 %b phi2 %b phi3 %b", now[PHI1], now[PHI2], now[PHI3]));
            if (now[PHI2E] && !now[PHI2]) error("phi2e high while phi2 is low");
            if (now[PHI1E] && !now[PHI1]) error("phi1e high while phi1 is low");

            // falling edges and widths
            for (i = 0; i < 6; i = i + 1)
                if (fell[i]) begin
                    if (tick - rise_at[i] != width(i))
                        error($sformatf("%s high for %0d ticks, expected %0d", name(i), tick - rise_at[i], width(i)));
                    widths[i] = widths[i] + 1;
                    fall_at[i] = tick;
                end
            if (fell[PHI2] && fall_at[PHI2E] != tick - 1)
                error("phi2e does not fall one tick before phi2");
            if (fell[PHI1] && fall_at[PHI1E] != tick - 1)
                error("phi1e does not fall one tick before phi1");
            if (fell[RST] != fell[PHI1E]) error("rst and phi1e do not fall together");

            // rising edges
            if (rose[PHI2E] != rose[PHI2]) error("phi2e and phi2 do not rise together");
            if (rose[PHI1E] != rose[PHI1]) error("phi1e and phi1 do not rise together");
            if (rose[RST] != rose[PHI3]) error("rst and phi3 do not rise together");

            for (i = 0; i < 6; i = i + 1)
                if (rose[i]) begin
                    if (last_rise[i] >= 0 && tick - last_rise[i] != PERIOD)
                        error($sformatf("%s period %0d ticks, expected %0d", name(i), tick - last_rise[i], PERIOD));
                    last_rise[i] = tick;
                    rise_at[i] = tick;
                end

            // order and gaps
            for (i = PHI2; i <= PHI1; i = i + 1)
                if (rose[i]) begin
                    if (phase != (i == PHI2 ? (run_ticks == 1 ? -1 : PHI1) : i - 1))
                        error($sformatf("%s rises after %s", name(i), name(phase)));
                    phase = i;
                end
            if (rose[PHI3] && tick - fall_at[PHI2] != 1)
                error($sformatf("gap phi2 to phi3 %0d ticks, expected 1", tick - fall_at[PHI2]));
            if (rose[PHI1] && tick - fall_at[PHI3] != 1)
                error($sformatf("gap phi3 to phi1 %0d ticks, expected 1", tick - fall_at[PHI3]));
            if (rose[PHI2] && run_ticks > 1 && tick - fall_at[PHI1] != 2)
                error($sformatf("gap phi1 to phi2 %0d ticks, expected 2", tick - fall_at[PHI1]));

            previous = now;
        end
    end

    // reset for some ticks, applied just after a falling clock edge
    task automatic hold_reset(input integer ticks);
        @(negedge clk) #1 reset = 1'b1;
        repeat (ticks) @(negedge clk);
        #1 reset = 1'b0;
    endtask

    initial begin
        // power-on reset
        repeat (3) @(negedge clk);
        #1 reset = 1'b0;

        // six periods, then a reset in the middle of phi1
        repeat (6) @(posedge phi1);
        repeat (6) @(negedge clk);
        hold_reset(2);

        // one tick of reset in the middle of phi3
        repeat (4) @(posedge phi3);
        repeat (1) @(negedge clk);
        hold_reset(1);

        // reset in the middle of phi2, held five ticks
        repeat (4) @(posedge phi2);
        repeat (29) @(negedge clk);
        hold_reset(5);

        // reset in the gap after phi1
        repeat (2) @(negedge phi1);
        hold_reset(3);

        repeat (3) @(negedge phi1);
        repeat (5) @(negedge clk);
        #1 check_run;
        verdict;
    end

endmodule
