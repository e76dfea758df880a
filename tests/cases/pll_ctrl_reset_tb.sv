// Reset test of pll_ctrl

`timescale 1ps / 1ps

module pll_ctrl_reset_tb;

    localparam longint PERIOD = 8000;
    localparam int OUTPUT_BITS = 43;

    logic        ref_in = 1'b0;
    logic        rst_n = 1'b1;
    logic        fdiv = 1'b0;
    logic        wide = 1'b0;
    logic        cmp_out = 1'b0;
    logic        ref_good = 1'b0;
    logic [2:0]  reg_address = 3'd0;
    logic [15:0] reg_write_data = 16'd0;
    logic        reg_write_enable = 1'b0;

    logic        wide_clear, cp_enable, clamp, amp_enable, sel_check, cmp_clk, core_enable, precharge, locked;
    logic [1:0]  icp_code;
    logic [3:0]  gm_en, band;
    logic [15:0] reg_read_data;
    logic [7:0]  status;

    logic [OUTPUT_BITS-1:0] outputs, unknown;
    bit   checking = 1'b0;
    int   samples = 0;
    int   unknown_bits;

    pll_ctrl dut (.*);

    assign outputs = {wide_clear, cp_enable, clamp, amp_enable, sel_check, cmp_clk, core_enable, precharge,
                      icp_code, gm_en, band, locked, status, reg_read_data};

    // Reference and an unrelated divider clock
    always #(PERIOD / 2) ref_in = ~ref_in;
    always #(PERIOD / 2 + 310) fdiv = ~fdiv;

    // Record every output bit that is x or z once reset has been asserted
    initial unknown = '0;

    always @(ref_in or fdiv)
        if (checking) begin
            #1;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i])) unknown[i] = 1'b1;
            samples++;
        end

    task automatic read_all;
        for (int address = 0; address < 8; address++) begin
            @(negedge ref_in) reg_address = 3'(address);
        end
    endtask

    initial begin
        // Assert reset in the middle of a cycle, before any clock edge
        #(PERIOD / 4) rst_n = 1'b0;
        #10 checking = 1'b1;
        repeat (8) @(posedge ref_in);

        // Release it away from the clock edge and run up to the bias wait
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (40) @(posedge ref_in);
        read_all();
        ref_good = 1'b1;
        repeat (40) @(posedge ref_in);

        // Shorten the bias wait and let the Gm search strobe
        @(negedge ref_in) begin
            reg_address = 3'd7;
            reg_write_data = {12'd1, 4'd2};
            reg_write_enable = 1'b1;
        end
        @(negedge ref_in) reg_write_enable = 1'b0;
        repeat (400) @(posedge ref_in);
        read_all();

        // Reset again while running
        #(PERIOD / 5) rst_n = 1'b0;
        repeat (4) @(posedge ref_in);
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (40) @(posedge ref_in);
        read_all();

        checking = 1'b0;
        unknown_bits = $countones(unknown);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) $display("unknown output bit %0d", i);
        $display("samples = %0d", samples);
        $display("output_bits = %0d", OUTPUT_BITS);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
