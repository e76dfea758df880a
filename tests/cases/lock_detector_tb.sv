// Lock detector testbench

`timescale 1ps / 1ps

module lock_detector_tb;

    localparam longint PERIOD = 8000;
    localparam longint FIRST_RISE = PERIOD / 2;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic fdiv = 1'b0;
    logic wide = 1'b0;
    logic wide_set = 1'b0;
    logic locked, loss_of_lock, wide_clear;

    longint offset = 0;
    int     jitter = 0;
    bit     skip_edge = 1'b0;
    int     passed = 0;
    int     failed = 0;
    int     cycle = 0;
    int     lock_rises = 0;
    int     clear_pulses = 0;
    int     edges_early = 0;
    int     edges_late = 0;

    lock_detector dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .fdiv(fdiv),
        .wide(wide),
        .locked(locked),
        .loss_of_lock(loss_of_lock),
        .wide_clear(wide_clear)
    );

    // Reference clock, rising at 4 ns and every 8 ns after
    always #(PERIOD / 2) ref_clk = ~ref_clk;

    always @(posedge ref_clk) cycle++;
    always @(posedge locked) lock_rises++;
    always @(posedge wide_clear) clear_pulses++;

    // Raise the PFD's wide set for the part of a pulse beyond 0.5 ns
    task automatic pfd_pulse(input longint ref_edge, input longint fdiv_edge);
        longint start, stop;
        start = (ref_edge < fdiv_edge ? ref_edge : fdiv_edge) + 500;
        stop  = (ref_edge > fdiv_edge ? ref_edge : fdiv_edge) + 150;
        if (stop > start) begin
            #(start - $time) wide_set = 1'b1;
            #(stop - start) wide_set = 1'b0;
        end
    endtask

    // Keep the PFD's sticky flag, set-dominant
    always @(wide_set or wide_clear)
        if (wide_set)        wide = 1'b1;
        else if (wide_clear) wide = 1'b0;

    // Place one fdiv edge a cycle at offset plus jitter from the reference edge
    initial begin
        longint ref_edge, fdiv_edge;
        for (longint k = 1; ; k++) begin
            ref_edge  = FIRST_RISE + PERIOD * k;
            fdiv_edge = ref_edge + offset;
            if (jitter != 0) fdiv_edge += $signed($urandom_range(2 * jitter)) - jitter;
            if (fdiv_edge < $time) fdiv_edge = $time;
            if (skip_edge) begin
                skip_edge = 1'b0;
                #(fdiv_edge - $time);
            end else begin
                fork
                    pfd_pulse(ref_edge, fdiv_edge);
                join_none
                #(fdiv_edge - $time) fdiv = 1'b1;
                if (fdiv_edge < ref_edge) edges_early++;
                if (fdiv_edge > ref_edge) edges_late++;
                #(PERIOD / 2) fdiv = 1'b0;
            end
        end
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s (cycle %0d, locked %b, loss_of_lock %b)", name, cycle, locked, loss_of_lock);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Reset between rising edges and release it
    task automatic restart();
        offset = 0;
        jitter = 0;
        skip_edge = 1'b0;
        @(posedge ref_clk);
        #3000 rst_n = 1'b0;
        cycles(2);
        #3000 rst_n = 1'b1;
    endtask

    // Hold a 1 ns phase error for a number of reference cycles
    task automatic wide_cycles(input int count);
        @(posedge ref_clk) offset = 1000;
        cycles(count);
        offset = 0;
    endtask

    // Wait for lock and report how many cycles it took
    task automatic wait_lock(input int limit, output int waited);
        waited = 0;
        while (!locked && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    initial begin
        int waited, rises;

        $display("lock detector testbench");

        // Lock after 16 good cycles
        $display("case: lock after 16 good cycles");
        restart();
        cycles(16);
        check(!locked, "not locked 16 cycles after reset release");
        wait_lock(10, waited);
        $display("  locked %0d cycles after reset release", 16 + waited);
        check(locked && !loss_of_lock, "locked within 26 cycles");
        cycles(40);
        check(locked && !loss_of_lock && lock_rises == 1, "stays locked for 40 cycles");

        $display("case: runs of 15 and 16 good cycles between wide cycles");
        restart();
        repeat (6) begin
            wide_cycles(1);
            cycles(14);
        end
        check(!locked && lock_rises == 1, "runs of 15 good cycles never lock");
        wide_cycles(1);
        cycles(15);
        wide_cycles(1);
        cycles(2);
        check(locked && lock_rises == 2, "a run of 16 good cycles locks");

        // No lock with wide set every cycle
        $display("case: 1 ns phase error, wide set every cycle");
        for (int sign = 1; sign >= -1; sign -= 2) begin
            longint error;
            error = 1000 * sign;
            restart();
            offset = error;
            rises = lock_rises;
            cycles(10);
            clear_pulses = 0;
            cycles(50);
            check(!locked && lock_rises == rises, $sformatf("no lock in 60 cycles at %0d ps", error));
            check(clear_pulses == 50, $sformatf("one clear pulse a cycle at %0d ps (%0d in 50)", error, clear_pulses));
        end

        // Loss of lock after 4 wide cycles
        $display("case: loss of lock after 4 wide cycles");
        restart();
        wait_lock(30, waited);
        check(locked, "locked before the wide cycles");
        wide_cycles(3);
        cycles(10);
        check(locked && !loss_of_lock, "3 wide cycles keep lock");
        wide_cycles(4);
        cycles(4);
        check(!locked && loss_of_lock, "4 wide cycles flag loss of lock");

        // Loss of lock on one missing fdiv edge
        $display("case: one missing fdiv edge");
        restart();
        wait_lock(30, waited);
        check(locked, "locked before the missing edge");
        @(posedge ref_clk) skip_edge = 1'b1;
        cycles(4);
        check(!locked && loss_of_lock, "missing edge flags loss of lock within 4 cycles");
        wait_lock(30, waited);
        check(locked && loss_of_lock, "relocks while loss of lock stays set");

        // Lock with fdiv jittering around the reference edge
        $display("case: fdiv jitter of +/-300 ps around the reference edge");
        restart();
        jitter = 300;
        edges_early = 0;
        edges_late = 0;
        cycles(16);
        wait_lock(10, waited);
        check(locked, $sformatf("locked within %0d cycles", 16 + waited));
        cycles(100);
        check(locked && !loss_of_lock, "stays locked for 100 jittered cycles");
        check(edges_early > 20 && edges_late > 20, $sformatf("edges fell on both sides (%0d early, %0d late)", edges_early, edges_late));

        // Reset in the middle
        $display("case: reset while locked");
        jitter = 0;
        @(posedge ref_clk) skip_edge = 1'b1;
        cycles(4);
        check(loss_of_lock, "loss of lock set before the reset");
        wait_lock(30, waited);
        #2500 rst_n = 1'b0;
        #1;
        check(!locked && !loss_of_lock && !wide_clear, "reset clears the outputs at once");
        cycles(3);
        check(!locked && !loss_of_lock, "outputs stay clear during reset");
        #3000 rst_n = 1'b1;
        cycles(16);
        check(!locked, "not locked 16 cycles after reset release");
        wait_lock(10, waited);
        check(locked && !loss_of_lock, "relocks after reset with loss of lock clear");

        $display("lock_detector_tb: %0d passed, %0d failed", passed, failed);
        if (failed == 0) $display("PASS");
        else             $display("FAIL");
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(PERIOD * 2000);
        $display("FAIL: time-out");
        $finish;
    end

endmodule
