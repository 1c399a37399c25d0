// ---------------------------------------------------------------------------
// cdc_tb.sv : fb_div2 count crossing with a capture aperture
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cdc_tb;

    localparam int RESET_CYCLES = 20;
    localparam int SETTLE       = 10;
    localparam int RUN_CYCLES   = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb_div2 = 1'b0;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [4:0] trim;
    logic       pfd_en, int_hold, int_preset, cal_up, cal_dn;
    logic       lock, lol, cal_fail, drift;

    int         edges = 0;
    int         history [3];
    int         samples = 0;
    int         errors = 0;
    int         lag;

    pll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb_div2(fb_div2),
        .vi_low(1'b0), .vi_high(1'b0),
        .reg_addr(4'h0), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .pfd_en(pfd_en), .int_hold(int_hold),
        .int_preset(int_preset), .cal_up(cal_up), .cal_dn(cal_dn),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .drift(drift)
    );

    // 100 MHz clk, fb_div2 0.6% fast, so its edges sweep every clk phase
    always #5.0 clk = ~clk;

    initial begin
        #1.3;
        forever #4.97 fb_div2 = ~fb_div2;
    end

    // Edges the fb_div2 counters take once out of reset
    always @(fb_div2)
        if (dut.fb_rst_n === 1'b1)
            edges = edges + 1;

    // total after clk edge n holds the edges before edge n - 2, modulo the
    // counter's 2^10
    always @(posedge clk) begin
        history[2] = history[1];
        history[1] = history[0];
        history[0] = edges;
        #1;
        if (rst_n && samples >= 0) begin
            lag = (history[2] - int'(dut.u_fb_counter.total)) & 1023;
            if (samples >= SETTLE && lag > 1 && lag < 1023)
                errors = errors + 1;
            samples = samples + 1;
        end
    end

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        #2;
        $display("cdc_samples = %0d", samples - SETTLE);
        $display("cdc_errors = %0d", errors);
        $finish;
    end

endmodule
