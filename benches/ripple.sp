* ripple bench: vdiba_osc with 100 mV peak-to-peak of 1 MHz supply ripple, 0.5 ns steps to 11 us
* EN follows VDD once high, as a driver on the same supply would.

XDUT VDD VSS EN OUT vdiba_osc
CL OUT VSS 0.2p
VDD VDD 0 SIN({vdd} 0.05 1meg)
VSS VSS 0 0
VEN EN VDD PWL(0 {-vdd} 0.5u {-vdd} 0.501u 0)

* Operating points start with gmin stepping: ngspice's first plain Newton step can throw a
* res_xhigh_po body's voltage term out of range, which it reports as an error.
.option noopiter

.control
set num_threads=1
save v(en) v(out) v(vdd)
tran 0.5n 11u 0 0.5n
set wr_singlescale
option numdgt=8
wrdata ripple_wave.dat v(en) v(out) v(vdd)
.endc
.end
