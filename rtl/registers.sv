// Register block

`timescale 1ps / 1ps

module registers (
    input  logic        ref_clk,
    input  logic        reset_n,

    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    output logic        enable,
    output logic        auto_calibration,
    output logic        recalibrate,
    output logic        band_override,
    output logic [3:0]  band_override_code,
    output logic        gm_override,
    output logic [3:0]  gm_override_code,
    output logic [1:0]  icp_code,
    output logic [11:0] bias_wait,
    output logic [3:0]  detector_wait,

    input  logic [7:0]  status,
    input  logic [3:0]  band,
    input  logic [3:0]  gm_en
);

    localparam logic [2:0] CONTROL       = 3'd0;
    localparam logic [2:0] BAND_OVERRIDE = 3'd1;
    localparam logic [2:0] GM_OVERRIDE   = 3'd2;
    localparam logic [2:0] CHARGE_PUMP   = 3'd3;
    localparam logic [2:0] LOCK_DETECTOR = 3'd4;
    localparam logic [2:0] STATUS        = 3'd5;
    localparam logic [2:0] CODES         = 3'd6;
    localparam logic [2:0] TIMING        = 3'd7;

    // Bias wait in units of 16 reference cycles (63 is 8.06 us, over the 6 us that the references take to settle after reference good at ss_hot)
    localparam logic [11:0] BIAS_WAIT_DEFAULT = 12'd63;
    localparam logic [3:0]  DETECTOR_WAIT_DEFAULT = 4'd8;

    // The lock detector's counts are fixed in its RTL, so register 4 only reports them
    localparam logic [4:0] LOCK_WINDOW = 5'd16;
    localparam logic [4:0] LOCK_COUNT  = 5'd16;
    localparam logic [2:0] LOSS_COUNT  = 3'd4;

    // Write
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            enable             <= 1'b1;
            auto_calibration   <= 1'b1;
            recalibrate        <= 1'b0;
            band_override      <= 1'b0;
            band_override_code <= 4'd8;
            gm_override        <= 1'b0;
            gm_override_code   <= 4'd0;
            icp_code           <= 2'd1;
            bias_wait          <= BIAS_WAIT_DEFAULT;
            detector_wait      <= DETECTOR_WAIT_DEFAULT;
        end else if (write_enable) begin
            case (address)
                CONTROL: {recalibrate, auto_calibration, enable} <= write_data[2:0];
                BAND_OVERRIDE: {band_override, band_override_code} <= write_data[4:0];
                GM_OVERRIDE: {gm_override, gm_override_code} <= write_data[4:0];
                CHARGE_PUMP: icp_code <= write_data[1:0];
                TIMING: {bias_wait, detector_wait} <= write_data;
                default: ;
            endcase
        end

    // Read
    logic [15:0] selected;

    always_comb
        case (address)
            CONTROL:       selected = {13'd0, recalibrate, auto_calibration, enable};
            BAND_OVERRIDE: selected = {11'd0, band_override, band_override_code};
            GM_OVERRIDE:   selected = {11'd0, gm_override, gm_override_code};
            CHARGE_PUMP:   selected = {14'd0, icp_code};
            LOCK_DETECTOR: selected = {3'd0, LOSS_COUNT, LOCK_COUNT, LOCK_WINDOW};
            STATUS:        selected = {8'd0, status};
            CODES:         selected = {8'd0, band, gm_en};
            TIMING:        selected = {bias_wait, detector_wait};
            default:       selected = '0;
        endcase

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) read_data <= '0;
        else          read_data <= selected;

endmodule
