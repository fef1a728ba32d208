* cm_clamp: holds the pins' common mode at VSS while S_R is closed.
* One nfet from each pin to VSS, gate on ON (S_R's gate G): on while S_R is closed, off as
* soon as G falls, so the rising pin of a window is not loaded.
*
* Size: nfet_01v8, W = 4 um, L = 0.15: about 190 ohm each at Vgs = 1.8 V. The loop current's
* share through the two clamps is 0.21 / (0.21 + 2 x 190) = 0.06 % (< 1 %); three comparators
* at 0.5 uA each move the common mode by about 0.15 mV (< 3 mV); the common mode left at
* VBAT x C_pin/(2 C_pin) when S_R closes decays with about 95 ohm x 15 pF = 1.4 ns (the ground
* pair helps while the pins are high). Gate load on G: about 10 fF, nothing against S_R.

.subckt cm_clamp LA LB ON VSS
* 4 um: 190 ohm, 0.06 % of the loop current, 0.15 mV of common mode from the comparators.
* Layout: drains n+ on the pins, which go below VSS at a window start: inside the same guard
* rings as the ground pair.
XMCA LA ON VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror on LB.
XMCB LB ON VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cm_clamp
