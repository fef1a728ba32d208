* ground_pair: cross-coupled nfets that return the loop current from VSS into the low pin
* while S_R is open. MGA (D=LA, G=LB) conducts when LB is high; MGB (D=LB, G=LA) when LA is
* high. With both pins near VSS (S_R closed) both are off.
*
* Size: nfet_01v8 at L = 0.15 gives 767 ohm um at Vgs = 1.8 V (tt) and 1078 ohm um at 1.62 V
* (ss, 85 C). 1 mm gives 0.77 ohm at tt and 1.08 ohm at ss_hot, against R_on <= 1 ohm;
* the loss is 24 mA peak through it for 31 ns of each 1.5 us, about 1 % of P_O'.
* Its gate (about 1.5 pF) hangs on the other pin and is charged by the coil current.
* Units of two 5 um fingers sharing one drain strip.

.subckt ground_pair LA LB VSS
* 100 units x 10 um = 1 mm: R_on <= 1 ohm at Vgs = vBAT (tt).
XMGA LA LB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Mirror of MGA.
XMGB LB LA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ground_pair
