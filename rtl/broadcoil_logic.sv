// broadcoil_logic: every piece of Broadcoil's logic that acts during a run, under one top, so
// that the receiver runs it in ngspice through a single d_cosim instance (two Icarus instances
// in one run crash ngspice).
//
// - cal_sar: the start-up search of the three comparators' trim codes and of the window's
//   timer-current trim, clocked by CLK;
// - window_ctl: the window block's state logic (hold-off, divide by N, side select, period
//   check), clocked by the edge pulse EPG of zcd_s; RUN is cal_sar's DONE;
// - the window's current floor: zcd_a's and zcd_b's codes raised in service.
//
// Ports are listed in the order the d_cosim instance's vectors follow (MSB first).
`timescale 1ns / 1ps

module broadcoil_logic (
    input  logic       CLK,
    input  logic       EN,
    input  logic [2:0] CMP,    // comparator outputs: [0] zcd_s, [1] zcd_a, [2] zcd_b
    input  logic       TF,     // window: calibration ramp passed within the CLK period (timers fast)
    input  logic       EPG,    // window: edge pulse of zcd_s outside the blanking
    input  logic       ZS0,    // window: zcd_s level
    input  logic       P8B,    // window: 800 ns ramp not passed yet
    input  logic       TMO,    // window: 1200 ns ramp passed
    input  logic       TEND,   // window: the window and its blanking are over
    input  logic       N1,     // strap: a window on every edge
    output logic [4:0] T_S,
    output logic [4:0] T_A,
    output logic [4:0] T_B,
    output logic [4:0] T_W,    // window: timer-current trim code
    output logic       CAL,
    output logic       DONE,
    output logic       ARM_A,
    output logic       ARM_B,
    output logic       HD
);
    logic [4:0] t_a_cal, t_b_cal;

    cal_sar u_cal (.CLK(CLK), .EN(EN), .CMP(CMP), .TF(TF), .T_S(T_S), .T_A(t_a_cal),
                   .T_B(t_b_cal), .T_W(T_W), .CAL(CAL), .DONE(DONE));

    // Current floor of the window: in service zcd_a and zcd_b (across S_R) trip FLOOR codes
    // above their calibrated point, 2.6 mV at tt, so that the armed side's comparator reads
    // the current's direction at the end of T_q only above about 12 mA (9 to 16 mA over a
    // residual offset of +-0.7 mV; a window takes 5.7 mA); the window block refuses the window
    // otherwise. A code of 31 stays at 31.
    localparam logic [4:0] FLOOR = 5'd2;

    function automatic logic [4:0] raise(input logic [4:0] code);
        logic [5:0] sum;
        sum = {1'b0, code} + {1'b0, FLOOR};
        return sum[5] ? 5'd31 : sum[4:0];
    endfunction

    assign T_A = DONE ? raise(t_a_cal) : t_a_cal;
    assign T_B = DONE ? raise(t_b_cal) : t_b_cal;

    window_ctl u_win (.EPG(EPG), .ZS0(ZS0), .P8B(P8B), .TMO(TMO), .TEND(TEND), .RUN(DONE),
                      .N1(N1), .ARM_A(ARM_A), .ARM_B(ARM_B), .HD(HD));
endmodule
