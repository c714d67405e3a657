// Offset trim search for the mixer's IF DAC. A rising edge on start runs a
// 5-bit successive approximation from 10000, MSB first, two clocks a bit: the
// first clock sets the trial bit and lets the low-pass settle, the second
// raises cmp_clk, and the edge that ends it keeps the bit if cmp is 1. While
// idle, a load pulse copies code_in into the code, so a stored trim can be
// restored without a search.

`timescale 1ns / 1ps

module sutmix_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       trim_en,
    output logic       cmp_clk,
    output logic       busy,
    output logic       done
);

    logic       start_last;
    logic [4:0] trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 5'b10000;
            trim_en    <= 1'b0;
            cmp_clk    <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            start_last <= 1'b0;
            trial      <= 5'b00000;
        end else begin
            start_last <= start;

            if (!busy) begin
                // A start edge wins over a load on the same clock.
                if (start && !start_last) begin
                    code    <= 5'b10000;
                    trial   <= 5'b10000;
                    trim_en <= 1'b1;
                    busy    <= 1'b1;
                    done    <= 1'b0;
                end else if (load) begin
                    code <= code_in;
                end

            // settle cycle over, strobe the comparator
            end else if (!cmp_clk) begin
                cmp_clk <= 1'b1;

            // decide, then try the next bit
            end else begin
                cmp_clk <= 1'b0;
                trial   <= trial >> 1;
                code    <= (cmp ? code : code & ~trial) | (trial >> 1);

                if (trial[0]) begin
                    trim_en <= 1'b0;
                    busy    <= 1'b0;
                    done    <= 1'b1;
                end
            end
        end
    end

endmodule
