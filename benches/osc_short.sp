* osc bench, short form: vdiba_osc from enable with 0.2 pF at OUT, 2 ns steps to 10 us
* The short form of benches/osc.sp, which CI runs (signoff run ... -D form=_short). The run
* must still hold start-up plus 32 settled periods at the slowest corner.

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
tran 2n 10u 0 2n
set wr_singlescale
option numdgt=8
wrdata osc_wave.dat v(en) v(out) i(vdd)
.endc
.end
