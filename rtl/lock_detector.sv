// Lock detector

`timescale 1ps / 1ps

module lock_detector (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fdiv,
    input  logic wide,
    output logic locked,
    output logic loss_of_lock,
    output logic wide_clear
);

    localparam int LOCK_CYCLES = 16;
    localparam int LOSS_WIDE_CYCLES = 4;

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        gray_to_binary = {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1], ^gray};
    endfunction

    function automatic logic [3:0] binary_to_gray(input logic [3:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Count fdiv in its own domain
    // rst_n is released without regard to fdiv, so the first count after
    // reset can be wrong. That costs one cycle of the lock run and no more.
    logic [3:0] fdiv_gray;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) fdiv_gray <= '0;
        else        fdiv_gray <= binary_to_gray(gray_to_binary(fdiv_gray) + 4'd1);

    // Capture on the falling edge of ref_clk
    // In lock the PFD puts the fdiv edge on the rising edge of ref_clk, so the
    // Gray count is sampled half a cycle away from it. The wide flag has
    // settled by then too. The rising-edge stage behind each capture gives a
    // metastable capture half a cycle to resolve when out of lock.
    logic [3:0] gray_capture;
    logic       wide_capture;
    logic       clear_toggle;

    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            gray_capture <= '0;
            wide_capture <= 1'b0;
            clear_toggle <= 1'b0;
        end else begin
            gray_capture <= fdiv_gray;
            wide_capture <= wide;
            clear_toggle <= ~clear_toggle;
        end

    // Retime on the rising edge
    logic [3:0] gray_now, gray_before;
    logic       wide_seen;
    logic       clear_copy;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            gray_now    <= '0;
            gray_before <= '0;
            wide_seen   <= 1'b0;
            clear_copy  <= 1'b0;
        end else begin
            gray_now    <= gray_capture;
            gray_before <= gray_now;
            wide_seen   <= wide_capture;
            clear_copy  <= clear_toggle;
        end

    // Clear the wide flag once a cycle
    // The pulse rises after the falling edge, once the flag has been captured,
    // and falls after the next rising edge. Only one input of the XOR changes
    // at a time, so the pulse has no glitch. The PFD's latch is set-dominant,
    // so a wide event under way while the pulse is high still sets it.
    assign wide_clear = clear_toggle ^ clear_copy;

    // Judge each reference cycle
    logic [3:0] edges;
    logic       count_good, cycle_good;

    assign edges      = gray_to_binary(gray_now) - gray_to_binary(gray_before);
    assign count_good = edges == 4'd1;
    assign cycle_good = count_good && !wide_seen;

    // Acquire and lose lock
    logic [3:0] good_run;
    logic [1:0] wide_run;
    logic       lose;

    assign lose = locked && (!count_good || (wide_seen && wide_run == 2'(LOSS_WIDE_CYCLES - 1)));

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            good_run     <= '0;
            wide_run     <= '0;
            locked       <= 1'b0;
            loss_of_lock <= 1'b0;
        end else begin
            good_run <= cycle_good && !locked && good_run != 4'(LOCK_CYCLES - 1) ? good_run + 4'd1 : '0;
            wide_run <= wide_seen && wide_run != 2'(LOSS_WIDE_CYCLES - 1) ? wide_run + 2'd1 : '0;

            if (lose) begin
                locked       <= 1'b0;
                loss_of_lock <= 1'b1;
            end else if (cycle_good && good_run == 4'(LOCK_CYCLES - 1)) begin
                locked <= 1'b1;
            end
        end

endmodule
