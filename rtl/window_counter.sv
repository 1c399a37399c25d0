// ---------------------------------------------------------------------------
// window_counter.sv : fb_div2 edges over a window of clk cycles
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module window_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] total,
    input  logic             start,
    input  logic             stop,
    input  logic             repeat_window,
    input  logic [7:0]       length,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    logic [7:0]       remaining;
    logic [WIDTH-1:0] base;

    // A repeated window takes its base from the end of the one before, so
    // back-to-back windows miss no edge and two of them sum exactly.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            base      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (stop) begin
                busy <= 1'b0;
            end else if (start) begin
                base      <= total;
                remaining <= length - 8'd1;
                busy      <= 1'b1;
            end else if (busy) begin
                if (remaining == 8'd0) begin
                    done      <= 1'b1;
                    count     <= total - base;
                    base      <= total;
                    remaining <= length - 8'd1;
                    busy      <= repeat_window;
                end else begin
                    remaining <= remaining - 8'd1;
                end
            end
        end
    end

endmodule
