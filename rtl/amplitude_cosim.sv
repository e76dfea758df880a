// Calibration logic for the amplitude bench

`timescale 1ps / 1ps

// pll_ctrl with scalar pins for d_cosim and no bias wait: the bench's transient starts
// from the operating point, where the filtered references have already settled. The
// register write keeps the logic's own detector wait, read from the register itself.
module amplitude_cosim #(
    parameter logic [11:0] BIAS_WAIT = 12'd0,
    parameter int          WRITE_CYCLES = 8
) (
    input  logic ref_in,
    input  logic rst_n,
    input  logic fdiv,
    input  logic cmp_out,
    input  logic ref_good,

    output logic core_enable,
    output logic precharge,
    output logic amp_enable,
    output logic sel_check,
    output logic cmp_clk,
    output logic clamp,
    output logic cp_enable,
    output logic icp_code1,
    output logic icp_code0,
    output logic gm_en3,
    output logic gm_en2,
    output logic gm_en1,
    output logic gm_en0,
    output logic band3,
    output logic band2,
    output logic band1,
    output logic band0,
    output logic gm_lock,
    output logic calibration_failure,
    output logic finished
);

    logic [1:0]  icp_code;
    logic [3:0]  gm_en, band;
    logic [7:0]  status;
    logic [15:0] read_data;
    logic        wide_clear, locked;
    logic        write_enable;
    logic [3:0]  write_count;
    logic        checked;

    // The phase detector is not in the bench, so wide stays clear
    pll_ctrl logic_top (
        .ref_in(ref_in),
        .rst_n(rst_n),
        .fdiv(fdiv),
        .wide(1'b0),
        .cmp_out(cmp_out),
        .ref_good(ref_good),
        .wide_clear(wide_clear),
        .cp_enable(cp_enable),
        .clamp(clamp),
        .amp_enable(amp_enable),
        .sel_check(sel_check),
        .cmp_clk(cmp_clk),
        .core_enable(core_enable),
        .precharge(precharge),
        .icp_code(icp_code),
        .gm_en(gm_en),
        .band(band),
        .reg_address(3'd7),
        .reg_write_data({BIAS_WAIT, logic_top.registers.detector_wait}),
        .reg_write_enable(write_enable),
        .reg_read_data(read_data),
        .locked(locked),
        .status(status)
    );

    assign {icp_code1, icp_code0} = icp_code;
    assign {gm_en3, gm_en2, gm_en1, gm_en0} = gm_en;
    assign {band3, band2, band1, band0} = band;
    assign gm_lock = status[1];
    assign calibration_failure = status[2];

    // Write the timing register over the first cycles after reset
    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) write_count <= '0;
        else if (write_count != 4'(WRITE_CYCLES)) write_count <= write_count + 4'd1;

    assign write_enable = rst_n && write_count != 4'(WRITE_CYCLES);

    // Flag the end of the pass test, when sel_check falls
    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            checked  <= 1'b0;
            finished <= 1'b0;
        end else begin
            checked <= sel_check;
            if (checked && !sel_check) finished <= 1'b1;
        end

endmodule
