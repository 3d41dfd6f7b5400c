// ---------------------------------------------------------------------
// kitrac_cal_cosim.sv    kitrac_cal on one input and one output bus
// ---------------------------------------------------------------------
`timescale 1ns / 1ps

// The d_cosim bridge may reorder ports, so every signal travels on one
// input bus and one output bus, most significant bit first in the netlist.
module kitrac_cal_cosim (
    input  logic [4:0]  pins_in,
    output logic [11:0] pins_out
);

    logic [4:0] trim;
    logic       done;
    logic       load;
    logic       cal_en;
    logic       rst;
    logic       cmp_en;
    logic       u1;
    logic       u2;

    kitrac_cal cal (
        .clk    (pins_in[4]),
        .en     (pins_in[3]),
        .bw     (pins_in[2:1]),
        .cmp    (pins_in[0]),
        .trim   (trim),
        .done   (done),
        .load   (load),
        .cal_en (cal_en),
        .rst    (rst),
        .cmp_en (cmp_en),
        .u1     (u1),
        .u2     (u2)
    );

    assign pins_out = {trim, done, load, cal_en, rst, cmp_en, u1, u2};

endmodule
