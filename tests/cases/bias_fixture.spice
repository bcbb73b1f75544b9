* bias bench fixture with currents known by hand
* Parameters come from the test: gm_tail, offset, slope, vmid_base, vmid_slope, c_nbias, c_vmid, r_leak, started and the fade times.

* tail stand-in: a transconductor from gate to source, no kit device
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
G1 d s g s {gm_tail}
.ends

* NBIAS = (offset + slope*EN)/2 once started, faded out between fade_start and fade_end, with EN tied to VDD in the sweep
* VMID = vmid_base + vmid_slope*VDD behind 50 kOhm while EN is high, and the 200 kOhm load on EN draws 9 uA at 1.8 V
.subckt cgm_bias VDD VSS EN NBIAS PBIAS VMID
BTOP TOP VSS V = {started}*({offset} + {slope}*V(EN))*(V(EN) > 0.5*V(VDD) ? 1 : 0)*V(FADE)
VFADE FADE VSS PWL(0 1 {fade_start} 1 {fade_end} {fade_to})
R1 TOP NBIAS 100k
R2 NBIAS VSS 100k
C1 NBIAS VSS {c_nbias}
BMID MID VSS V = ({vmid_base} + {vmid_slope}*V(VDD))*(V(EN) > 0.5*V(VDD) ? 1 : 0)
R3 MID VMID 50k
C2 VMID VSS {c_vmid}
R4 EN VSS 200k
RLEAK VDD VSS {r_leak}
RP PBIAS VDD 1meg
.ends
