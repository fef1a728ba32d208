// Self-checking bench of window_ctl (the window's state logic) around a model of its analog
// side, and a reset test of the whole logic top.
//
// Model of the analog side (ip/window.spice), in ns:
// - zcd_s toggles at each vC peak; every edge gives a 3 ns pulse EPG 3 ns later (the edge
//   pulse), unless it falls in the blanking, from OPEN rising until 50 ns after CUT rises;
//   ZS0 follows zcd_s at once;
// - the period ramps restart 1 ns after each rising-edge pulse and are held while RUN is low:
//   P8B is high until 800 ns after that, TMO high from 1200 ns after it;
// - an armed side starts T_q (200 ns), then OPEN for tau (31 ns); 50 ns after OPEN falls (the
//   blanking) TEND rises, and it stays high until the armed side has fallen (plus 2 ns, the
//   timers' reset).
//
// Cases: from RUN rising, the first 8 edges open no window, then every third edge does, on the
// side that edge starts (rising: A), alternating; one short period (a rising edge 300 ns early)
// costs one window and keeps the hold-off; two short periods in a row restart the hold-off; a
// lost carrier (no edge for 2.5 us) restarts it; N1 = 1 opens a window on every edge; RUN low
// in a window clears the armed side at once. Reset test: no output of window_ctl or of the
// logic top broadcoil_logic is unknown after the first input events at power-up.
// Prints `failures = N` and `unknown_outputs = N`.
`timescale 1ns / 1ps

module window_ctl_tb;
    // RUN and EN start unknown and go low at 1 ns, as a supply ramp would bring them: a level
    // that is low from time 0 on gives the simulator no edge for the asynchronous clears.
    logic epg = 1'b0, zs = 1'b0, p8b = 1'b1, tmo = 1'b0, tend = 1'b0, run, n1 = 1'b0;
    logic arm_a, arm_b, hd;

    window_ctl dut (.EPG(epg), .ZS0(zs), .P8B(p8b), .TMO(tmo), .TEND(tend), .RUN(run),
                    .N1(n1), .ARM_A(arm_a), .ARM_B(arm_b), .HD(hd));

    // The logic top, for its reset test only: EN low at power-up, clock running.
    logic clk = 1'b0, en;
    logic [4:0] t_s, t_a, t_b, t_w;
    logic cal, done, top_arm_a, top_arm_b, top_hd;
    broadcoil_logic top (.CLK(clk), .EN(en), .CMP(3'b000), .TF(1'b0), .EPG(epg), .ZS0(zs),
                         .P8B(p8b), .TMO(tmo), .TEND(tend), .N1(n1), .T_S(t_s), .T_A(t_a),
                         .T_B(t_b), .T_W(t_w), .CAL(cal), .DONE(done), .ARM_A(top_arm_a),
                         .ARM_B(top_arm_b), .HD(top_hd));
    always #500 clk = ~clk;

    integer failures = 0;
    integer unknowns = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    // ---- analog side model ------------------------------------------------------------------
    logic open_w = 1'b0;       // OPEN
    realtime t_cut = -1.0e9;   // last CUT rise
    realtime t_ramp = 0.0;     // last ramp restart

    // period ramps
    always @(posedge epg) if (zs) fork begin #1 t_ramp = $realtime; end join_none
    always #1 begin
        if (!run) begin
            p8b = 1'b1;
            tmo = 1'b0;
            t_ramp = $realtime;
        end else begin
            p8b = ($realtime - t_ramp) < 800.0;
            tmo = ($realtime - t_ramp) > 1200.0;
        end
    end

    // T_q and tau timers, reset while no side is armed
    always @(posedge (arm_a | arm_b)) begin : timers
        fork
            begin
                #200 open_w = 1'b1;
                #31 open_w = 1'b0;
                t_cut = $realtime;
                #50 tend = 1'b1;
            end
            begin
                wait (!(arm_a | arm_b));
            end
        join_any
        disable fork;
        open_w = 1'b0;
        #2 tend = 1'b0;
    end

    // Edge pulse with blanking; records every edge and every window for the checks.
    integer n_edges = 0;               // edges since the case started
    integer edge_win [0:99];           // 0: no window at edge k, 1: side A, 2: side B
    integer edge_rise [0:99];
    task automatic zs_edge(input logic level);
        realtime te;
        zs = level;
        te = $realtime;
        if (n_edges < 100) begin
            edge_rise[n_edges] = level;
            edge_win[n_edges] = 0;
        end
        n_edges++;
        if (!(open_w || (te - t_cut) < 50.0)) begin
            fork
                begin
                    #3 epg = 1'b1;
                    #3 epg = 1'b0;
                end
            join_none
        end
    endtask
    always @(posedge arm_a) if (n_edges > 0 && n_edges <= 100) edge_win[n_edges - 1] = 1;
    always @(posedge arm_b) if (n_edges > 0 && n_edges <= 100) edge_win[n_edges - 1] = 2;

    // k half periods of 500 ns, starting with the edge opposite to the present level
    task automatic halves(input integer k, input realtime half = 500.0);
        for (int i = 0; i < k; i++) begin
            zs_edge(~zs);
            #(half);
        end
    endtask

    task automatic start_case();
        n_edges = 0;
        for (int i = 0; i < 100; i++) begin
            edge_win[i] = 0;
            edge_rise[i] = 0;
        end
    endtask

    // Checks that edges [from, to) had windows exactly where `every` says (from `first` on,
    // every `every`-th edge), each on the side its edge starts.
    task automatic expect_windows(input string name, input integer from, input integer to,
                                  input integer first, input integer every);
        for (int k = from; k < to; k++) begin
            int want;
            want = (k >= first && ((k - first) % every) == 0) ? (edge_rise[k] ? 1 : 2) : 0;
            if (edge_win[k] !== want)
                fail($sformatf("%s: edge %0d (%s) had window %0d, expected %0d", name, k,
                               edge_rise[k] ? "rising" : "falling", edge_win[k], want));
        end
    endtask

    // ---- reset test ---------------------------------------------------------------------------
    logic checking_x = 1'b0;
    always @(posedge clk or posedge epg) begin
        #1;
        if (checking_x && ($isunknown(arm_a) || $isunknown(arm_b) || $isunknown(hd) ||
                           $isunknown(t_s) || $isunknown(t_a) || $isunknown(t_b) ||
                           $isunknown(t_w) ||
                           $isunknown(cal) || $isunknown(done) || $isunknown(top_arm_a) ||
                           $isunknown(top_arm_b) || $isunknown(top_hd))) begin
            unknowns++;
            $display("unknown output at %0t: ARM_A=%b ARM_B=%b HD=%b top: T_S=%b CAL=%b DONE=%b ARM=%b%b HD=%b",
                     $time, arm_a, arm_b, hd, t_s, cal, done, top_arm_a, top_arm_b, top_hd);
        end
    end

    initial begin
        // Power-up: RUN and EN low, zcd_s toggling; every output known from the first edge on.
        #1 run = 1'b0; en = 1'b0;
        #1 checking_x = 1'b1;
        halves(6);
        if (arm_a !== 1'b0 || arm_b !== 1'b0 || hd !== 1'b0) fail("outputs not cleared with RUN low");

        // Case 1: RUN rises between edges; 8 edges of hold-off, then every third edge.
        #100 run = 1'b1;
        #150;
        start_case();
        halves(40);
        if (hd !== 1'b1) fail("case 1: hold-off never done");
        expect_windows("case 1 (normal)", 0, 40, 8, 3);

        // Case 2: one short period. The rising edge at case edge 10 comes 300 ns early, so that
        // period (rising edge to rising edge) lasts 700 ns. That edge gets no window; the hold-off stays; windows go on every third
        // edge from the one after.
        start_case();
        if (zs) halves(1);
        start_case();
        halves(9);                    // edges 0..8, edge 8 rising at 4000
        zs_edge(~zs); #200;           // edge 9 falling at 4500
        zs_edge(~zs); #500;           // edge 10 rising at 4700: period 700 ns, short
        halves(20);                   // edges 11..30
        if (hd !== 1'b1) fail("case 2: one short period restarted the hold-off");
        // Edge 10 has no window and puts the divider back: the next window is at edge 13.
        if (edge_win[10] !== 0) fail("case 2: the short period's edge opened a window");
        expect_windows("case 2 (after one short period)", 11, 31, 13, 3);

        // Case 3: two short periods in a row restart the hold-off: 8 edges without windows.
        start_case();
        if (zs) halves(1);
        start_case();
        halves(3);                    // edges 0..2, edge 2 rising
        zs_edge(~zs); #200;           // 3 falling
        zs_edge(~zs); #300;           // 4 rising: 700 ns, short
        zs_edge(~zs); #200;           // 5 falling
        zs_edge(~zs); #500;           // 6 rising: 700 ns, short again: hold-off restarts
        if (hd !== 1'b0) fail("case 3: two short periods did not restart the hold-off");
        halves(30);                   // edges 7..36
        expect_windows("case 3 (hold-off restarted)", 4, 37, 15, 3);

        // Case 4: the carrier stops for 2.5 us: TMO restarts the hold-off.
        #2500;
        if (hd !== 1'b0) fail("case 4: a lost carrier did not clear the hold-off");
        start_case();
        halves(30);
        // TMO holds the hold-off clear until the first rising edge restarts the ramps; the
        // 8 edges of hold-off count from the edge after it
        expect_windows("case 4 (after a lost carrier)", 0, 30, edge_rise[0] ? 9 : 10, 3);

        // Case 5: N1 = 1, a window on every edge after the hold-off.
        run = 1'b0; #100; n1 = 1'b1; #100; run = 1'b1; #150;
        start_case();
        halves(24);
        expect_windows("case 5 (N1 = 1)", 0, 24, 8, 1);

        // Case 6: RUN low inside a window clears the armed side at once.
        fork
            halves(6);
            begin
                wait (arm_a | arm_b);
                #100 run = 1'b0;
                #1;
                if (arm_a !== 1'b0 || arm_b !== 1'b0 || hd !== 1'b0)
                    fail("case 6: RUN low left a side armed");
            end
        join
        n1 = 1'b0;

        #1000;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end
endmodule
