// ---------------------------------------------------------------------------
// pll_seq.sv : start-up, band search, trim and lock sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module pll_seq #(
    parameter int WIDTH           = 10,
    parameter int STARTUP_CYCLES  = 120,
    parameter int SETTLE_CYCLES   = 8,
    parameter int BAND_WINDOW     = 64,
    parameter int TRIM_WINDOW     = 192,
    parameter int LOCK_WINDOW     = 64,
    parameter int TARGET          = 128,
    parameter int BAND_ERROR      = 3,
    parameter int LOCK_ERROR      = 1,
    parameter int LOL_ERROR       = 2,
    parameter int TRIM_PRODUCT    = 155,
    parameter int CODE_MIN        = 8,
    parameter int CODE_MAX        = 31,
    parameter int ACQUIRE_WINDOWS = 8,
    parameter int MAX_ATTEMPTS    = 3
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [WIDTH-1:0]        total,
    input  logic                    vi_low,
    input  logic                    vi_high,
    input  logic                    recalibrate,
    input  logic                    clear_lol,
    input  logic                    band_override,
    input  logic [2:0]              band_set,
    input  logic                    trim_override,
    input  logic [4:0]              trim_set,
    output logic [2:0]              band,
    output logic [4:0]              trim,
    output logic                    pfd_en,
    output logic                    int_preset,
    output logic                    cal_up,
    output logic                    cal_dn,
    output logic                    lock,
    output logic                    lol,
    output logic                    cal_fail,
    output logic [3:0]              state_code,
    output logic [1:0]              attempts,
    output logic [WIDTH-1:0]        band_count,
    output logic [WIDTH-1:0]        count_hi,
    output logic [WIDTH-1:0]        count_lo,
    output logic signed [WIDTH:0]   d_count,
    output logic [WIDTH-1:0]        window_count
);

    typedef enum logic [3:0] {
        S_STARTUP     = 4'd0,
        S_BAND_SETTLE = 4'd1,
        S_BAND_COUNT  = 4'd2,
        S_HI_SETTLE   = 4'd3,
        S_HI_COUNT    = 4'd4,
        S_LO_SETTLE   = 4'd5,
        S_LO_COUNT    = 4'd6,
        S_TRIM_CALC   = 4'd7,
        S_ACQUIRE     = 4'd8,
        S_LOCKED      = 4'd9,
        S_FAIL        = 4'd10
    } state_t;

    // Band search steps: 2, 1, 0 are the binary-search bits
    localparam logic [2:0] STEP_NEIGHBOUR = 3'd3;
    localparam logic [2:0] STEP_SINGLE    = 3'd4;

    state_t                 state;
    logic [7:0]             timer;
    logic [2:0]             step;
    logic [2:0]             last_band;
    logic [WIDTH-1:0]       last_count;
    logic [WIDTH-1:0]       previous_window;
    logic                   previous_ok;
    logic [4:0]             windows_seen;
    logic [5:0]             code_try;
    logic [4:0]             best_code;
    logic [16:0]            best_error;

    logic                   window_start, window_stop, window_repeat;
    logic [7:0]             window_length;
    logic                   window_done;
    logic [WIDTH-1:0]       window_result;

    // Helpers
    function automatic logic [WIDTH:0] distance(input logic [WIDTH-1:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    function automatic logic [WIDTH+1:0] pair_distance(input logic [WIDTH-1:0] first,
                                                       input logic [WIDTH-1:0] second);
        logic [WIDTH+1:0] sum;
        sum = first + second;
        return (sum >= 2 * TARGET) ? sum - 2 * TARGET : 2 * TARGET - sum;
    endfunction

    logic                   fast;
    logic                   window_ok;
    logic signed [16:0]     product;
    logic signed [WIDTH:0]  d_next;
    logic [16:0]            product_error;
    logic                   d_out_of_range;

    // The comparison that steers the binary search
    assign fast = window_result > TARGET;

    assign window_ok = distance(window_result) <= LOCK_ERROR;

    assign d_next = $signed({1'b0, window_result}) - $signed({1'b0, count_hi});

    assign product_error = (product >= TRIM_PRODUCT) ? 17'(product - TRIM_PRODUCT)
                                                     : 17'(TRIM_PRODUCT - product);

    // A code can meet the product within half a code only for D inside the
    // DAC's range, so D is judged against the end codes.
    assign d_out_of_range = ((2 * CODE_MIN - 1) * d_count > 2 * TRIM_PRODUCT) ||
                            ((2 * CODE_MAX + 1) * d_count < 2 * TRIM_PRODUCT);

    assign state_code = state;

    window_counter #(.WIDTH(WIDTH)) u_window (
        .clk(clk), .rst_n(rst_n), .total(total),
        .start(window_start), .stop(window_stop), .repeat_window(window_repeat),
        .length(window_length), .busy(), .done(window_done), .count(window_result)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= S_STARTUP;
            timer           <= '0;
            step            <= 3'd2;
            band            <= 3'd4;
            trim            <= 5'd16;
            pfd_en          <= 1'b0;
            int_preset      <= 1'b1;
            cal_up          <= 1'b0;
            cal_dn          <= 1'b0;
            lock            <= 1'b0;
            lol             <= 1'b0;
            cal_fail        <= 1'b0;
            attempts        <= '0;
            last_band       <= '0;
            last_count      <= '0;
            band_count      <= '0;
            count_hi        <= '0;
            count_lo        <= '0;
            d_count         <= '0;
            window_count    <= '0;
            previous_window <= '0;
            previous_ok     <= 1'b0;
            windows_seen    <= '0;
            code_try        <= '0;
            best_code       <= '0;
            best_error      <= '1;
            product         <= '0;
            window_start    <= 1'b0;
            window_stop     <= 1'b0;
            window_repeat   <= 1'b0;
            window_length   <= 8'(BAND_WINDOW);
        end else begin
            window_start <= 1'b0;
            window_stop  <= 1'b0;

            if (clear_lol)
                lol <= 1'b0;

            if (recalibrate) begin
                state       <= S_STARTUP;
                timer       <= '0;
                attempts    <= '0;
                cal_fail    <= 1'b0;
                lock        <= 1'b0;
                pfd_en      <= 1'b0;
                int_preset  <= 1'b1;
                cal_up      <= 1'b0;
                cal_dn      <= 1'b0;
                window_stop <= 1'b1;
            end else begin
                case (state)

                    // Preset held since reset
                    S_STARTUP: begin
                        pfd_en     <= 1'b0;
                        int_preset <= 1'b1;
                        lock       <= 1'b0;
                        if (timer == 8'(STARTUP_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_override) begin
                                band <= band_set;
                                step <= STEP_SINGLE;
                            end else begin
                                band <= 3'b100;
                                step <= 3'd2;
                            end
                            state <= S_BAND_SETTLE;
                        end else begin
                            timer <= timer + 8'd1;
                        end
                    end

                    // Band search
                    S_BAND_SETTLE: begin
                        if (timer == 8'(SETTLE_CYCLES - 1)) begin
                            timer         <= '0;
                            window_start  <= 1'b1;
                            window_repeat <= 1'b0;
                            window_length <= 8'(BAND_WINDOW);
                            state         <= S_BAND_COUNT;
                        end else begin
                            timer <= timer + 8'd1;
                        end
                    end

                    S_BAND_COUNT: begin
                        if (window_done) begin
                            if (step == STEP_SINGLE) begin
                                band_count <= window_result;
                                state      <= S_HI_SETTLE;
                            end else if (step == STEP_NEIGHBOUR) begin
                                if (distance(window_result) < distance(last_count)) begin
                                    band_count <= window_result;
                                    if (distance(window_result) >= BAND_ERROR) begin
                                        cal_fail <= 1'b1;
                                        state    <= S_FAIL;
                                    end else begin
                                        state <= S_HI_SETTLE;
                                    end
                                end else begin
                                    band       <= last_band;
                                    band_count <= last_count;
                                    if (distance(last_count) >= BAND_ERROR) begin
                                        cal_fail <= 1'b1;
                                        state    <= S_FAIL;
                                    end else begin
                                        state <= S_HI_SETTLE;
                                    end
                                end
                            end else begin
                                last_band  <= band;
                                last_count <= window_result;
                                if (step == 3'd0) begin
                                    if (fast)
                                        band <= (band == 3'd7) ? 3'd6 : band + 3'd1;
                                    else
                                        band <= band - 3'd1;
                                    step <= STEP_NEIGHBOUR;
                                end else begin
                                    // A fast band keeps its bit, a slow one drops it
                                    band <= (fast ? band : band & ~(3'b001 << step))
                                            | (3'b001 << (step - 3'd1));
                                    step <= step - 3'd1;
                                end
                                state <= S_BAND_SETTLE;
                            end
                        end
                    end

                    // Proportional-gain trim
                    S_HI_SETTLE: begin
                        if (trim_override) begin
                            trim          <= trim_set;
                            state         <= S_ACQUIRE;
                            pfd_en        <= 1'b1;
                            int_preset    <= 1'b0;
                            cal_up        <= 1'b0;
                            cal_dn        <= 1'b0;
                            window_start  <= 1'b1;
                            window_repeat <= 1'b1;
                            window_length <= 8'(LOCK_WINDOW);
                            windows_seen  <= '0;
                            previous_ok   <= 1'b0;
                        end else begin
                            cal_up <= 1'b1;
                            if (timer == 8'(SETTLE_CYCLES - 1)) begin
                                timer         <= '0;
                                window_start  <= 1'b1;
                                window_repeat <= 1'b0;
                                window_length <= 8'(TRIM_WINDOW);
                                state         <= S_HI_COUNT;
                            end else begin
                                timer <= timer + 8'd1;
                            end
                        end
                    end

                    S_HI_COUNT: begin
                        if (window_done) begin
                            count_hi <= window_result;
                            cal_up   <= 1'b0;
                            cal_dn   <= 1'b1;
                            state    <= S_LO_SETTLE;
                        end
                    end

                    S_LO_SETTLE: begin
                        if (timer == 8'(SETTLE_CYCLES - 1)) begin
                            timer         <= '0;
                            window_start  <= 1'b1;
                            window_repeat <= 1'b0;
                            window_length <= 8'(TRIM_WINDOW);
                            state         <= S_LO_COUNT;
                        end else begin
                            timer <= timer + 8'd1;
                        end
                    end

                    S_LO_COUNT: begin
                        if (window_done) begin
                            count_lo   <= window_result;
                            d_count    <= d_next;
                            product    <= 17'(d_next * CODE_MIN);
                            cal_dn     <= 1'b0;
                            code_try   <= 6'(CODE_MIN);
                            best_code  <= 5'(CODE_MIN);
                            best_error <= '1;
                            state      <= S_TRIM_CALC;
                        end
                    end

                    // Code nearest TRIM_PRODUCT / D, one code a cycle
                    S_TRIM_CALC: begin
                        if (code_try == 6'(CODE_MAX)) begin
                            trim <= (product_error < best_error) ? code_try[4:0] : best_code;
                            if (d_out_of_range) begin
                                cal_fail <= 1'b1;
                                state    <= S_FAIL;
                            end else begin
                                state         <= S_ACQUIRE;
                                pfd_en        <= 1'b1;
                                int_preset    <= 1'b0;
                                cal_up        <= 1'b0;
                                cal_dn        <= 1'b0;
                                window_start  <= 1'b1;
                                window_repeat <= 1'b1;
                                window_length <= 8'(LOCK_WINDOW);
                                windows_seen  <= '0;
                                previous_ok   <= 1'b0;
                            end
                        end else begin
                            if (product_error < best_error) begin
                                best_code  <= code_try[4:0];
                                best_error <= product_error;
                            end
                            code_try <= code_try + 6'd1;
                            product  <= product + 17'(d_count);
                        end
                    end

                    // Acquisition and lock detection
                    S_ACQUIRE: begin
                        if (window_done) begin
                            window_count    <= window_result;
                            previous_window <= window_result;
                            previous_ok     <= window_ok;
                            if (window_ok && previous_ok &&
                                pair_distance(window_result, previous_window) <= LOCK_ERROR &&
                                !vi_low && !vi_high) begin
                                lock     <= 1'b1;
                                attempts <= '0;
                                state    <= S_LOCKED;
                            end else if (windows_seen == 5'(ACQUIRE_WINDOWS - 1)) begin
                                window_stop <= 1'b1;
                                if (attempts == 2'(MAX_ATTEMPTS - 1)) begin
                                    cal_fail <= 1'b1;
                                    state    <= S_FAIL;
                                end else begin
                                    attempts   <= attempts + 2'd1;
                                    pfd_en     <= 1'b0;
                                    int_preset <= 1'b1;
                                    timer      <= '0;
                                    state      <= S_STARTUP;
                                end
                            end else begin
                                windows_seen <= windows_seen + 5'd1;
                            end
                        end
                    end

                    S_LOCKED: begin
                        if (window_done) begin
                            window_count <= window_result;
                            if (distance(window_result) >= LOL_ERROR) begin
                                lol         <= 1'b1;
                                lock        <= 1'b0;
                                attempts    <= '0;
                                pfd_en      <= 1'b0;
                                int_preset  <= 1'b1;
                                timer       <= '0;
                                window_stop <= 1'b1;
                                state       <= S_STARTUP;
                            end
                        end
                    end

                    // The loop is left closed at the chosen codes, lock stays low
                    S_FAIL: begin
                        lock       <= 1'b0;
                        pfd_en     <= 1'b1;
                        int_preset <= 1'b0;
                        cal_up     <= 1'b0;
                        cal_dn     <= 1'b0;
                    end

                    default: state <= S_STARTUP;
                endcase
            end
        end
    end

endmodule
