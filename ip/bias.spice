* Broadcoil bias: four 1 uA sinks mirrored from the 1 uA reference current.
*
* IBIAS: the reference current flows in (about 1 uA); it sits on a diode-connected nfet.
* EN: 1 = outputs on; 0 = the mirror gate line (IBIAS) is pulled to VSS, all outputs off.
* IB_S IB_A IB_B IB_W: each SINKS about 1 uA from the block it feeds (that block's
* diode-connected pfet to VCTL, so each output sits one pfet source-gate voltage below VCTL).
* VCTL: supply of the enable inverter only (no static current). VSS: ground.
* Each mirror device is its own instance so that each takes its own mismatch draw.
.subckt bias IBIAS EN IB_S IB_A IB_B IB_W VCTL VSS
XIEN EN enb VCTL VSS bc_inv
* EN=0: clamps the gate line; the reference current then flows into this switch
XMOFF IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* diode: W=4 L=8, long L for output resistance and low threshold mismatch between copies
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* outputs 1:1, same size as the diode; the outputs sit about 0.3 V higher in Vds than the
* diode, which L=8 makes a small error
XMS IB_S IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA IB_A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB IB_B IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW IB_W IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
