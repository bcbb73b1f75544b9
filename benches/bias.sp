* bias bench: cgm_bias supply sweep, enable step and supply ramp
.param ramp=0 tramp=10u ten=1u

* Gear integration: with the trapezoidal rule the tail current can ring from
* step to step long after every node has settled, which reads as a slow bias.
.option method=gear

* Operating points start with gmin stepping: ngspice's first plain Newton step can throw a
* res_xhigh_po body's voltage term out of range, which it reports as an error.
.option noopiter

XDUT VDD VSS EN NBIAS PBIAS VMID cgm_bias
XTAIL DT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=160 nf=32
VDT DT VSS 0.5
VSS VSS 0 0
VREF REF 0 {vdd}
RREF REF 0 1meg

* ramp=0: VDD steady and EN steps at ten; ramp=1: VDD ramps over tramp with EN tied to it
VDD VDD 0 PWL(0 {vdd*(1-ramp)} {tramp} {vdd} 1 {vdd})
VEN EN VDD PWL(0 {-vdd*(1-ramp)} {ten} {-vdd*(1-ramp)} {ten+1n} 0 1 0)

.control
set num_threads=1

* supply sweep with EN high
alterparam ramp=1
reset
dc VDD 1.6 2.0 0.005
let vsup = v(ref)[0]
set vsup = "$&vsup"
let ib = -i(vdt)
let iddc = -i(vdd)
meas dc ibias find ib at=$vsup
meas dc ibmax max ib from=1.6199 to=1.9801
meas dc ibmin min ib from=1.6199 to=1.9801
meas dc iddon find iddc at=$vsup
meas dc vmlow find v(vmid) at=1.62
meas dc vmhigh find v(vmid) at=1.98
let ibias_ua = ibias*1e6
let ibias_spread_pct = 100*(ibmax-ibmin)/ibias
let idd_ua = iddon*1e6
let dvmid_mv = (vmhigh-vmlow)*1e3
print ibias_ua ibias_spread_pct idd_ua dvmid_mv

* EN step with VDD steady
alterparam ramp=0
reset
tran 2n 8u
let ib = -i(vdt)
let half = $vsup/2
meas tran tev when v(en)=half rise=1
meas tran itf avg ib from=7u to=8u
meas tran vmf avg v(vmid) from=7u to=8u
meas tran idoff avg i(vdd) from=0.4u to=0.9u
let idd_off_ua = -idoff*1e6
print idd_off_ua

* a VMID that never comes up reads as the whole run
if vmf < 0.1
  let t_vmid_ns = (8u-tev)*1e9
else
  let v63 = 0.632*vmf
  meas tran t63 when v(vmid)=v63 rise=1
  let t_vmid_ns = (t63-tev)*1e9
end
print t_vmid_ns

* a cell that has not started reads as the whole run
if itf < 10e-6
  let t_bias_us = (8u-tev)*1e6
else
  let err = abs(ib/itf - 1)
  meas tran tlast when err=0.1 cross=last
  let t_bias_us = (tlast-tev)*1e6
end
print t_bias_us

* supply ramp with EN high
alterparam ramp=1
reset
tran 5n 20u
let ib = -i(vdt)
meas tran itf avg ib from=19u to=20u
if itf < 10e-6
  let t_bias_us = 10
else
  let err = abs(ib/itf - 1)
  meas tran tlast when err=0.1 cross=last
  let t_bias_us = (tlast-10u)*1e6
end
if t_bias_us < 0
  let t_bias_us = 0
end
print t_bias_us
.endc
.end
