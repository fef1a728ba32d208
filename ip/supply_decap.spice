* supply_decap: on-chip decoupling of VBAT and VCTL against VSS, damped against the package
* (about 2 nH and 0.2 ohm in each supply's loop through VSS).
* Each window steps the current into VBAT by 24 mA, and each S_R closing draws about 30 pC
* from VCTL: an undamped MIM bank on either rail rings with the package (Q near 2 at about
* 340 MHz with 108 pF) and drives the battery current below zero after the window.
* MIM units: 30 um x 30 um of m3 (cap_mim_m3_1, about 1.8 pF) under the same of m4
* (cap_mim_m3_2), stacked on one footprint. Resistors: n+ poly (res_generic_po, 48 ohm/sq).

.subckt supply_decap VBAT VCTL VSS
* VBAT: 1.0 nF through 2 ohm, zeta about 1.1 with the package: the battery current settles
* after a window without going below zero (bridge bench); vBAT at the chip within about 0.1 V.
* 280 stacked units, 0.25 mm2.
XRB VBAT vbm sky130_fd_pr__res_generic_po W=5 L=4.1 m=20
XCB1 vbm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=280
XCB2 vbm VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=280
* VCTL: 108 pF direct, for the S_R gate's 30 pC within a nanosecond (>= 100 pF).
XCC VCTL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=60
* VCTL damping: 432 pF through 3 ohm, near sqrt(2 nH / 108 pF) = 4.3 ohm and four times the
* direct bank: undamped, the VCTL loop rang through the shared VSS inductance into the battery's
* current (bridge bench at ff_hot: 0.81 % worst window with 216 pF here, 0.47 % with 432 pF).
* 120 stacked units, 0.11 mm2.
XRC VCTL vcm sky130_fd_pr__res_generic_po W=5 L=3.1 m=10
XCC1 vcm VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=120
XCC2 vcm VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=120
.ends supply_decap
