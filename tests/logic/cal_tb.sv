// ---------------------------------------------------------------------------
// cal_tb.sv    self-checking bench of the trim search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_tb;

    localparam realtime HALF_PERIOD  = 12.5;
    localparam realtime WINDOW_NS    = 200.0;
    localparam realtime WATCHDOG_NS  = 5.0e6;
    localparam int      WAIT_CLOCKS  = 40;
    localparam int      DONE_CLOCKS  = 2 + 1 + WAIT_CLOCKS + 5 * 15;   // synchroniser, start, wait, bits
    localparam real     T_ZERO       = 0.75;
    localparam real     T_STEP       = 0.0177;
    localparam int      SPREADS      = 113;
    localparam real     SPREAD_FIRST = 0.77;
    localparam real     SPREAD_STEP  = 0.005;

    // bw order of the bandwidth case, two bits each from the left
    localparam logic [11:0] BW_ORDER = 12'b00_01_10_11_10_00;

    // clocks after en at which en falls or the clock stops, eight bits each
    localparam int          STOPS      = 8;
    localparam logic [63:0] STOP_ORDER = {8'd1, 8'd3, 8'd20, 8'd44, 8'd51, 8'd57, 8'd98, 8'd117};

    logic       clk     = 1'b0;
    logic       running = 1'b0;
    logic       en;
    logic [1:0] bw      = 2'b10;
    logic       cmp;
    logic [4:0] trim;
    logic       done, load, cal_en, rst, cmp_en, u1, u2;
    int         failures = 0;

    kitrac_cal dut (.*);

    replica_model replica (
        .clk    (clk),
        .rst    (rst),
        .cal_en (cal_en),
        .cmp_en (cmp_en),
        .trim   (trim),
        .cmp    (cmp)
    );

    always #(HALF_PERIOD) if (running) clk = !clk;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int nearest_code(input real spread);
        real exact;
        exact = (1.0 / spread - T_ZERO) / T_STEP;
        if (exact <= 0.0) return 0;
        if (exact >= 31.0) return 31;
        return $rtoi(exact + 0.5);
    endfunction

    function automatic int stop_clock(input int index);
        return STOP_ORDER[56 - 8 * index +: 8];
    endfunction

    function automatic string state();
        return $sformatf("trim %0d done %b load %b cal_en %b rst %b cmp_en %b u1 %b u2 %b",
                         trim, done, load, cal_en, rst, cmp_en, u1, u2);
    endfunction

    task automatic check_cleared(input string when);
        check(trim === 5'd0 && done === 1'b0 && load === 1'b0 && cal_en === 1'b0 &&
              rst === 1'b1 && cmp_en === 1'b0,
              $sformatf("%s: not cleared (%s)", when, state()));
    endtask

    // 00 one unit (5 MHz), 01 two (10 MHz), 10 and 11 four (20 MHz)
    task automatic check_bandwidth(input string when);
        logic [1:0] units;
        case (bw)
            2'b00:   units = 2'b00;
            2'b01:   units = 2'b10;
            default: units = 2'b11;
        endcase
        check({u1, u2} === units,
              $sformatf("%s: bw %b gives u1 %b u2 %b, %b expected", when, bw, u1, u2, units));
    endtask

    task automatic check_search(input real spread, input int clocks, input string when);
        int expected;
        expected = nearest_code(spread);
        check(done === 1'b1 && clocks == DONE_CLOCKS,
              $sformatf("%s: done %b after %0d clocks, %0d expected", when, done, clocks, DONE_CLOCKS));
        check(trim === 5'(expected),
              $sformatf("%s: spread %.3f ends on code %0d, nearest is %0d", when, spread, trim, expected));
        check(load === 1'b1 && cal_en === 1'b0 && rst === 1'b1 && cmp_en === 1'b0,
              $sformatf("%s: after done %s", when, state()));
        check(replica.strobes == 5 && replica.window_min > WINDOW_NS - 0.001 &&
              replica.window_max < WINDOW_NS + 0.001,
              $sformatf("%s: %0d strobes, ramp windows %.1f to %.1f ns, five of %.1f ns expected",
                        when, replica.strobes, replica.window_min, replica.window_max, WINDOW_NS));
    endtask

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------
    // en rises just after a falling edge, so the next rising edge is clock 1
    task automatic raise_en(input real spread);
        @(negedge clk);
        replica.spread = spread;
        replica.clear_windows();
        en = 1'b1;
    endtask

    // Take en low between edges, and check before the next edge.
    task automatic drop_en(input string when);
        en = 1'b0;
        #1 check_cleared(when);
    endtask

    task automatic wait_done(output int clocks);
        clocks = 0;
        while (done !== 1'b1 && clocks < DONE_CLOCKS + 20) begin
            @(negedge clk);
            clocks++;
        end
    endtask

    task automatic search(input real spread, input string when);
        int clocks;
        raise_en(spread);
        wait_done(clocks);
        check_search(spread, clocks, when);
    endtask

    task automatic cycle_en(input string when);
        @(negedge clk);
        drop_en(when);
        repeat (2) @(negedge clk);
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #WATCHDOG_NS;
        check(1'b0, "the bench did not finish");
        finish();
    end

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    initial begin : cases
        real         spread;
        int          clocks;
        logic [4:0]  code;
        logic [11:0] held;

        // power-up with en low, then the clock starts
        #1 en = 1'b0;
        #10 check_cleared("en low at power-up");
        check_bandwidth("en low at power-up");
        running = 1'b1;
        repeat (3) @(negedge clk);
        check_cleared("en low with the clock running");

        // nearest code over the process spread
        for (int k = 0; k < SPREADS; k++) begin
            spread = SPREAD_FIRST + k * SPREAD_STEP;
            search(spread, $sformatf("spread %.3f", spread));
            cycle_en($sformatf("en low after done at spread %.3f", spread));
        end

        // bw after done moves only u1 and u2
        search(1.0, "bandwidth reference");
        code = trim;
        for (int k = 0; k < 6; k++) begin
            @(negedge clk);
            bw = BW_ORDER[10 - 2 * k +: 2];
            #1 check_bandwidth("bw changed after done");
            repeat (3) @(negedge clk);
            check(trim === code && done === 1'b1 && load === 1'b1,
                  $sformatf("bw %b after done: %s, code %0d expected", bw, state(), code));
            check_bandwidth("three clocks after a bw change");
        end
        cycle_en("en low after the bandwidth case");

        // a bw change during the search leaves the code alone
        bw = 2'b00;
        raise_en(1.0);
        repeat (70) @(negedge clk);
        bw = 2'b01;
        #1 check_bandwidth("bw changed during the search");
        wait_done(clocks);
        check_search(1.0, clocks + 70, "bw changed during the search");
        cycle_en("en low after the search with a bw change");

        // reserved bw code 11 selects 20 MHz
        bw = 2'b11;
        #1 check({u1, u2} === 2'b11, $sformatf("bw 11 with en low gives u1 %b u2 %b", u1, u2));
        raise_en(0.9);
        repeat (100) @(negedge clk);
        check({u1, u2} === 2'b11, $sformatf("bw 11 during the search gives u1 %b u2 %b", u1, u2));
        wait_done(clocks);
        check_search(0.9, clocks + 100, "bw 11");
        check({u1, u2} === 2'b11, $sformatf("bw 11 after done gives u1 %b u2 %b", u1, u2));
        cycle_en("en low after the bw 11 search");
        bw = 2'b10;

        // en cycled with the clock running
        for (int k = 0; k < STOPS; k++) begin
            raise_en(1.2);
            repeat (stop_clock(k)) @(negedge clk);
            drop_en($sformatf("en low at clock %0d, clock running", stop_clock(k)));
            repeat (2) @(negedge clk);
            search(1.2, $sformatf("search after en low at clock %0d", stop_clock(k)));
            cycle_en("en low after done");
        end

        // en low for 4 ns between two edges
        raise_en(0.8);
        repeat (70) @(negedge clk);
        #3 en = 1'b0;
        #2 check_cleared("4 ns en low pulse");
        #2 en = 1'b1;
        replica.clear_windows();
        wait_done(clocks);
        check_search(0.8, clocks, "search after a 4 ns en low pulse");
        cycle_en("en low after done");

        // en cycled with the clock stopped, during the search and after done
        for (int k = 0; k <= STOPS; k++) begin
            raise_en(1.1);
            if (k < STOPS) repeat (stop_clock(k)) @(negedge clk);
            else wait_done(clocks);
            running = 1'b0;
            #100 drop_en($sformatf("en low, clock stopped at clock %0d", k < STOPS ? stop_clock(k) : clocks));
            #500 en = 1'b1;
            replica.clear_windows();
            #500 check_cleared("en high, clock still stopped");
            running = 1'b1;
            wait_done(clocks);
            check_search(1.1, clocks, "search after en cycled with the clock stopped");
            cycle_en("en low after done");
        end

        // clock stopped mid-search for 1 us: outputs hold, then en is cycled
        for (int k = 0; k < STOPS; k++) begin
            raise_en(1.2);
            repeat (stop_clock(k)) @(negedge clk);
            running = 1'b0;
            held = {trim, done, load, cal_en, rst, cmp_en, u1, u2};
            #1000 check({trim, done, load, cal_en, rst, cmp_en, u1, u2} === held,
                        $sformatf("outputs moved while the clock was stopped at clock %0d", stop_clock(k)));
            running = 1'b1;
            wait_done(clocks);
            cycle_en("en low after a stopped search");
            search(1.2, $sformatf("search after a clock stop at clock %0d", stop_clock(k)));
            cycle_en("en low after done");
        end

        finish();
    end

endmodule
