// ---------------------------------------------------------------------------
// pll_ctrl.sv : PLL control logic top level
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_div2,
    input  logic       vi_low,
    input  logic       vi_high,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic       pfd_en,
    output logic       int_hold,
    output logic       int_preset,
    output logic       cal_up,
    output logic       cal_dn,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       drift
);

    localparam int WIDTH = 10;

    logic                  clk_rst_n, fb_rst_n;
    logic [WIDTH-1:0]      total;
    logic                  vi_low_sync, vi_high_sync;

    logic                  band_override, trim_override, loop_override;
    logic                  recalibrate, clear_lol;
    logic [2:0]            band_set;
    logic [4:0]            trim_set, loop_set;

    logic [2:0]            seq_band;
    logic [4:0]            seq_trim;
    logic                  seq_pfd_en, seq_int_preset, seq_cal_up, seq_cal_dn;
    logic                  seq_lock, seq_lol, seq_cal_fail;
    logic [3:0]            state_code;
    logic [1:0]            attempts;
    logic [WIDTH-1:0]      band_count, count_hi, count_lo, window_count;
    logic signed [WIDTH:0] d_count;

    // Reset release, one synchroniser a clock domain
    reset_sync u_clk_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(clk_rst_n));
    reset_sync u_fb_reset (.clk(fb_div2), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // Clock-domain crossings
    fb_counter #(.WIDTH(WIDTH)) u_fb_counter (
        .clk(clk), .clk_rst_n(clk_rst_n), .fb_div2(fb_div2), .fb_rst_n(fb_rst_n),
        .total(total)
    );

    sync2 #(.WIDTH(2)) u_window_sync (
        .clk(clk), .rst_n(clk_rst_n),
        .in({vi_high, vi_low}), .out({vi_high_sync, vi_low_sync})
    );

    // Sequencer and registers
    pll_seq #(.WIDTH(WIDTH)) u_seq (
        .clk(clk), .rst_n(clk_rst_n), .total(total),
        .vi_low(vi_low_sync), .vi_high(vi_high_sync),
        .recalibrate(recalibrate), .clear_lol(clear_lol),
        .band_override(band_override), .band_set(band_set),
        .trim_override(trim_override), .trim_set(trim_set),
        .band(seq_band), .trim(seq_trim),
        .pfd_en(seq_pfd_en), .int_preset(seq_int_preset),
        .cal_up(seq_cal_up), .cal_dn(seq_cal_dn),
        .lock(seq_lock), .lol(seq_lol), .cal_fail(seq_cal_fail),
        .state_code(state_code), .attempts(attempts),
        .band_count(band_count), .count_hi(count_hi), .count_lo(count_lo),
        .d_count(d_count), .window_count(window_count)
    );

    ctrl_regs #(.WIDTH(WIDTH)) u_regs (
        .clk(clk), .rst_n(clk_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .band_override(band_override), .trim_override(trim_override),
        .loop_override(loop_override), .recalibrate(recalibrate), .clear_lol(clear_lol),
        .band_set(band_set), .trim_set(trim_set), .loop_set(loop_set),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .drift(drift),
        .vi_low(vi_low_sync), .vi_high(vi_high_sync), .attempts(attempts),
        .state_code(state_code), .band(band), .trim(trim),
        .band_count(band_count), .count_hi(count_hi), .count_lo(count_lo),
        .d_count(d_count), .window_count(window_count)
    );

    // Registered outputs, so the analog blocks see static levels
    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            band       <= 3'd4;
            trim       <= 5'd16;
            pfd_en     <= 1'b0;
            int_hold   <= 1'b0;
            int_preset <= 1'b1;
            cal_up     <= 1'b0;
            cal_dn     <= 1'b0;
            lock       <= 1'b0;
            lol        <= 1'b0;
            cal_fail   <= 1'b0;
            drift      <= 1'b0;
        end else begin
            band     <= band_override ? band_set : seq_band;
            trim     <= trim_override ? trim_set : seq_trim;
            lock     <= seq_lock;
            lol      <= seq_lol;
            cal_fail <= seq_cal_fail;
            drift    <= vi_low_sync | vi_high_sync;
            if (loop_override) begin
                {cal_dn, cal_up, int_preset, int_hold, pfd_en} <= loop_set;
            end else begin
                pfd_en     <= seq_pfd_en;
                int_hold   <= 1'b0;
                int_preset <= seq_int_preset;
                cal_up     <= seq_cal_up;
                cal_dn     <= seq_cal_dn;
            end
        end
    end

endmodule
