// ---------------------------------------------------------------------------
// fb_counter.sv : fb_div2 edge count carried into clk
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             clk_rst_n,
    input  logic             fb_div2,
    input  logic             fb_rst_n,
    output logic [WIDTH-1:0] total
);

    logic [WIDTH-1:0] rise_binary, fall_binary;
    logic [WIDTH-1:0] rise_gray, fall_gray;
    logic [WIDTH-1:0] rise_gray_sync, fall_gray_sync;
    logic [WIDTH-1:0] rise_count, fall_count;

    function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    // Counters in the fb_div2 domain, one per edge
    always_ff @(posedge fb_div2 or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary + 1'b1;
            rise_gray   <= to_gray(rise_binary + 1'b1);
        end
    end

    always_ff @(negedge fb_div2 or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_binary + 1'b1;
            fall_gray   <= to_gray(fall_binary + 1'b1);
        end
    end

    // Only the Gray registers cross into clk, so a sample caught mid-edge
    // reads either the old or the new count.
    sync2 #(.WIDTH(WIDTH)) u_rise_sync (
        .clk(clk), .rst_n(clk_rst_n), .in(rise_gray), .out(rise_gray_sync)
    );
    sync2 #(.WIDTH(WIDTH)) u_fall_sync (
        .clk(clk), .rst_n(clk_rst_n), .in(fall_gray), .out(fall_gray_sync)
    );

    assign rise_count = from_gray(rise_gray_sync);
    assign fall_count = from_gray(fall_gray_sync);

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) total <= '0;
        else        total <= rise_count + fall_count;
    end

endmodule
