* Made-up res_xhigh_po for tests/restc.test, with other coefficients than the kit's
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
rbody r0 r1 resbody r = {rbody*
+ (1+0.01*abs(v(r0,r1)))}
.model resbody r tc1 = {-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
