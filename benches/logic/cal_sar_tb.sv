// Self-checking bench of cal_sar around a model of its three comparators and of the window
// block's calibration ramp.
//
// Comparator model: with its inputs tied to VSS (CAL), comparator k reads 1 while its trip
// point vos_k + (T - 15.5) LSB is below zero. The search must end on the largest code that
// still reads 1 (0 if none), which leaves a residual trip point within one LSB below zero.
//
// Ramp model (ip/window.spice): the trimmed diode is 10 units plus T_W quarter units, so the
// ramp's charging time to its threshold is speed x 995 ns x (40 + T_W) / 52 (speed 1: on time
// at code 12). While CAL is high the ramp starts 5 ns after each rising CLK edge (its reset
// pulse) with the code of that moment, TF rises when it crosses (if before the next rising
// edge) and falls 2 ns after the rising edge (the reset). The search must end on the largest
// code whose ramp is still fast (crosses before the next rising edge), 0 if none is, 31 if all
// are, whatever CLK's high time.
//
// Cases: 60 random offset triples and ramp speeds (fixed seed; speeds from 0.6 to 1.45, so
// some beyond either end of the trim range) from EN low; 10 more each with CLK high for 30 %
// and for 70 % of its period; the two ends of the trim range on
// their own (a ramp too fast at every code, and one too slow at every code); an EN low pulse
// shorter than one clock during the search, with the comparators and the ramp giving false
// readings while they restart; the code held after DONE while the ramp's speed moves; the
// recalibration 8192 clocks after DONE, with the offsets and the ramp's speed moved; EN low
// after DONE; and a reset test: every output known (no x or z) after EN low at power-up and
// at every clock edge after it.
// Prints `failures = N` and `unknown_outputs = N`.
`timescale 1ns / 1ps

module cal_sar_tb;
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] cmp;
    logic [4:0] t_s, t_a, t_b, t_w;
    logic       cal, done;
    logic       tf = 1'b0;

    cal_sar dut (.CLK(clk), .EN(en), .CMP(cmp), .TF(tf), .T_S(t_s), .T_A(t_a), .T_B(t_b),
                 .T_W(t_w), .CAL(cal), .DONE(done));

    real clk_high_ns = 500.0;  // CLK's high time in its 1000 ns period
    always begin               // 1 MHz, first rising edge at 500 ns
        #(1000.0 - clk_high_ns) clk = 1'b1;
        #(clk_high_ns) clk = 1'b0;
    end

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

    // ---- ramp model ----
    real speed = 1.0;        // untrimmed timer speed factor: crossing time x speed
    localparam real RESET_NS = 5.0;   // the ramp's reset pulse after the rising edge
    localparam real READ_NS = 999.5;  // a crossing later than this after the rising edge
                                      // is not read at the next one (setup)

    // crossing time after the rising edge that starts the ramp
    function automatic real cross_ns(input real spd, input logic [4:0] code);
        return RESET_NS + spd * 995.0 * (40.0 + $itor(code)) / 52.0;
    endfunction

    function automatic logic [4:0] expected_w(input real spd);
        logic [4:0] best = 5'd0;
        for (int c = 0; c < 32; c++)
            if (cross_ns(spd, c[4:0]) < READ_NS) best = c[4:0];
        return best;
    endfunction

    always @(posedge clk) begin : ramp
        real tc;
        #1;                                     // the code set at this edge
        if (cal === 1'b1) begin
            tc = cross_ns(speed, t_w);
            if (garble) tf <= #99 1'b1;         // restarting: a false reading
            else if (tc < READ_NS) tf <= #(tc - 1.0) 1'b1;
        end
    end
    always @(posedge clk) tf <= #2 1'b0;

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
                           $isunknown(t_w) || $isunknown(cal) || $isunknown(done))) begin
            unknowns++;
            $display("unknown output at %0t: T_S=%b T_A=%b T_B=%b T_W=%b CAL=%b DONE=%b",
                     $time, t_s, t_a, t_b, t_w, cal, done);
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
        if (t_w !== expected_w(speed))
            fail($sformatf("%s: T_W %0d, expected %0d (speed %f)", name, t_w, expected_w(speed), speed));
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
            speed = 0.6 + $itor($urandom(seed) % 8501) / 10000.0;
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

        // CLK high for 30 % and for 70 % of its period: the same codes.
        for (int d = 0; d < 2; d++) begin
            clk_high_ns = d == 0 ? 300.0 : 700.0;
            for (int k = 0; k < 10; k++) begin
                for (int j = 0; j < 3; j++) vos[j] = ($itor($urandom(seed) % 3601) - 1800.0) / 100.0;
                speed = 0.6 + $itor($urandom(seed) % 8501) / 10000.0;
                seed = seed + 7;
                en = 1'b0;
                #(1300 + (k % 7) * 130);
                en = 1'b1;
                t_en = $time;
                check_search($sformatf("CLK high %0.0f ns, case %0d", clk_high_ns, k), t_en);
            end
        end
        clk_high_ns = 500.0;

        // The two ends of the trim range: a ramp too fast at every code ends on 31, one too
        // slow at every code on 0.
        begin
            real ends [2];
            logic [4:0] want [2];
            ends[0] = 0.5; want[0] = 5'd31;
            ends[1] = 1.6; want[1] = 5'd0;
            for (int e = 0; e < 2; e++) begin
                speed = ends[e];
                if (expected_w(speed) !== want[e]) fail("ramp model: ends of the range wrong");
                en = 1'b0;
                #1500;
                en = 1'b1;
                t_en = $time;
                check_search($sformatf("trim range end, speed %f", speed), t_en);
            end
        end

        // EN low for 0.9 us during the search, between two clock edges; the comparators
        // restart and give false readings for 1.2 us. The search must start again.
        vos[0] = 3.3; vos[1] = -7.6; vos[2] = 11.2;
        speed = 0.93;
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

        // Held code: while DONE is high the ramp is idle and T_W stays, whatever the ramp's
        // speed does (TF forced high and low for 2000 clocks each).
        // Recalibration in service: 8192 clocks after DONE the search runs again (DONE falls,
        // CAL rises) and finds the codes of the offsets and of the ramp as they have drifted.
        begin
            time t_done_rose, t_recal;
            logic [4:0] held_w;
            t_done_rose = $time;
            held_w = t_w;
            force tf = 1'b1;
            repeat (2000) @(posedge clk) if (t_w !== held_w || done !== 1'b1) begin
                fail($sformatf("held code: T_W %0d moved from %0d with TF high", t_w, held_w));
                break;
            end
            force tf = 1'b0;
            repeat (2000) @(posedge clk) if (t_w !== held_w || done !== 1'b1) begin
                fail($sformatf("held code: T_W %0d moved from %0d with TF low", t_w, held_w));
                break;
            end
            release tf;
            vos[0] = -4.2; vos[1] = 9.7; vos[2] = 0.6;
            speed = 1.21;
            if (expected_w(speed) === held_w) fail("recalibration case: same code as before");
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
        if (t_s !== 5'b10000 || t_w !== 5'b10000) fail("EN low after DONE: codes not reset to the middle");

        #3000;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end
endmodule
