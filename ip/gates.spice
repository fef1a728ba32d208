* Broadcoil shared logic gates: static CMOS on sky130 1.8 V devices.
* Every gate takes its widths as parameters (um); L = 0.15 um (minimum, for speed).
* Junction areas: ad/as = W x 0.29 um (one contacted diffusion strip), pd/ps = 2 (W + 0.29) um.
* Ports: inputs, output, VDD, VSS. pfet bodies on VDD, nfet bodies on VSS.

* Inverter. Defaults: minimum nfet, pfet 2x for roughly equal edges.
.subckt bc_inv A Y VDD VSS wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bc_inv

* Two-input NAND. Series nfets at 2x the inverter width keep the pull-down equal.
.subckt bc_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bc_nand2

* Three-input NAND. Series nfets at 3x the inverter width.
.subckt bc_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bc_nand3

* Two-input NOR. Series pfets at 2x the inverter's pfet.
.subckt bc_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B n1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bc_nor2

* Three-input NOR. Series pfets at 3x the inverter's pfet.
.subckt bc_nor3 A B C Y VDD VSS wn=0.42 wp=2.52
XMPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB n2 B n1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC Y C n2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bc_nor3
