// ---------------------------------------------------------------------------
// en_cycle_tb.sv    en cycled while the clock is stopped
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module en_cycle_tb;

    logic       clk = 1'b0;
    logic       en = 1'bx;
    logic       running = 1'b0;
    logic [1:0] bw = 2'b10;
    logic       cmp;
    logic [4:0] trim;
    logic       done, load, cal_en, rst, cmp_en, u1, u2;
    int         errors = 0;

    kitrac_cal dut (.*);

    // Replica model: crossed while the trial code is at or below 13
    assign cmp = (trim <= 5'd13);

    always #12.5 if (running) clk = !clk;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    task automatic wait_done(input int clocks);
        for (int k = 0; k < clocks && !done; k++) @(posedge clk);
    endtask

    initial begin
        // en low at power-up clears the logic without a clock edge
        #1 en = 1'b0;
        #20;
        check(done === 1'b0 && trim === 5'd0, "en low clears the logic with no clock");

        // First calibration with a running clock
        #100 en = 1'b1;
        running = 1'b1;
        wait_done(400);
        check(done === 1'b1, "done after the first search");
        check(trim === 5'd13, "first search ends on code 13");

        // Stop the clock, then take en low: trim and done must clear
        @(negedge clk);
        running = 1'b0;
        #200 en = 1'b0;
        #50;
        check(done === 1'b0, "done clears with en low and the clock stopped");
        check(trim === 5'd0, "trim clears with en low and the clock stopped");
        check(load === 1'b0, "load clears with en low and the clock stopped");

        // Raise en with the clock still stopped: nothing may claim done
        #200 en = 1'b1;
        #200;
        check(done === 1'b0, "done stays low until a new search has run");

        // Restart the clock: a fresh search must run and end on the same code
        running = 1'b1;
        repeat (3) @(posedge clk);
        check(done === 1'b0, "no done right after the clock restarts");
        wait_done(400);
        check(done === 1'b1, "done after the second search");
        check(trim === 5'd13, "second search ends on code 13");

        $display("%0d passed, %0d failed", errors == 0 ? 1 : 0, errors == 0 ? 0 : 1);
        $finish;
    end

endmodule
