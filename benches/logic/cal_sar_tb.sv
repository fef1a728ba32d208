// Self-checking bench of cal_sar around a model of its three comparators.
//
// Comparator model: with its inputs tied to VSS (CAL), comparator k reads 1 while its trip
// point vos_k + (T - 15.5) LSB is below zero. The search must end on the largest code that
// still reads 1 (0 if none), which leaves a residual trip point within one LSB below zero.
//
// Cases: 60 random offset triples (fixed seed) from EN low; an EN low pulse shorter than one
// clock during the search, with the comparators giving false readings while they restart;
// the recalibration 8192 clocks after DONE, with the offsets moved; EN low after DONE; and a reset test: every output known (no x or z) after EN low at
// power-up and at every clock edge after it.
// Prints `failures = N` and `unknown_outputs = N`.
`timescale 1ns / 1ps

module cal_sar_tb;
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] cmp;
    logic [4:0] t_s, t_a, t_b;
    logic       cal, done;

    cal_sar dut (.CLK(clk), .EN(en), .CMP(cmp), .T_S(t_s), .T_A(t_a), .T_B(t_b),
                 .CAL(cal), .DONE(done));

    always #500 clk = ~clk;  // 1 MHz

    real vos [3];            // offsets in LSB
    logic garble = 1'b0;     // comparators restarting: readings are false
    integer failures = 0;
    integer unknowns = 0;

    function automatic logic reads_one(input real os, input logic [4:0] code);
        return (os + ($itor(code) - 15.5)) < 0.0;
    endfunction

    function automatic logic [4:0] expected(input real os);
        logic [4:0] best = 5'd0;
        for (int c = 0; c < 32; c++)
            if (reads_one(os, c[4:0])) best = c[4:0];
        return best;
    endfunction

    always_comb begin
        cmp[0] = garble ? 1'b1 : reads_one(vos[0], t_s);
        cmp[1] = garble ? 1'b0 : reads_one(vos[1], t_a);
        cmp[2] = garble ? 1'b1 : reads_one(vos[2], t_b);
    end

    // Reset test: after the first clock edge with EN low, no output may be unknown.
    logic checking_x = 1'b0;
    always @(posedge clk) begin
        // Each signal on its own: Icarus 13 gives a false 1 for $isunknown of a concatenation.
        if (checking_x && ($isunknown(t_s) || $isunknown(t_a) || $isunknown(t_b) ||
                           $isunknown(cal) || $isunknown(done))) begin
            unknowns++;
            $display("unknown output at %0t: T_S=%b T_A=%b T_B=%b CAL=%b DONE=%b",
                     $time, t_s, t_a, t_b, cal, done);
        end
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    // Waits for DONE and checks the codes and the clock count from EN rising.
    task automatic check_search(input string name, input time t_en);
        time t_done;
        fork
            begin wait (done === 1'b1); end
            begin #24000; end
        join_any
        disable fork;
        if (done !== 1'b1) begin
            fail({name, ": DONE never rose"});
            return;
        end
        t_done = $time;
        if (t_done - t_en > 12500) fail({name, ": DONE later than 12 clocks after EN"});
        if (cal !== 1'b0) fail({name, ": CAL still high with DONE"});
        if (t_s !== expected(vos[0])) fail($sformatf("%s: T_S %0d, expected %0d", name, t_s, expected(vos[0])));
        if (t_a !== expected(vos[1])) fail($sformatf("%s: T_A %0d, expected %0d", name, t_a, expected(vos[1])));
        if (t_b !== expected(vos[2])) fail($sformatf("%s: T_B %0d, expected %0d", name, t_b, expected(vos[2])));
    endtask

    integer seed = 20261220;
    time t_en;

    initial begin
        vos[0] = 0.0; vos[1] = 0.0; vos[2] = 0.0;
        // Power-up with EN low: outputs must be known from the first edge on.
        @(posedge clk);
        #1 checking_x = 1'b1;
        if (done !== 1'b0 || cal !== 1'b0) fail("outputs not reset with EN low");

        // Random offsets, from -18 to +18 LSB (some beyond the range: codes 0 or 31).
        for (int k = 0; k < 60; k++) begin
            for (int j = 0; j < 3; j++) vos[j] = ($itor($urandom(seed) % 3601) - 1800.0) / 100.0;
            seed = seed + 7;
            en = 1'b0;
            #(1300 + (k % 7) * 130);
            if (done !== 1'b0 || cal !== 1'b0) fail("DONE or CAL not cleared by EN low");
            en = 1'b1;
            t_en = $time;
            // CAL must be up while the search runs.
            #4000;
            if (cal !== 1'b1) fail("CAL low during the search");
            check_search($sformatf("random case %0d", k), t_en);
        end

        // EN low for 0.9 us during the search, between two clock edges; the comparators
        // restart and give false readings for 1.2 us. The search must start again.
        vos[0] = 3.3; vos[1] = -7.6; vos[2] = 11.2;
        en = 1'b0; #2000;
        en = 1'b1;
        #7600;                          // search under way (EN synchronised, bits deciding)
        @(posedge clk); #50;            // just after a clock edge
        en = 1'b0; garble = 1'b1;
        #10;
        if (cal !== 1'b0 || done !== 1'b0) fail("EN low pulse: CAL or DONE not cleared at once");
        #840;                           // 0.9 us low in all, back before the next edge
        en = 1'b1; t_en = $time;
        #1200 garble = 1'b0;
        check_search("short EN low pulse during the search", t_en);

        // Recalibration in service: 8192 clocks after DONE the search runs again (DONE falls,
        // CAL rises) and finds the codes of the offsets as they have drifted since.
        begin
            time t_done_rose, t_recal;
            t_done_rose = $time;
            vos[0] = -4.2; vos[1] = 9.7; vos[2] = 0.6;
            fork
                begin wait (done === 1'b0); end
                begin #8300000; end
            join_any
            disable fork;
            t_recal = $time;
            if (done !== 1'b0) fail("recalibration: DONE never fell");
            else if (t_recal - t_done_rose < 8191000 || t_recal - t_done_rose > 8193500)
                fail($sformatf("recalibration %0d ns after DONE, expected 8192 clocks",
                               t_recal - t_done_rose));
            if (cal !== 1'b1) fail("recalibration: CAL not raised with DONE low");
            check_search("recalibration", t_recal);
        end

        // EN low after DONE clears DONE and the codes at once.
        en = 1'b0;
        #10;
        if (done !== 1'b0 || cal !== 1'b0) fail("EN low after DONE: DONE not cleared at once");
        if (t_s !== 5'b10000) fail("EN low after DONE: codes not reset to the middle");

        #3000;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end
endmodule
