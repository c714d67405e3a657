// sutmix_trim with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

// ivlng maps the first net of a d_cosim port list to the MSB of the vector.
// code[4] leaves inverted because d_cosim holds every output low through the
// operating point. The inverting driver in sutmix_trimlogic then shows the
// reset code 10000 to the DAC before the first time step.
module sutmix_trim_cosim (
    input  logic [9:0] pins_in,
    output logic [8:0] pins_out
);

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic       load;
    logic [4:0] code_in;
    logic [4:0] code;
    logic       trim_en;
    logic       cmp_clk;
    logic       busy;
    logic       done;

    assign {clk, rst_n, start, cmp, load, code_in} = pins_in;
    assign pins_out = {~code[4], code[3:0], trim_en, cmp_clk, busy, done};

    sutmix_trim trim (
        .clk,
        .rst_n,
        .start,
        .cmp,
        .load,
        .code_in,
        .code,
        .trim_en,
        .cmp_clk,
        .busy,
        .done
    );

endmodule
