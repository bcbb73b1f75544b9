* cgm_bias: constant-gm bias cell and mid-rail reference (hand-written)
.subckt cgm_bias VDD VSS EN NBIAS PBIAS VMID

* beta multiplier
XM3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4
XM4 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4
XM1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
XM2 PBIAS NBIAS NR NR sky130_fd_pr__nfet_01v8 L=1 W=320 nf=64
* Rb: three wide composite units of the sizing file's composite section
XRB1_x NR XRB1_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRB1_h XRB1_M RB1 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRB2_x RB1 XRB2_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRB2_h XRB2_M RB2 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRB3_x RB2 XRB3_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRB3_h XRB3_M VSS VSS sky130_fd_pr__res_high_po_1p41 L=9.7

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
XRR1_x VMID XRR1_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRR1_h XRR1_M RR1 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRR2_x RR1 XRR2_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRR2_h XRR2_M RR2 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRR3_x RR2 XRR3_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRR3_h XRR3_M RR3 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRR4_x RR3 XRR4_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRR4_h XRR4_M RR4 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRR5_x RR4 XRR5_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRR5_h XRR5_M RR5 VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XRR6_x RR5 XRR6_M VSS sky130_fd_pr__res_xhigh_po_5p73 L=1.5
XRR6_h XRR6_M VP VSS sky130_fd_pr__res_high_po_1p41 L=9.7
XMRD VP VP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
XMVD VMID ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends cgm_bias
