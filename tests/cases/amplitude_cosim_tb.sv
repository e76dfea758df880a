// Timeline of the amplitude bench's logic

`timescale 1ps / 1ps

module amplitude_cosim_tb;

    localparam longint PERIOD = 8000;
    localparam longint RELEASE = 10000;

    // Strobes answered below the reference before the first above, set with +above_from=N
    int above_from = 2;

    logic ref_in = 1'b0;
    logic rst_n = 1'b0;
    logic fdiv = 1'b0;
    logic cmp_out = 1'b0;
    logic ref_good = 1'b1;

    logic core_enable, precharge, amp_enable, sel_check, cmp_clk, clamp, cp_enable;
    logic icp_code1, icp_code0, gm_en3, gm_en2, gm_en1, gm_en0, band3, band2, band1, band0;
    logic gm_lock, calibration_failure, finished;

    int strobes = 0;

    amplitude_cosim dut (.*);

    always #(PERIOD / 2) ref_in = ~ref_in;

    // Answer each strobe as a comparator would, half a cycle after its rising edge
    always @(posedge cmp_clk) begin
        strobes = strobes + 1;
        #(PERIOD / 2) cmp_out = strobes > above_from;
        $display("strobe %0d at %0d ps: gm %b%b%b%b sel_check %b answer %b", strobes, $time,
                 gm_en3, gm_en2, gm_en1, gm_en0, sel_check, cmp_out);
    end

    always @(posedge core_enable) $display("core_enable at %0d ps", $time);
    always @(posedge amp_enable) $display("amp_enable at %0d ps", $time);
    always @(posedge sel_check) $display("sel_check at %0d ps", $time);
    always @(posedge finished) $display("finished at %0d ps: failure %b gm_lock %b", $time, calibration_failure, gm_lock);

    initial begin
        void'($value$plusargs("above_from=%d", above_from));
        #RELEASE rst_n = 1'b1;
        wait (finished);
        #(2 * PERIOD);
        $display("band %b%b%b%b precharge %b clamp %b cp_enable %b", band3, band2, band1, band0, precharge, clamp, cp_enable);
        $finish;
    end

    // Bound the run
    initial begin
        #(400 * PERIOD);
        $display("no end of the pass test within 400 cycles");
        $finish;
    end

endmodule
