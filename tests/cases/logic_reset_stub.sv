// ---------------------------------------------------------------------------
// logic_reset_stub.sv : pll_ctrl stand-in with known unknown outputs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// band[2] is always X and lol always Z, so every sample of the reset test
// counts exactly two unknown bits.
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
    output tri         lol,
    output logic       cal_fail,
    output logic       drift
);

    assign reg_rdata  = 8'h00;
    assign band       = 3'bx00;
    assign trim       = 5'd16;
    assign pfd_en     = 1'b0;
    assign int_hold   = 1'b0;
    assign int_preset = 1'b1;
    assign cal_up     = 1'b0;
    assign cal_dn     = 1'b0;
    assign lock       = 1'b0;
    assign lol        = 1'bz;
    assign cal_fail   = 1'b0;
    assign drift      = 1'b0;

endmodule
