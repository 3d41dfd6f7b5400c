// ---------------------------------------------------------------------
// kitrac_cal.sv    successive-approximation search of the resistor trim
// ---------------------------------------------------------------------
`timescale 1ns / 1ps

module kitrac_cal #(
    parameter int WAIT_CLOCKS = 40
) (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] bw,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       done,
    output logic       load,
    output logic       cal_en,
    output logic       rst,
    output logic       cmp_en,
    output logic       u1,
    output logic       u2
);

    // -----------------------------------------------------------------
    // Step numbers within one trial bit
    // -----------------------------------------------------------------
    // The replica flop releases its reset one clock after rst falls, so
    // rst is low for steps 5 to 13 to get a ramp from the edge that ends
    // step 5 to the strobe on the edge that ends step 13.
    localparam logic [3:0] RAMP_FIRST   = 4'd5;
    localparam logic [3:0] STROBE_STEP  = 4'd13;
    localparam logic [3:0] DECIDE_STEP  = 4'd14;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
        FINISHED
    } phase_t;

    // -----------------------------------------------------------------
    // Enable synchroniser
    // -----------------------------------------------------------------
    logic en_meta;
    logic run;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            run     <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            run     <= en_meta;
        end
    end

    // -----------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------
    phase_t     phase;
    logic [6:0] wait_count;
    logic [3:0] step;
    logic [2:0] bit_index;
    logic       ramp;

    logic [3:0] next_step;
    assign next_step = (step == DECIDE_STEP) ? 4'd0 : step + 4'd1;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            phase      <= IDLE;
            wait_count <= '0;
            step       <= '0;
            bit_index  <= '0;
            trim       <= '0;
            done       <= 1'b0;
            load       <= 1'b0;
            cal_en     <= 1'b0;
            ramp       <= 1'b0;
            cmp_en     <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    cal_en     <= 1'b1;
                    wait_count <= '0;
                    phase      <= SETTLE;
                end

                SETTLE: begin
                    if (wait_count == 7'(WAIT_CLOCKS - 1)) begin
                        phase     <= SEARCH;
                        step      <= '0;
                        bit_index <= 3'd4;
                        trim      <= 5'b10000;
                    end else begin
                        wait_count <= wait_count + 7'd1;
                    end
                end

                SEARCH: begin
                    step   <= next_step;
                    ramp   <= (next_step >= RAMP_FIRST) && (next_step <= STROBE_STEP);
                    cmp_en <= (next_step == STROBE_STEP);

                    // Keep the trial bit when the ramp has crossed, because
                    // the replica is then at or below its target.
                    if (step == DECIDE_STEP) begin
                        trim[bit_index] <= cmp;
                        if (bit_index == 3'd0) begin
                            phase  <= FINISHED;
                            done   <= 1'b1;
                            load   <= 1'b1;
                            cal_en <= 1'b0;
                        end else begin
                            bit_index           <= bit_index - 3'd1;
                            trim[bit_index - 1] <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    assign rst = !ramp;

    // -----------------------------------------------------------------
    // Bandwidth decode
    // -----------------------------------------------------------------
    assign u1 = bw[0] | bw[1];
    assign u2 = bw[1];

endmodule
