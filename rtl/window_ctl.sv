// window_ctl: the state logic of Broadcoil's window block.
//
// The analog part of the window block (ip/window.spice) turns each edge of zcd_s (a vC peak,
// both polarities) into a short pulse EPG, masked for 50 ns after each window (blanking); it
// times each period with two ramps reset at every rising edge (P8B: the 800 ns ramp has not
// passed yet; TMO: the 1200 ns ramp has passed, no rising edge for 1200 ns), and once a side is
// armed it times T_q and tau with its own timers (TEND: tau and the 50 ns blanking after it
// have run out). This module holds what those pulses drive, clocked by EPG:
//
// - hold-off: after RUN rises the first 8 edges are ignored (the tank is then above 20 mA);
// - divide by N: from the 9th edge on, every third edge (N1 = 0) or every edge (N1 = 1)
//   arms the side that the edge starts: ARM_A on a rising edge of zcd_s (ZS0 = 1), ARM_B on a
//   falling one. An armed side is cleared at once when the window and its blanking are over
//   (TEND), which resets the timers, or when the hold-off is cleared;
// - whole-period check, rising edge to rising edge, where a comparator offset cancels: the
//   first rising edge after RUN only starts the ramps; from the next one on a period shorter
//   than 800 ns (P8B still high at the edge) is short. A short period opens no window and puts
//   the divider back, so that the next window comes three edges later; two short periods in a
//   row start the hold-off again. One bad period therefore costs one window, not 8 edges. TMO
//   (no rising edge for 1200 ns: the carrier is lost or an edge was missed) clears the
//   hold-off at once, as RUN low does. Every restart of the hold-off goes through a two-edge
//   reset synchroniser, so the hold-off is 8 edges long in every case.
//
// HD (hold-off done) is brought out for the benches, which count its falls after the first
// window (hold-off restarts).
`timescale 1ns / 1ps

module window_ctl (
    input  logic EPG,    // edge pulse of zcd_s outside the blanking: the clock
    input  logic ZS0,    // zcd_s level at the edge: 1 after a rising edge
    input  logic P8B,    // 800 ns ramp not passed yet (sampled at a rising edge: period short)
    input  logic TMO,    // 1200 ns ramp passed: no rising edge for 1200 ns
    input  logic TEND,   // the window and the 50 ns blanking after it are over
    input  logic RUN,    // calibration done
    input  logic N1,     // strap: 1 = a window on every edge
    output logic ARM_A,  // window on side A (pfet on LA) armed
    output logic ARM_B,  // window on side B (pfet on LB) armed
    output logic HD      // hold-off done
);
    // Reset synchroniser in the EPG domain. RUN (from cal_sar, clocked by CLK) low, or a lost
    // carrier (TMO), clears it at once; two short periods in a row clear it at the edge. The
    // state below is released two edges later, so its reset always ends just after an EPG
    // edge. Those two edges are the first two of the hold-off's 8.
    logic [1:0] sync;
    logic       restart;
    wire        sync_clr_n = RUN & ~TMO;

    always_ff @(posedge EPG or negedge sync_clr_n) begin
        if (!sync_clr_n)  sync <= 2'b00;
        else if (restart) sync <= 2'b00;
        else              sync <= {sync[0], 1'b1};
    end
    wire rst_n = sync[1];

    logic [2:0] holdoff;   // edges counted since the reset ended, up to 5
    logic [1:0] div;       // divide by 3: 0 is the edge that gets a window
    logic       pv;        // a rising edge has started the ramps: periods are judged
    logic       short1;    // the last judged period was short

    wire rising = ZS0;
    wire short  = rising & pv & P8B;
    wire sel    = (div == 2'd0) | N1;
    wire win    = HD & sel & ~short;
    assign restart = short & short1;

    always_ff @(posedge EPG or negedge rst_n) begin
        if (!rst_n) begin
            holdoff <= 3'd0;
            HD      <= 1'b0;
            div     <= 2'd0;
            pv      <= 1'b0;
            short1  <= 1'b0;
        end else begin
            if (rising) pv <= 1'b1;
            if (rising) short1 <= short;
            if (!HD) begin
                holdoff <= holdoff + 3'd1;
                if (holdoff == 3'd5) HD <= 1'b1;   // 2 synchroniser edges and 6 counted
            end else if (short) begin
                div <= 2'd1;      // as if this edge had had its window: the next in 3 edges
            end else begin
                div <= (div == 2'd2) ? 2'd0 : div + 2'd1;
            end
        end
    end

    // The armed side: set at the edge that gets a window, cleared when the window is over.
    wire arm_rst_n = HD & ~TEND;

    always_ff @(posedge EPG or negedge arm_rst_n) begin
        if (!arm_rst_n) begin
            ARM_A <= 1'b0;
            ARM_B <= 1'b0;
        end else begin
            ARM_A <= win & ZS0;
            ARM_B <= win & ~ZS0;
        end
    end
endmodule
