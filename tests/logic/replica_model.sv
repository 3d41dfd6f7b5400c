// ---------------------------------------------------------------------------
// replica_model.sv    behavioural replica and comparator of the trim search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module replica_model (
    input  logic       clk,
    input  logic       rst,
    input  logic       cal_en,
    input  logic       cmp_en,
    input  logic [4:0] trim,
    output logic       cmp
);

    // -----------------------------------------------------------------------
    // Trim law
    // -----------------------------------------------------------------------
    localparam real T_ZERO = 0.75;
    localparam real T_STEP = 0.0177;
    localparam real TAU_NS = 200.0;

    real     spread       = 1.0;
    logic    ramping      = 1'b0;
    realtime release_time = 0.0;
    realtime window       = 0.0;
    realtime window_min   = 0.0;
    realtime window_max   = 0.0;
    int      strobes      = 0;

    initial cmp = 1'b0;

    // Each branch is half a trim step short, so the replica runs half a step
    // fast and the search ends on the nearest code.
    function automatic real crossing_ns(input logic [4:0] code);
        return TAU_NS * spread * (T_ZERO + T_STEP * (real'(code) - 0.5));
    endfunction

    function automatic void clear_windows();
        strobes    = 0;
        window_min = 1.0e9;
        window_max = 0.0;
    endfunction

    // -----------------------------------------------------------------------
    // Reset flop, ramp and comparator
    // -----------------------------------------------------------------------
    // The ramp starts on the first rising edge that sees rst low. The
    // comparator samples the ramp on a rising edge while cmp_en is high and
    // holds its decision in the output latch until the next strobe. A
    // stopped clock lengthens the ramp, as it does in the circuit.
    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            window  = $realtime - release_time;
            strobes = strobes + 1;
            if (window < window_min) window_min = window;
            if (window > window_max) window_max = window;
            cmp <= ramping && (window >= crossing_ns(trim));
        end

        if (rst === 1'b0 && cal_en === 1'b1 && !ramping) release_time = $realtime;
        ramping <= (rst === 1'b0 && cal_en === 1'b1);
    end

endmodule
