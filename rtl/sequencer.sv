// Calibration sequencer

`timescale 1ps / 1ps

module sequencer #(
    parameter int REFERENCE_TIMEOUT = 8192
) (
    input  logic        ref_clk,
    input  logic        reset_n,

    input  logic        enable,
    input  logic        auto_calibration,
    input  logic        recalibrate,
    input  logic        band_override,
    input  logic        gm_override,
    input  logic [11:0] bias_wait,
    input  logic [3:0]  detector_wait,

    input  logic        reference_good,
    input  logic        above,

    output logic        gm_clear,
    output logic        gm_run,
    input  logic        gm_strobe,
    input  logic        gm_done,

    output logic        band_clear,
    output logic        band_run,
    input  logic        band_done,
    input  logic        band_failure,

    output logic        detector_run,
    input  logic        loss_of_lock,

    output logic        precharge,
    output logic        core_enable,
    output logic        amp_enable,
    output logic        sel_check,
    output logic        cmp_clk,
    output logic        clamp,
    output logic        cp_enable,

    output logic        gm_lock,
    output logic        calibration_failure,
    output logic        band_complete,
    output logic        band_failed,
    output logic        loss_seen,
    output logic        reference_timeout
);

    // Each wait is 1.5 times the slowest settling measured in the amplitude bench at ss_hot
    // (mismatch samples 1 to 3, working tree after 0735de3, schematic blocks, vco_core extracted).
    // Hand-over: the peak came within 1% of its settled value 62 cycles after amp_enable, from
    // 7.5% above it, and the loop pulled it down with a time constant of 18.4 cycles after an
    // 11-cycle rise from the search's last cell. From a whole cell's step (15% off) that is
    // 1.5 * (18.4 * ln 15 + 11) = 91 cycles, raised to 100 so that the peak's drift over the
    // last 16 cycles before the check stays under 0.3% (the limit is 0.5%).
    localparam int HANDOVER_CYCLES = 100;
    // Core start: the tail came within 2% of the search current 28 cycles after core_enable.
    localparam int CORE_START_CYCLES = 42;
    localparam int RESULT_CYCLES = 4;

    typedef enum logic [3:0] {
        IDLE,
        WAIT_REFERENCE,
        WAIT_BIAS,
        CORE_START,
        GM_SEARCH,
        HANDOVER,
        CHECK_SETTLE,
        CHECK_STROBE,
        CHECK_RESULT,
        GATE_SETTLE,
        BAND_SEARCH,
        LOCK,
        HALT
    } state_t;

    state_t      state;
    logic [15:0] timer;
    logic        search_gm, search_band, core_off, checking;

    assign search_gm   = auto_calibration && !gm_override;
    assign search_band = auto_calibration && !band_override;
    assign core_off    = state == IDLE || state == WAIT_REFERENCE || state == WAIT_BIAS;
    assign checking    = state == CHECK_SETTLE || state == CHECK_STROBE || state == CHECK_RESULT;

    // Hold the search codes at their start values while the core is off
    assign gm_clear   = search_gm && core_off;
    assign band_clear = search_band && core_off;
    assign gm_run     = state == GM_SEARCH;
    assign band_run   = state == BAND_SEARCH;

    // Step through the calibration
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state               <= IDLE;
            timer               <= '0;
            gm_lock             <= 1'b0;
            calibration_failure <= 1'b0;
            band_complete       <= 1'b0;
            band_failed         <= 1'b0;
            loss_seen           <= 1'b0;
            reference_timeout   <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
        end else begin
            case (state)
                // Clear the flags of the last run
                IDLE: begin
                    gm_lock             <= 1'b0;
                    calibration_failure <= 1'b0;
                    band_complete       <= 1'b0;
                    band_failed         <= 1'b0;
                    loss_seen           <= 1'b0;
                    reference_timeout   <= 1'b0;
                    timer               <= '0;
                    state               <= WAIT_REFERENCE;
                end

                // Wait for reference good, flagging a late one
                WAIT_REFERENCE:
                    if (reference_good) begin
                        timer <= {bias_wait, 4'd0};
                        state <= WAIT_BIAS;
                    end else if (timer == 16'(REFERENCE_TIMEOUT - 1)) begin
                        reference_timeout <= 1'b1;
                    end else begin
                        timer <= timer + 16'd1;
                    end

                // Let the filtered references settle, then start the core
                WAIT_BIAS:
                    if (timer != 0) begin
                        timer <= timer - 16'd1;
                    end else begin
                        timer <= 16'(CORE_START_CYCLES - 1);
                        state <= CORE_START;
                    end

                // Let the tail reach the search current before the first strobe. A search started
                // at once saw 0.02 to 1.4 mA of tail and took every cell.
                CORE_START:
                    if (timer != 0) begin
                        timer <= timer - 16'd1;
                    end else if (search_gm) begin
                        state <= GM_SEARCH;
                    end else begin
                        gm_lock <= 1'b1;
                        timer   <= 16'(HANDOVER_CYCLES - 1);
                        state   <= HANDOVER;
                    end

                GM_SEARCH:
                    if (gm_done) begin
                        gm_lock <= 1'b1;
                        timer   <= 16'(HANDOVER_CYCLES - 1);
                        state   <= HANDOVER;
                    end

                // Let the amplitude loop settle
                HANDOVER:
                    if (timer != 0) begin
                        timer <= timer - 16'd1;
                    end else begin
                        timer <= 16'(detector_wait);
                        state <= CHECK_SETTLE;
                    end

                // Test the peak against the check tap
                CHECK_SETTLE:
                    if (timer != 0) timer <= timer - 16'd1;
                    else            state <= CHECK_STROBE;

                CHECK_STROBE: begin
                    timer <= 16'(RESULT_CYCLES - 1);
                    state <= CHECK_RESULT;
                end

                CHECK_RESULT:
                    if (timer != 0) begin
                        timer <= timer - 16'd1;
                    end else if (!above) begin
                        calibration_failure <= 1'b1;
                        state               <= HALT;
                    end else if (search_band) begin
                        timer <= {bias_wait, 4'd0};
                        state <= GATE_SETTLE;
                    end else begin
                        band_complete <= 1'b1;
                        state         <= LOCK;
                    end

                // Wait the bias wait again before counting, because the varactor gates' mean level
                // moves as the oscillation builds and recovers through their bias resistors in
                // about 4.5 us, which leaves the frequency up to 100 MHz high meanwhile
                GATE_SETTLE:
                    if (timer != 0) timer <= timer - 16'd1;
                    else            state <= BAND_SEARCH;

                BAND_SEARCH:
                    if (band_done) begin
                        band_complete <= 1'b1;
                        band_failed   <= band_failure;
                        if (band_failure) state <= HALT;
                        else              state <= LOCK;
                    end

                // Close the loop, and rerun the band search on a loss when asked
                LOCK:
                    if (loss_of_lock) begin
                        loss_seen <= 1'b1;
                        if (recalibrate && search_band) begin
                            band_complete <= 1'b0;
                            state         <= BAND_SEARCH;
                        end
                    end

                HALT: ;

                default: state <= IDLE;
            endcase
        end

    // Drive the analog controls from flip-flops
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            precharge    <= 1'b1;
            core_enable  <= 1'b0;
            amp_enable   <= 1'b0;
            sel_check    <= 1'b0;
            cmp_clk      <= 1'b0;
            clamp        <= 1'b1;
            cp_enable    <= 1'b0;
            detector_run <= 1'b0;
        end else begin
            precharge    <= core_off;
            core_enable  <= !core_off;
            amp_enable   <= !core_off && state != CORE_START && state != GM_SEARCH;
            sel_check    <= checking;
            cmp_clk      <= state == CHECK_STROBE || state == GM_SEARCH && gm_strobe;
            clamp        <= state != LOCK;
            cp_enable    <= state == LOCK;
            detector_run <= state == LOCK;
        end

endmodule
