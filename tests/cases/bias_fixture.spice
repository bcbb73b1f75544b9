* bias bench fixture with currents known by hand
* Parameters come from the test: gm_tail, offset, slope, c_nbias, c_vmid, r_leak, started and the fade times.

* tail stand-in: a transconductor from gate to source, no kit device
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
G1 d s g s {gm_tail}
.ends

* NBIAS = (offset + slope*EN)/2 once started, faded out between fade_start and fade_end, with EN tied to VDD in the sweep
.subckt cgm_bias VDD VSS EN NBIAS PBIAS VMID
BTOP TOP VSS V = {started}*({offset} + {slope}*V(EN))*(V(EN) > 0.5*V(VDD) ? 1 : 0)*V(FADE)
VFADE FADE VSS PWL(0 1 {fade_start} 1 {fade_end} {fade_to})
R1 TOP NBIAS 100k
R2 NBIAS VSS 100k
C1 NBIAS VSS {c_nbias}
R3 EN VMID 100k
R4 VMID VSS 100k
C2 VMID VSS {c_vmid}
RLEAK VDD VSS {r_leak}
RP PBIAS VDD 1meg
.ends
