// Testbench of trimsearch against a comparator model
`timescale 1ns / 100ps

module tb_trimsearch;

    localparam integer MSB_EDGE  = 16;
    localparam integer BIT_EDGES = 8;
    localparam integer DONE_EDGE = 62;
    localparam integer TIMEOUT   = 10000;
    localparam integer PRINTED   = 40;

    // comparator models
    localparam integer TARGET = 0, WORD = 1;

    reg        phi1  = 1'b0;
    reg        start = 1'b0;
    reg        above = 1'b0;
    wire [5:0] d;
    wire       done;

    trimsearch dut (.phi1(phi1), .start(start), .above(above), .d(d), .done(done));

    // phi1 of 1 us, high for 200 ns
    always begin
        #800 phi1 = 1'b1;
        #200 phi1 = 1'b0;
    end

    integer   cycles = 0;
    integer   errors = 0;
    integer   finals = 0;
    integer   model = TARGET;
    reg [5:0] target = 6'd0;
    reg [5:0] word = 6'd0;

    task automatic error(input string what);
        errors = errors + 1;
        if (errors <= PRINTED) $display("cycle %0d: %s", cycles, what);
        if (errors == PRINTED) $display("further errors are counted but not printed");
    endtask

    task automatic verdict;
        if (errors == 0) begin
            $display("tb_trimsearch: PASS");
            $finish;
        end else begin
            $display("tb_trimsearch: FAIL %0d errors", errors);
            $fatal(1);
        end
    endtask

    // the bit decided at an edge counted from the start edge, or -1
    function automatic integer decided(input integer edges);
        if (edges >= MSB_EDGE && edges <= MSB_EDGE + 5 * BIT_EDGES && (edges - MSB_EDGE) % BIT_EDGES == 0)
            decided = 5 - (edges - MSB_EDGE) / BIT_EDGES;
        else
            decided = -1;
    endfunction

    // the bit on trial when an edge comes, or -1
    function automatic integer on_trial(input integer edges);
        if (edges < MSB_EDGE)
            on_trial = 5;
        else if (edges < MSB_EDGE + 5 * BIT_EDGES)
            on_trial = 4 - (edges - MSB_EDGE) / BIT_EDGES;
        else
            on_trial = -1;
    endfunction

    function automatic [5:0] final_code;
        final_code = model == TARGET ? target : ~word;
    endfunction

    // edges since start and the expected code
    integer   edges = -1;
    integer   bit_index;
    reg [5:0] expected;
    reg [5:0] shown;

    always @(negedge phi1) begin
        cycles = cycles + 1;
        if (cycles > TIMEOUT) begin
            error($sformatf("time-out after %0d phi1 cycles", TIMEOUT));
            verdict;
        end

        if (start) begin
            edges = 0;
            expected = 6'b100000;
        end else if (edges >= 0) begin
            edges = edges + 1;
            bit_index = decided(edges);
            if (bit_index >= 0) begin
                if (model == TARGET ? expected > target : word[bit_index])
                    expected[bit_index] = 1'b0;
                if (bit_index > 0) expected[bit_index - 1] = 1'b1;
            end
        end
    end

    // Check what the last fall of phi1 left, then set the comparator for the next one. In the
    // WORD model the comparator gives the opposite answer at every edge that decides no bit, so
    // a decision taken at the wrong edge changes the code.
    always @(posedge phi1) begin
        if (edges < 0) begin
            if (done !== 1'b0) error("done high before any start");
        end else begin
            if (d !== expected) begin
                if (d !== shown && decided(edges) < 0 && edges > 0)
                    error($sformatf("d changed to %b at edge %0d after start, which decides no bit", d, edges));
                else
                    error($sformatf("d = %b at edge %0d after start, expected %b", d, edges, expected));
            end
            if (done !== (edges >= DONE_EDGE))
                error($sformatf("done = %b at edge %0d after start", done, edges));
            if (edges == DONE_EDGE) begin
                if (d !== final_code())
                    error($sformatf("search ended on %b, expected %b", d, final_code()));
                finals = finals + 1;
            end
        end
        shown = d;

        if (model == TARGET)
            above = d > target;
        else if (decided(edges + 1) >= 0)
            above = word[decided(edges + 1)];
        else if (on_trial(edges + 1) >= 0)
            above = ~word[on_trial(edges + 1)];
        else
            above = ~above;
    end

    // start seen at the next fall of phi1 only
    task automatic pulse_start;
        @(posedge phi1) #1 start = 1'b1;
        @(posedge phi1) #1 start = 1'b0;
    endtask

    // wait for done within a bound, then a few cycles with the code held
    task automatic finish_search;
        integer waited;
        waited = 0;
        while (!done && waited < DONE_EDGE + 8) begin
            @(posedge phi1);
            waited = waited + 1;
        end
        if (!done) error("done did not rise");
        repeat (3) @(posedge phi1);
    endtask

    task automatic search_target(input [5:0] code);
        model = TARGET;
        target = code;
        pulse_start;
        finish_search;
    endtask

    task automatic search_word(input [5:0] decisions);
        model = WORD;
        word = decisions;
        pulse_start;
        finish_search;
    endtask

    // a second start, seen at the given edge of the first search
    task automatic restart_at(input integer edge_count, input [5:0] first, input [5:0] second);
        model = TARGET;
        target = first;
        pulse_start;
        while (edges < edge_count - 1) @(posedge phi1);
        target = second;
        #1 start = 1'b1;
        @(posedge phi1) #1 start = 1'b0;
        finish_search;
    endtask

    integer code;
    integer searches = 0;

    initial begin
        repeat (3) @(posedge phi1);

        // every target
        for (code = 0; code < 64; code = code + 1) begin
            search_target(code);
            searches = searches + 1;
        end

        // fixed comparator decisions, MSB first
        search_word(6'b101010);
        search_word(6'b010101);
        search_word(6'b111111);
        search_word(6'b000000);
        search_word(6'b110001);
        search_word(6'b001110);
        searches = searches + 6;

        // restarts during a search, at the MSB decision, mid-search and on the last edges
        restart_at(MSB_EDGE, 6'd40, 6'd23);
        restart_at(30, 6'd45, 6'd18);
        restart_at(DONE_EDGE - 1, 6'd7, 6'd56);
        restart_at(DONE_EDGE, 6'd63, 6'd0);
        searches = searches + 4;

        if (finals != searches)
            error($sformatf("%0d searches ended of %0d started", finals, searches));
        verdict;
    end

endmodule
