// Band search and lock detection

`timescale 1ps / 1ps

module band_search (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       rst_n,

    input  logic       clear,
    input  logic       run,
    input  logic       fdiv,
    output logic [3:0] band,
    output logic       done,
    output logic       failure,

    input  logic       detector_run,
    input  logic       wide,
    output logic       wide_clear,
    output logic       locked,
    output logic       loss_of_lock
);

    localparam logic [3:0] MID_BAND = 4'd8;
    localparam int WINDOW = 256;
    localparam int SETTLE_CYCLES = 8;

    // An end band that misses 256 by one count is taken as covered, because
    // the count itself is uncertain by one
    localparam int TOLERANCE = 1;

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        for (int i = 9; i >= 0; i--)
            gray_to_binary[i] = ^(gray >> i);
    endfunction

    function automatic logic [9:0] binary_to_gray(input logic [9:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    // Count fdiv in its own domain
    // rst_n is released without regard to fdiv. Only differences of the
    // count are used, so a wrong first edge does no harm.
    logic [9:0] fdiv_gray;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) fdiv_gray <= '0;
        else        fdiv_gray <= binary_to_gray(gray_to_binary(fdiv_gray) + 10'd1);

    // Synchronise the Gray count and decode it
    // The decode has a register of its own, and so has the window's count
    // below, because the decode, the subtraction and the band choice do not
    // fit in one reference cycle at the slow corner.
    logic [9:0] gray_meta, gray_sync, fdiv_count;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            fdiv_count <= '0;
        end else begin
            gray_meta  <= fdiv_gray;
            gray_sync  <= gray_meta;
            fdiv_count <= gray_to_binary(gray_sync);
        end

    // Successive approximation, high code for low frequency
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        DECIDE,
        DONE
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic [9:0] window_start, count;
    logic [3:0] code, kept;
    logic [1:0] step;
    logic       extra;
    logic [9:0] count_slow;
    logic       slow_seen;
    logic       fast;
    logic [9:0] error_fast, error_slow;

    assign fast       = count > 10'(WINDOW);
    assign kept       = fast ? band : code;
    assign error_fast = fast ? count - 10'(WINDOW) : 10'(WINDOW) - count;
    assign error_slow = 10'(WINDOW) - count_slow;
    assign done       = state == DONE;

    // Count edges since the window start
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= fdiv_count - window_start;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state        <= IDLE;
            timer        <= '0;
            window_start <= '0;
            code         <= '0;
            step         <= '0;
            extra        <= 1'b0;
            band         <= MID_BAND;
            count_slow   <= '0;
            slow_seen    <= 1'b0;
            failure      <= 1'b0;
        end else if (clear) begin
            state   <= IDLE;
            band    <= MID_BAND;
            failure <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
        end else begin
            case (state)
                // Try the mid band first
                IDLE: begin
                    code      <= '0;
                    step      <= 2'd3;
                    extra     <= 1'b0;
                    band      <= MID_BAND;
                    slow_seen <= 1'b0;
                    failure   <= 1'b0;
                    timer     <= 9'(SETTLE_CYCLES - 1);
                    state     <= SETTLE;
                end

                // Let the synchronised count follow the new band
                SETTLE:
                    if (timer != 0) begin
                        timer <= timer - 9'd1;
                    end else begin
                        window_start <= fdiv_count;
                        timer        <= 9'(WINDOW - 1);
                        state        <= COUNT;
                    end

                // The count is read in DECIDE, from a sample taken exactly
                // WINDOW cycles after the one held in window_start. The count
                // register holds the sample of the cycle before, so the
                // timer starts at WINDOW - 1.
                COUNT:
                    if (timer != 0) timer <= timer - 9'd1;
                    else            state <= DECIDE;

                // Keep a fast trial's bit and try the next one
                // The band above the last kept code is always the last slow
                // trial, so its count is kept for the final choice.
                DECIDE:
                    if (!extra) begin
                        code <= kept;
                        if (!fast) begin
                            count_slow <= count;
                            slow_seen  <= 1'b1;
                        end
                        if (step == 2'd0) begin
                            band  <= kept;
                            extra <= 1'b1;
                        end else begin
                            band <= kept | (4'd1 << (step - 2'd1));
                            step <= step - 2'd1;
                        end
                        timer <= 9'(SETTLE_CYCLES - 1);
                        state <= SETTLE;

                    // Pick the nearer of the two bracketing bands
                    end else begin
                        if (!slow_seen) begin
                            failure <= count > 10'(WINDOW + TOLERANCE);
                        end else begin
                            band    <= error_fast < error_slow ? code : code + 4'd1;
                            failure <= code == 4'd0 && count < 10'(WINDOW - TOLERANCE);
                        end
                        state <= DONE;
                    end

                DONE: ;

                default: state <= IDLE;
            endcase
        end

    // Lock detector
    lock_detector detector (
        .ref_clk(ref_clk),
        .rst_n(detector_run),
        .fdiv(fdiv),
        .wide(wide),
        .locked(locked),
        .loss_of_lock(loss_of_lock),
        .wide_clear(wide_clear)
    );

endmodule
