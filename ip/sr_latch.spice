* Broadcoil sr_latch: state of S_R (Q=1: S_R closed).
*
* SET RST EN inputs (0/VCTL); Q output (0/VCTL), drives the S_R driver's input.
* RST=1: Q=0 (open). SET=1: Q=1 (close). SET=RST=1: Q=1 (closed wins).
* EN=0: Q=1 and held there, also at power-up. VCTL supply, VSS ground.
*
*   s  = SET or not EN            (sb = NOR(SET, ENB))
*   r  = RST and not s            (rb = NAND(RST, sb)), so the latch never sees both
*   Q  = NAND(sb, qi_b), qi_b = NAND(rb, Q)
.subckt sr_latch SET RST EN Q VCTL VSS
XIEN EN enb VCTL VSS bc_inv
XS SET enb sb VCTL VSS bc_nor2
XR RST sb rb VCTL VSS bc_nand2
* cross-coupled NAND pair, minimum size: it only drives the output buffer
XL1 sb qib qi VCTL VSS bc_nand2
XL2 rb qi qib VCTL VSS bc_nand2
* output buffer: two stages, the second at 2x for the driver's input (about 5 fF)
XB1 qi qo VCTL VSS bc_inv
XB2 qo Q VCTL VSS bc_inv wn=0.84 wp=1.68
.ends sr_latch
