* cgm_bias: constant-gm bias cell and mid-rail reference (hand-written)
.subckt cgm_bias VDD VSS EN NBIAS PBIAS VMID

* beta multiplier
XM3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4
XM4 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4
XM1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
XM2 PBIAS NBIAS NR NR sky130_fd_pr__nfet_01v8 L=1 W=320 nf=64
XRB1 NR RBM VSS sky130_fd_pr__res_xhigh_po_2p85 L=6.3
XRB2 RBM VSS VSS sky130_fd_pr__res_xhigh_po_2p85 L=6.3

* enable
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMPD PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMND NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1

* start-up
XMS1 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42
XMS2 SU NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
XMS3 PBIAS SU VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XMS4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5

* mid-rail replica
XMR VMID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4
XRR1 VMID RR1 VSS sky130_fd_pr__res_xhigh_po_2p85 L=6.3
XRR2 RR1 RR2 VSS sky130_fd_pr__res_xhigh_po_2p85 L=6.3
XRR3 RR2 RR3 VSS sky130_fd_pr__res_xhigh_po_2p85 L=6.3
XRR4 RR3 VP VSS sky130_fd_pr__res_xhigh_po_2p85 L=6.3
XMRD VP VP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
XMVD VMID ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends cgm_bias
