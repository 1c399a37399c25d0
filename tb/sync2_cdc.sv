// ---------------------------------------------------------------------------
// sync2_cdc.sv : sync2 simulation model with a capture aperture
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Stands in for rtl/sync2.sv in the crossing test only. A bit that changed
// within APERTURE before the clk edge is captured old or new at random, as a
// metastable first flop may settle either way.
module sync2 #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    localparam real APERTURE = 0.5;

    logic [WIDTH-1:0] meta;
    logic [WIDTH-1:0] seen;
    logic [WIDTH-1:0] previous;
    real              changed [0:WIDTH-1];
    integer           seed = 7;

    initial begin
        seen   = '0;
        previous = '0;
        for (int i = 0; i < WIDTH; i++)
            changed[i] = -1.0e6;
    end

    // Time and old level of each bit's last change
    always @(in) begin
        for (int i = 0; i < WIDTH; i++)
            if (in[i] !== seen[i]) begin
                previous[i] = seen[i];
                changed[i] = $realtime;
            end
        seen = in;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            out  <= '0;
        end else begin
            for (int i = 0; i < WIDTH; i++)
                if ($realtime - changed[i] <= APERTURE && ($random(seed) & 1))
                    meta[i] <= previous[i];
                else
                    meta[i] <= in[i];
            out <= meta;
        end
    end

endmodule
