* made-up fixed-width wrappers
.subckt sky130_fd_pr__res_xhigh_po_1p00 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.00 mult=mult
.ends sky130_fd_pr__res_xhigh_po_1p00

.subckt sky130_fd_pr__res_xhigh_po_4p00 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=4.00 mult=mult
.ends sky130_fd_pr__res_xhigh_po_4p00
