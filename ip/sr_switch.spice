* sr_switch: the resonant switch S_R between the coil pins.
* Two nfet_01v8_lvt back to back, drains on LA and LB, common source M, common gate G,
* bodies on VSS. Closed (G = VCTL) the tank resonates through it; open (G = M) it blocks
* both polarities, since each device's body diode faces the other.
*
* Size: a device of width W (um) gives R_on = 723/W ohm and 2.3 fC/um of gate charge at tt.
* Loss against P_O' = 896 uW with 24 mA peak in the loop: conduction (24 mA)^2/2 x 2 x 723/W,
* drive 1.5 x 2 x 2.3 fC/um x W x 1.8 V per 1.5 us window period. The sum is least at
* W = 6.9 mm; 7 mm a device gives R_on = 0.21 ohm LA-LB and about 32 pC of gate charge.
* Layout: units of two 5 um fingers sharing one drain strip (and sources shared with the
* neighbours), so each unit has one drain strip and one source strip of 5 x 0.29 um.
* Ports: LA, LB coil pins; G gate (0 .. VCTL); M common source (the driver's off level); VSS.

.subckt sr_switch LA LB G M VSS
* 700 units x 10 um = 7 mm: the conduction-plus-drive optimum above.
* Layout: the drains are n+ on the coil pins, which go below VSS at a window start (-0.30 to
* -0.37 V for about 0.15 ns, bridge bench): p+ guard ring to VSS and n-well collector ring
* around the pair, as for the ground pair.
XMA LA G M VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 m=700 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The mirror device, same size: R_on of the pair is twice that of one device.
XMB LB G M VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 m=700 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends sr_switch
