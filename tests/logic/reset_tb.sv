// ---------------------------------------------------------------------------
// reset_tb.sv    unknown or floating outputs of kitrac_cal from power-up
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_case #(
    parameter bit CLOCK_FIRST = 1'b0
) (
    output int   failures,
    output logic finished
);

    localparam realtime HALF_PERIOD = 12.5;
    localparam int      DONE_CLOCKS = 2 + 1 + 40 + 5 * 15;

    logic       clk     = 1'b0;
    logic       running = 1'b0;
    logic       armed   = 1'b0;
    logic       en;
    logic [1:0] bw      = 2'b01;
    logic       cmp;
    logic [4:0] trim;
    logic       done, load, cal_en, rst, cmp_en, u1, u2;
    wire [11:0] outputs = {trim, done, load, cal_en, rst, cmp_en, u1, u2};
    string      name    = CLOCK_FIRST ? "en after the first clock" : "en before the first clock";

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

    initial begin
        failures = 0;
        finished = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    function automatic string state();
        return $sformatf("trim %b done %b load %b cal_en %b rst %b cmp_en %b u1 %b u2 %b",
                         trim, done, load, cal_en, rst, cmp_en, u1, u2);
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0.2f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_known(input string when);
        check(!$isunknown(outputs),
              $sformatf("%s, %s: unknown or floating output (%s)", name, when, state()));
    endtask

    task automatic check_cleared(input string when);
        check_known(when);
        check(outputs[11:2] === {5'd0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0},
              $sformatf("%s, %s: not cleared (%s)", name, when, state()));
    endtask

    // Every output change and clock edge once en has been driven. The check
    // waits 10 ps, so that a value passing between two delta cycles (rst
    // trails the registers by one) is not taken for an unknown.
    always @(outputs or posedge clk or negedge clk)
        if (armed) #0.01 check_known("monitor");

    // -----------------------------------------------------------------------
    // Power-up, en rising and the search
    // -----------------------------------------------------------------------
    // en enters unknown and is driven low 1 ns later. Held low from time
    // zero by an initialiser, en would give the asynchronous clear no edge in
    // Icarus, and every register would stay unknown.
    initial begin : sequence_of_case
        int clocks;

        #1 en = 1'b0;
        armed = 1'b1;
        #1 check_cleared("en low at power-up");
        #200 check_cleared("en low 200 ns after power-up");

        if (CLOCK_FIRST) begin
            running = 1'b1;
            @(posedge clk);
            #1 check_cleared("en low after the first clock");
            repeat (4) @(negedge clk);
            check_cleared("en low after five clocks");
            #2 en = 1'b1;
            #1 check_cleared("en high between clocks");
        end else begin
            en = 1'b1;
            #1 check_cleared("en high before the first clock");
            #200 check_cleared("en high 200 ns before the first clock");
            running = 1'b1;
            @(posedge clk);
            #1 check_known("first clock after en");
        end

        clocks = 0;
        while (done !== 1'b1 && clocks < DONE_CLOCKS + 20) begin
            @(negedge clk);
            clocks++;
            if (clocks <= 4) check_known($sformatf("clock %0d after en", clocks));
        end
        check(done === 1'b1, $sformatf("%s: no done %0d clocks after en", name, clocks));
        check_known("done");

        repeat (3) @(negedge clk);
        en = 1'b0;
        #1 check_cleared("en low after done");

        armed    = 1'b0;
        finished = 1'b1;
    end

endmodule


module reset_tb;

    localparam realtime WATCHDOG_NS = 1.0e5;

    int   failures_first, failures_late;
    logic finished_first, finished_late;

    reset_case #(.CLOCK_FIRST(1'b0)) en_before_clock (.failures(failures_first), .finished(finished_first));
    reset_case #(.CLOCK_FIRST(1'b1)) en_after_clock (.failures(failures_late), .finished(finished_late));

    initial begin
        fork
            wait (finished_first === 1'b1 && finished_late === 1'b1);
            #WATCHDOG_NS $display("FAIL %0.1f ns: the reset test did not finish", $realtime);
        join_any
        $display("failures = %0d",
                 failures_first + failures_late + (finished_first && finished_late ? 0 : 1));
        $finish;
    end

endmodule
