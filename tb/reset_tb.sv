// ---------------------------------------------------------------------------
// reset_tb.sv : unknown outputs during and after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int RESET_CYCLES = 20;
    localparam int RUN_CYCLES   = 1500;
    localparam int OUTPUT_BITS  = 25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb_div2 = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic       vi_low = 1'b0;
    logic       vi_high = 1'b0;

    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [4:0] trim;
    logic       pfd_en, int_hold, int_preset, cal_up, cal_dn;
    logic       lock, lol, cal_fail, drift;

    logic [OUTPUT_BITS-1:0] outputs;
    int                     unknowns = 0;
    int                     samples = 0;

    pll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb_div2(fb_div2),
        .vi_low(vi_low), .vi_high(vi_high),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .pfd_en(pfd_en), .int_hold(int_hold),
        .int_preset(int_preset), .cal_up(cal_up), .cal_dn(cal_dn),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .drift(drift)
    );

    assign outputs = {reg_rdata, band, trim, pfd_en, int_hold, int_preset,
                      cal_up, cal_dn, lock, lol, cal_fail, drift};

    // 100 MHz clk, fb_div2 slightly fast and out of phase
    always #5.0 clk = ~clk;

    initial begin
        #1.3;
        forever #4.97 fb_div2 = ~fb_div2;
    end

    // Every readback address in turn, no write
    always @(posedge clk) reg_addr <= reg_addr + 4'h1;

    // Samples 1 ns after each clk edge
    always @(posedge clk) begin
        #1;
        samples = samples + 1;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknowns = unknowns + 1;
    end

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        #2;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
