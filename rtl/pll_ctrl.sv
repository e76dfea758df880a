// PLL calibration and control

`timescale 1ps / 1ps

module pll_ctrl (
    input  logic        ref_in,
    input  logic        rst_n,

    input  logic        fdiv,
    input  logic        wide,
    input  logic        cmp_out,
    input  logic        ref_good,

    output logic        wide_clear,
    output logic        cp_enable,
    output logic        clamp,
    output logic        amp_enable,
    output logic        sel_check,
    output logic        cmp_clk,
    output logic        core_enable,
    output logic        precharge,
    output logic [1:0]  icp_code,
    output logic [3:0]  gm_en,
    output logic [3:0]  band,

    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write_enable,
    output logic [15:0] reg_read_data,

    output logic        locked,
    output logic [7:0]  status
);

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the comparator and reference good
    logic [1:0] above_sync, good_sync;
    logic       above, reference_good;

    always_ff @(posedge ref_in or negedge reset_n)
        if (!reset_n) begin
            above_sync <= '0;
            good_sync  <= '0;
        end else begin
            above_sync <= {above_sync[0], cmp_out};
            good_sync  <= {good_sync[0], ref_good};
        end

    assign above          = above_sync[1];
    assign reference_good = good_sync[1];

    // Registers
    logic        enable, auto_calibration, recalibrate;
    logic        band_override, gm_override;
    logic [3:0]  band_override_code, gm_override_code;
    logic [11:0] bias_wait;
    logic [3:0]  detector_wait;

    registers registers (
        .ref_clk(ref_in),
        .reset_n(reset_n),
        .address(reg_address),
        .write_data(reg_write_data),
        .write_enable(reg_write_enable),
        .read_data(reg_read_data),
        .enable(enable),
        .auto_calibration(auto_calibration),
        .recalibrate(recalibrate),
        .band_override(band_override),
        .band_override_code(band_override_code),
        .gm_override(gm_override),
        .gm_override_code(gm_override_code),
        .icp_code(icp_code),
        .bias_wait(bias_wait),
        .detector_wait(detector_wait),
        .status(status),
        .band(band),
        .gm_en(gm_en)
    );

    // Sequencer
    logic gm_clear, gm_run, gm_strobe, gm_done;
    logic band_clear, band_run, band_done, band_failure;
    logic detector_run, loss_of_lock;
    logic gm_lock, calibration_failure, band_complete, band_failed, loss_seen, reference_timeout;

    sequencer sequencer (
        .ref_clk(ref_in),
        .reset_n(reset_n),
        .enable(enable),
        .auto_calibration(auto_calibration),
        .recalibrate(recalibrate),
        .band_override(band_override),
        .gm_override(gm_override),
        .bias_wait(bias_wait),
        .detector_wait(detector_wait),
        .reference_good(reference_good),
        .above(above),
        .gm_clear(gm_clear),
        .gm_run(gm_run),
        .gm_strobe(gm_strobe),
        .gm_done(gm_done),
        .band_clear(band_clear),
        .band_run(band_run),
        .band_done(band_done),
        .band_failure(band_failure),
        .detector_run(detector_run),
        .loss_of_lock(loss_of_lock),
        .precharge(precharge),
        .core_enable(core_enable),
        .amp_enable(amp_enable),
        .sel_check(sel_check),
        .cmp_clk(cmp_clk),
        .clamp(clamp),
        .cp_enable(cp_enable),
        .gm_lock(gm_lock),
        .calibration_failure(calibration_failure),
        .band_complete(band_complete),
        .band_failed(band_failed),
        .loss_seen(loss_seen),
        .reference_timeout(reference_timeout)
    );

    // Gm search
    logic [3:0] gm_code;

    gm_search gm_search (
        .ref_clk(ref_in),
        .reset_n(reset_n),
        .clear(gm_clear),
        .run(gm_run),
        .detector_wait(detector_wait),
        .above(above),
        .strobe(gm_strobe),
        .gm_en(gm_code),
        .done(gm_done)
    );

    // Band search and lock detector
    logic [3:0] band_code;

    band_search band_search (
        .ref_clk(ref_in),
        .reset_n(reset_n),
        .rst_n(rst_n),
        .clear(band_clear),
        .run(band_run),
        .fdiv(fdiv),
        .band(band_code),
        .done(band_done),
        .failure(band_failure),
        .detector_run(detector_run),
        .wide(wide),
        .wide_clear(wide_clear),
        .locked(locked),
        .loss_of_lock(loss_of_lock)
    );

    // Apply overrides
    assign band  = band_override ? band_override_code : band_code;
    assign gm_en = gm_override ? gm_override_code : gm_code;

    assign status = {reference_timeout, reference_good, loss_seen, band_failed, band_complete,
                     calibration_failure, gm_lock, locked};

endmodule
