* osc bench: vdiba_osc from enable with 0.2 pF at OUT, 0.5 ns steps to 12.5 us
* benches/osc_measure.tcl reads osc_wave.dat and prints the figures. benches/osc_short.sp is the
* same bench at 2 ns steps to 10 us, for CI.

XDUT VDD VSS EN OUT vdiba_osc
CL OUT VSS 0.2p
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN VSS PWL(0 0 0.5u 0 0.501u {vdd})

* Operating points start with gmin stepping: ngspice's first plain Newton step can throw a
* res_xhigh_po body's voltage term out of range, which it reports as an error.
.option noopiter

.control
set num_threads=1
save v(en) v(out) i(vdd)
tran 0.5n 12.5u 0 0.5n
set wr_singlescale
option numdgt=8
wrdata osc_wave.dat v(en) v(out) i(vdd)
.endc
.end
