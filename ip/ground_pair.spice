* ground_pair: cross-coupled nfets that return the loop current from VSS into the low pin
* while S_R is open. MGA (D=LA, G=LB) conducts when LB is high; MGB (D=LB, G=LA) when LA is
* high. With both pins near VSS (S_R closed) both are off.
*
* Device: nfet_01v8_lvt at L = 0.15. At Vgs = 1.62 V (ss, 85 C) 1 mm gives 1.06 ohm (the
* regular nfet_01v8: 1.09 ohm); 1.08 mm gives 0.98 ohm, against R_on <= 1 ohm. The lower
* threshold also lets MGB take the loop current at a smaller pin swing when S_R opens: for
* 24 mA with the pins at +x and -x, x = 0.33 to 0.37 V against 0.36 to 0.40 V for the regular
* device (ff_hot to ss_cold, DC). Its off-leakage, 4.3 uA a mm at ff_hot with 1.98 V across,
* flows only while its drain pin is high (inside a window). The loss is 24 mA peak through
* it for 31 ns of each 1.5 us, about 1 % of P_O'. Its gate (about 1.5 pF) hangs on the other
* pin and is charged by the coil current. Units of two 5 um fingers sharing one drain strip.

.subckt ground_pair LA LB VSS
* 108 units x 10 um = 1.08 mm: R_on <= 1 ohm at Vgs = vBAT at every corner.
* Layout: both drains are n+ on a coil pin, and each pin goes below VSS at a window start
* (-0.30 to -0.37 V for about 0.15 ns in the bridge bench), forward-biasing these drains to
* the substrate: a p+ guard ring tied to VSS around each device, and an n-well ring around that
* (collecting the injected electrons) before any other circuit.
XMGA LA LB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 m=108 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Mirror of MGA.
XMGB LB LA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 m=108 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ground_pair
