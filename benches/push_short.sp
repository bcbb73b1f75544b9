* push bench, short form: benches/push.sp at 2 ns steps, which CI runs (-D form=_short)
* The step goes toward the middle of the supply range. EN follows VDD once high, as a driver on
* the same supply would.

XDUT VDD VSS EN OUT vdiba_osc
CL OUT VSS 0.2p
VDD VDD 0 PWL(0 {vdd} 7.5u {vdd} 7.501u {vdd >= 1.72 ? vdd - 0.1 : vdd + 0.1})
VSS VSS 0 0
VEN EN VDD PWL(0 {-vdd} 0.5u {-vdd} 0.501u 0)

* Operating points start with gmin stepping: ngspice's first plain Newton step can throw a
* res_xhigh_po body's voltage term out of range, which it reports as an error.
.option noopiter

.control
set num_threads=1
save v(en) v(out) v(vdd)
tran 2n 14.5u 0 2n
set wr_singlescale
option numdgt=8
wrdata push_wave.dat v(en) v(out) v(vdd)
.endc
.end
