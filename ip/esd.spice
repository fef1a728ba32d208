* esd: pad protection of a coil pin (LA or LB): a diode from the pin to VSS (n+ in pwell,
* conducts when the pin goes below VSS) and one from the pin to VBAT (p+ in nwell, conducts
* when the pin goes above VBAT), both of the kit's 5.5 V junction diodes in their ESD form
* (the kit's _esd models: the junction with its 1.1 ohm series resistance; the plain models
* have almost none, and their stiff forward edge stopped the bridge bench at a window start,
* time step too small, at ss_hot). A rail clamp from
* VBAT to VSS, outside this block, takes the current that the VBAT diode passes.
*
* Size: a 2 kV HBM strike is 2 kV / 1.5 kohm = 1.33 A peak (about 150 ns). Four stripes of
* 25 um x 2 um a diode (200 um2, 216 um of junction edge) carry it at about 6 mA per um of
* edge, within the 10 to 20 mA/um that a forward junction stripe takes for about 100 ns (a
* rule of thumb, not a figure of the kit). Cost in operation: the two junctions add about
* 0.5 pF to a pin of about 6 pF (the kit's ESD model takes 1.54 times the drawn area); reverse
* leakage at 1.98 V and 85 C (about 0.2 nA a pin, DC), and
* forward conduction of the VBAT diode while a pin is above VBAT, are printed by the bridge
* bench.
* Ports: PIN pad; VBAT storage rail (the p+/nwell diode's well); VSS.

.subckt esd PIN VBAT VSS
* pin to VSS: anode pwell (VSS), cathode n+ (PIN). Layout: the n+ goes below VSS whenever the
* pin does (each window start): p+ guard ring to VSS and n-well collector ring around it.
XDN VSS PIN sky130_fd_pr__diode_pw2nd_05v5_esd area=200 perim=216
* pin to VBAT: anode p+ (PIN), cathode nwell (VBAT). Forward at each window start (pin up to
* VBAT + 1 V): 5.3 pC a window at tt in the bridge bench (0.8 % of the window's charge), 14 pC
* in the system bench; the vertical p+/nwell/substrate pnp sends a share of it into the
* substrate. Layout: an n+ tap ring to VBAT between the p+ stripes and around them (low well
* resistance), a p+ ring to VSS around the well that collects the pnp's substrate current at
* the pad, and the comparators beyond the ground pair's rings.
XDP PIN VBAT sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=216
.ends esd
