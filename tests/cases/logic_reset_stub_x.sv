// ---------------------------------------------------------------------------
// logic_reset_stub_x.sv : pll_ctrl stand-in with every output unknown
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Every output bit is X, so every sample of the reset test counts all 25.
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

    assign reg_rdata  = 'x;
    assign band       = 'x;
    assign trim       = 'x;
    assign pfd_en     = 'x;
    assign int_hold   = 'x;
    assign int_preset = 'x;
    assign cal_up     = 'x;
    assign cal_dn     = 'x;
    assign lock       = 'x;
    assign lol        = 'x;
    assign cal_fail   = 'x;
    assign drift      = 'x;

endmodule
