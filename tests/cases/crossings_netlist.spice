* Made-up netlist for tests/crossings.test: res_xhigh_po through two wrappers and bare, and one res_high_po
.subckt crossings_cell A B VSS
XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
XR2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_2p85
XR3 N2 N3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=5
XH1 N3 B VSS sky130_fd_pr__res_high_po_0p35 L=28.5
.ends crossings_cell
