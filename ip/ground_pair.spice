* ground_pair: cross-coupled nfets that return the loop current from VSS into the low pin
* while S_R is open. MGA (D=LA, G=LB) conducts when LB is high; MGB (D=LB, G=LA) when LA is
* high. With both pins near VSS (S_R closed) both are off.

.subckt ground_pair LA LB VSS
* nfet_01v8 (the specification's device), L = 0.15: 1.2 mm gives R_on 0.91 ohm at ss_hot
* (1.62 V, 85 C), 0.64 at tt (ground_pair bench; 1.08 mm gave 1.01 ohm); off-leakage 6 nA at
* ff_hot with 1.98 V across. Gate about 1.7 pF, on the other pin. 120 units of two 5 um fingers.
* Layout: both drains are n+ on a coil pin, which goes below VSS at each window start: p+ guard
* ring to VSS around each device, and an n-well ring around that before any other circuit.
XMGA LA LB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=120 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror of MGA
XMGB LB LA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=120 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ground_pair
