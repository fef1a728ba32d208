// cal_sar: start-up calibration of Broadcoil's three zero-current comparators and of the
// window block's timer current.
//
// Four 5-bit successive-approximation searches run at once, MSB first, one bit a clock.
// During the search CAL is high: each comparator's inputs are tied to VSS behind its own
// switches, so its output is the sign of its trimmed offset. A comparator's trip point rises
// with its code, so a trial bit is kept while the output still reads 1 (trip point still below
// zero) and cleared when it reads 0. The codes are then held and DONE rises.
//
// The fourth search trims the one mirror that sets every timer current of the window block
// (T_W: units switched into the diode that takes IB, so a higher code gives less current and
// longer times). While CAL is high the window block charges a calibration ramp, built like its
// timers, over each whole CLK period, from a short reset after one rising edge to the next;
// TF high at a rising edge of CLK means the ramp passed its threshold within the period
// (timers too fast). A trial bit is kept while TF reads 1, so the search ends on the largest
// code whose ramp is still fast, within one code step (about 2 %) of the period.
//
// EN low clears everything at once (DONE, CAL, codes, search state), asynchronously; only the
// release is synchronised to CLK, by two flip-flops. A low pulse on EN of any length that the
// analog side obeys therefore restarts the search from its first bit.
//
// Timing from EN rising: 2 clocks of synchroniser, 1 clock to raise CAL and set the first trial
// bit, SETTLE clocks for the comparators (enabled with EN) to settle with their inputs tied to
// VSS, 5 decisions: DONE on the 12th rising edge of CLK after EN (12 us at 1 MHz). The
// comparators' trim DAC takes about 5 us from EN to settle within 1 %; the first decision
// comes 7 us after EN.
//
// Recalibration in service: RECAL clocks after DONE the search runs again (DONE falls, which
// stops the windows and closes S_R; CAL rises), so that the codes follow the offsets' drift
// with temperature. A search kept from -20 C left one mismatch sample in 20 with 2.03 mV at
// 85 C (offset range runs); every 8.192 ms at 1 MHz the receiver gives up about 16 us of power
// (the search and the window's hold-off), 0.2 %.
`timescale 1ns / 1ps

module cal_sar #(
    parameter int RECAL = 8192              // clocks from DONE to the next search
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic [2:0] CMP,   // comparator outputs: [0] zcd_s, [1] zcd_a, [2] zcd_b
    input  logic       TF,    // window's calibration ramp passed within the period: timers fast
    output logic [4:0] T_S,   // trim code of zcd_s
    output logic [4:0] T_A,   // trim code of zcd_a
    output logic [4:0] T_B,   // trim code of zcd_b
    output logic [4:0] T_W,   // trim code of the window's timer current
    output logic       CAL,   // search in progress: comparator inputs tied to VSS
    output logic       DONE   // codes final and held
);
    localparam logic [4:0] MID = 5'b10000;  // first trial: the MSB
    localparam int SETTLE = 4;              // clocks with CAL high before the first decision

    // Reset synchroniser: asserts with EN low at once, releases two clock edges after EN rises.
    logic [1:0] sync;
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end
    wire rst_n = sync[1];

    // One-hot pointer to the bit under trial; settle counts the clocks before the first decision;
    // held counts the clocks since DONE.
    logic [4:0] bit_ptr;
    logic [2:0] settle;
    logic [$clog2(RECAL)-1:0] held;
    wire recal = DONE && (held == RECAL - 1);

    // One decision of one search: keep the trial bit if the comparator still reads 1, then set
    // the next bit as the new trial.
    function automatic logic [4:0] step(input logic [4:0] code, input logic [4:0] ptr,
                                        input logic cmp);
        logic [4:0] kept;
        kept = cmp ? code : (code & ~ptr);
        return kept | (ptr >> 1);
    endfunction

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            T_S     <= MID;
            T_A     <= MID;
            T_B     <= MID;
            T_W     <= MID;
            bit_ptr <= MID;
            settle  <= 3'd0;
            held    <= '0;
            CAL     <= 1'b0;
            DONE    <= 1'b0;
        end else if ((!CAL && !DONE) || recal) begin
            CAL     <= 1'b1;          // start: inputs to VSS, MSB on trial
            DONE    <= 1'b0;
            held    <= '0;
            T_S     <= MID;
            T_A     <= MID;
            T_B     <= MID;
            T_W     <= MID;
            bit_ptr <= MID;
            settle  <= 3'd0;
        end else if (DONE) begin
            held    <= held + 1'b1;   // codes held; count towards the next search
        end else if (CAL && settle != SETTLE[2:0]) begin
            settle  <= settle + 3'd1; // comparators settle on the first trial code
        end else if (CAL) begin
            T_S     <= step(T_S, bit_ptr, CMP[0]);
            T_A     <= step(T_A, bit_ptr, CMP[1]);
            T_B     <= step(T_B, bit_ptr, CMP[2]);
            T_W     <= step(T_W, bit_ptr, TF);
            bit_ptr <= bit_ptr >> 1;
            if (bit_ptr == 5'b00001) begin
                CAL  <= 1'b0;         // last bit decided
                DONE <= 1'b1;
            end
        end
    end
endmodule
