// ---------------------------------------------------------------------------
// ctrl_regs.sv : control, override and status registers
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_regs #(
    parameter int WIDTH = 10
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [3:0]            reg_addr,
    input  logic [7:0]            reg_wdata,
    input  logic                  reg_we,
    output logic [7:0]            reg_rdata,

    output logic                  band_override,
    output logic                  trim_override,
    output logic                  loop_override,
    output logic                  recalibrate,
    output logic                  clear_lol,
    output logic [2:0]            band_set,
    output logic [4:0]            trim_set,
    output logic [4:0]            loop_set,

    input  logic                  lock,
    input  logic                  lol,
    input  logic                  cal_fail,
    input  logic                  drift,
    input  logic                  vi_low,
    input  logic                  vi_high,
    input  logic [1:0]            attempts,
    input  logic [3:0]            state_code,
    input  logic [2:0]            band,
    input  logic [4:0]            trim,
    input  logic [WIDTH-1:0]      band_count,
    input  logic [WIDTH-1:0]      count_hi,
    input  logic [WIDTH-1:0]      count_lo,
    input  logic signed [WIDTH:0] d_count,
    input  logic [WIDTH-1:0]      window_count
);

    // Register map
    localparam logic [3:0] A_CONTROL    = 4'h0;
    localparam logic [3:0] A_BAND_SET   = 4'h1;
    localparam logic [3:0] A_TRIM_SET   = 4'h2;
    localparam logic [3:0] A_LOOP_SET   = 4'h3;
    localparam logic [3:0] A_STATUS     = 4'h4;
    localparam logic [3:0] A_STATE      = 4'h5;
    localparam logic [3:0] A_BAND       = 4'h6;
    localparam logic [3:0] A_TRIM       = 4'h7;
    localparam logic [3:0] A_BAND_COUNT = 4'h8;
    localparam logic [3:0] A_COUNT_HI   = 4'h9;
    localparam logic [3:0] A_COUNT_LO   = 4'hA;
    localparam logic [3:0] A_COUNT_MSB  = 4'hB;
    localparam logic [3:0] A_D_COUNT    = 4'hC;
    localparam logic [3:0] A_WINDOW     = 4'hD;

    function automatic logic [7:0] saturate(input logic [WIDTH-1:0] value);
        return (value > 255) ? 8'd255 : value[7:0];
    endfunction

    function automatic logic [7:0] saturate_signed(input logic signed [WIDTH:0] value);
        if (value > 127)       return 8'sd127;
        else if (value < -128) return -8'sd128;
        else                   return value[7:0];
    endfunction

    logic [7:0] band_count_byte, count_hi_byte, count_lo_byte, count_msb_byte;
    logic [7:0] d_count_byte, window_byte;

    assign band_count_byte = saturate(band_count);
    assign count_hi_byte   = count_hi[7:0];
    assign count_lo_byte   = count_lo[7:0];
    assign count_msb_byte  = {4'b0, count_lo[9:8], count_hi[9:8]};
    assign d_count_byte    = saturate_signed(d_count);
    assign window_byte     = saturate(window_count);

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_override <= 1'b0;
            trim_override <= 1'b0;
            loop_override <= 1'b0;
            recalibrate   <= 1'b0;
            clear_lol     <= 1'b0;
            band_set      <= 3'd4;
            trim_set      <= 5'd16;
            loop_set      <= 5'b00100;
        end else begin
            recalibrate <= 1'b0;
            clear_lol   <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    A_CONTROL: begin
                        band_override <= reg_wdata[0];
                        trim_override <= reg_wdata[1];
                        loop_override <= reg_wdata[2];
                        clear_lol     <= reg_wdata[6];
                        recalibrate   <= reg_wdata[7];
                    end
                    A_BAND_SET: band_set <= reg_wdata[2:0];
                    A_TRIM_SET: trim_set <= reg_wdata[4:0];
                    A_LOOP_SET: loop_set <= reg_wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // Readback
    always_comb begin
        case (reg_addr)
            A_CONTROL:    reg_rdata = {5'b0, loop_override, trim_override, band_override};
            A_BAND_SET:   reg_rdata = {5'b0, band_set};
            A_TRIM_SET:   reg_rdata = {3'b0, trim_set};
            A_LOOP_SET:   reg_rdata = {3'b0, loop_set};
            A_STATUS:     reg_rdata = {attempts, vi_high, vi_low, drift, cal_fail, lol, lock};
            A_STATE:      reg_rdata = {4'b0, state_code};
            A_BAND:       reg_rdata = {5'b0, band};
            A_TRIM:       reg_rdata = {3'b0, trim};
            A_BAND_COUNT: reg_rdata = band_count_byte;
            A_COUNT_HI:   reg_rdata = count_hi_byte;
            A_COUNT_LO:   reg_rdata = count_lo_byte;
            A_COUNT_MSB:  reg_rdata = count_msb_byte;
            A_D_COUNT:    reg_rdata = d_count_byte;
            A_WINDOW:     reg_rdata = window_byte;
            default:      reg_rdata = 8'h00;
        endcase
    end

endmodule
