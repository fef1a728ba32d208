// broadcoil_logic: every piece of Broadcoil's logic that acts during a run, under one top, so
// that the receiver runs it in ngspice through a single d_cosim instance (two Icarus instances
// in one run crash ngspice).
//
// - cal_sar: the start-up search of the three comparators' trim codes and of the window's
//   timer-current trim, clocked by CLK;
// - window_ctl: the window block's state logic (hold-off, divide by N, side select, period
//   check), clocked by the edge pulse EPG of zcd_s; RUN is cal_sar's DONE.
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
    cal_sar u_cal (.CLK(CLK), .EN(EN), .CMP(CMP), .TF(TF), .T_S(T_S), .T_A(T_A), .T_B(T_B),
                   .T_W(T_W), .CAL(CAL), .DONE(DONE));

    window_ctl u_win (.EPG(EPG), .ZS0(ZS0), .P8B(P8B), .TMO(TMO), .TEND(TEND), .RUN(DONE),
                      .N1(N1), .ARM_A(ARM_A), .ARM_B(ARM_B), .HD(HD));
endmodule
