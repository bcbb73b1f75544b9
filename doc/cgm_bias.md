# cgm_bias

`cgm_bias` is the constant-gm bias cell and mid-rail reference of the VDIBA oscillator. It is a beta
multiplier whose current tracks 1/Rb, so the gm of a weak-inversion device run at M1's current
density tracks 1/Rb too. The other cells mirror their currents from its NBIAS and PBIAS lines, and
VMID is the oscillator's mid-rail reference. The cell is hand-sized. The sizing tool will size it
again later.

| Port | Direction | Use |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and guard ring |
| EN | input | high runs the cell, low turns every branch off |
| NBIAS | output | gate line of the NMOS mirrors (OTA tail, buffer, replica sinks) |
| PBIAS | output | gate line of the PMOS mirrors |
| VMID | output | mid-rail reference, one input-pair VGS plus a PTAT drop (about 0.77 V at tt), for gates |

## Circuit

M1 (diode, 1x) and M2 (8x, with Rb in its source) carry equal currents set by the PMOS mirror M3 and
M4. With both NMOS devices in weak inversion and each body tied to its own source, their gate-source
voltages differ by n UT ln K, which appears across Rb. M2's body is its source, so M2 sits in an
isolated p-well over deep n-well. The branch current is therefore

    I = n UT ln K / Rb

and an NMOS at M1's current density and length has gm = I / (n UT) = ln K / Rb.

Rb and the replica resistor below are built of the oscillator's wide composite resistor units (see
"Composite resistors" in doc/vdiba_osc.md), each a 1.5 um res_xhigh_po_5p73 part in series with a
res_high_po_1p41 part whose length the sizing sets, so the bias current no longer follows
res_xhigh_po's temperature coefficient in silicon. Their lengths here are typed in by hand and held to
the sizing file's composite section by bias.test.

VMID is made the way the OTA sees it. MR, a copy of M4 on PBIAS, drives the branch current into six
wide units in series (RR1 to RR6, twice the three of Rb) and MRD, a
diode-connected copy of M1 with its body on VSS. VMID is the top of that stack, so it is one
input-pair VGS plus a drop of 6 I R_unit = 2 I Rb. With I = n UT ln K / Rb the drop is 2 n UT ln K, a
PTAT voltage of about 0.15 V at 27 C in weak inversion, and the OTA tail sees that drop as its
drain-source voltage. Neither term depends on VDD, so VMID only follows the bias current's own supply
spread (about 4% over 1.62 to 1.98 V), which moves it by about 10 mV where a VDD/2 divider would move
180 mV. A 22 x 22 um cap_mim_m3_1 decouples VMID to VSS, and the branch draws the bias current (about
10 uA at tt).

VMID cannot rise before the loop runs, so its settling time is mostly the start-up time. The start-up
sense device MS2 mirrors NBIAS against the pull-up MS1 (0.42/4). While the loop sits in its zero state
NBIAS is at VSS, SU rises and MS3 pulls PBIAS down, which turns on M3, M4 and MR, and M4 lifts NBIAS.
Once the loop runs, MS2 (sized like M1) sinks several times MS1's current, SU falls to a few mV and
MS3 is off. MS1 is short and MS3 is 2 um wide because a 0.42/16 pull-up and a 0.42/1 injector need 210
to 245 ns from EN to 63.2% of VMID at ss, even with an 8 x 8 um MIM (a trial on this layout's
extracted netlist with the three start-up devices set back, not kept in the tree). MS2 is as large as
M1 because a stronger MS1 against a 20/1 MS2 held SU up at ff and fs, -40 C, 1.98 V, where MS3 then
kept injecting into PBIAS. MS3 pulls from PBIAS to VSS rather than into NBIAS because M3's and M1's
gate-source voltages add up to 1.89 V at ss, -40 C, more than the 1.62 V supply, and an injector
between the two diodes did not start the cell there.

EN low drives ENB high through the inverter MEP/MEN. PBIAS is pulled to VDD (MPD), which also turns MR
off, NBIAS is pulled to VSS (MND), SU to VSS (MS4), MS1 turns off and MVD pulls VMID to VSS.

## Sizes

| Device | Kind | W / L (um) | Fingers | Net (D G S B) |
|---|---|---|---|---|
| M1 | nfet_01v8 | 40 / 1 | 8 | NBIAS NBIAS VSS VSS |
| M2 | nfet_01v8 | 320 / 1 | 64 | PBIAS NBIAS NR NR |
| M3 | pfet_01v8 | 24 / 2 | 4 | PBIAS PBIAS VDD VDD |
| M4 | pfet_01v8 | 24 / 2 | 4 | NBIAS PBIAS VDD VDD |
| Rb (XRB1 to XRB3) | res_xhigh_po_5p73 and res_high_po_1p41 | 3 wide units of 5.73 x 1.5 and 1.41 x 9.7 | | NR to VSS |
| MR | pfet_01v8 | 24 / 2 | 4 | VMID PBIAS VDD VDD |
| XRR1 to XRR6 | res_xhigh_po_5p73 and res_high_po_1p41 | 6 wide units of 5.73 x 1.5 and 1.41 x 9.7 | | VMID to VP |
| MRD | nfet_01v8 | 40 / 1 | 8 | VP VP VSS VSS |
| MS1 | pfet_01v8 | 0.42 / 4 | 1 | SU ENB VDD VDD |
| MS2 | nfet_01v8 | 40 / 1 | 8 | SU NBIAS VSS VSS |
| MS3 | nfet_01v8 | 2 / 1 | 1 | PBIAS SU VSS VSS |
| MS4 | nfet_01v8 | 0.5 / 0.15 | 1 | SU ENB VSS VSS |
| MEP, MEN | pfet, nfet | 1 / 0.15, 0.5 / 0.15 | 1 | inverter EN to ENB |
| MPD | pfet_01v8 | 1 / 0.15 | 1 | PBIAS EN VDD VDD |
| MND | nfet_01v8 | 1 / 0.15 | 1 | NBIAS ENB VSS VSS |
| MVD | nfet_01v8 | 0.5 / 0.15 | 1 | VMID ENB VSS VSS |
| CM | cap_mim_m3_1 | 22 x 22 | | VMID (top) to VSS |

The OTA tail is planned as 32 fingers of 5/1, the same density and length as M1, so it carries four
times M1's current. The bias bench loads NBIAS with exactly that device.

## Bias current by hand

At 27 C, UT = 25.87 mV. The weak-inversion slope factor of nfet_01v8 at L = 1 um is n = 1.44, from
the subthreshold swing of 85.5 mV/decade that a DC sweep of a 5/1 device at tt gives. One wide unit
is, from the kit's cards as ngspice runs them at 27 C:

| Part | Squares | Sheet (Ohm/sq) | Body (Ohm) | Heads (Ohm) |
|---|---|---|---|---|
| res_xhigh_po_5p73, 1.5 um | 1.4408 / 5.674 | 2000 | 507.86 | 2 x 26.57 |
| res_high_po_1p41, 9.7 um | 9.947 / 1.409 | 325, less 0.15% at 27 C | 2290.84 | 221.01 |

so a unit is 3072.8 Ohm and Rb is 9219 Ohm. With K = 8:

    I = 1.44 x 25.87 mV x ln 8 / 9219 Ohm = 8.40 uA per branch
    I_tail = 4 x 8.40 uA = 33.6 uA

The bias bench gives 39.2 uA on the schematic at tt (`signoff sim signoff/vdiba_osc.toml bias
--schematic --samples 0`), 17% above the hand value, because M1 runs near moderate inversion (gm/ID
of about 21 /V against 27 /V in weak inversion), which widens the gate-source difference beyond
n UT ln K. The test bias-hand-tt holds the simulated value within 25% of the hand value, which
catches a factor of 2.

## VMID by hand

An operating point of the schematic at tt with the bias bench's tail load (build/runs/cgm_vmid_op_tt)
gives MRD a gate-source voltage of 0.5838 V at 9.902 uA, so

    VMID = 0.5838 V + 6 x 3072.8 Ohm x 9.902 uA = 0.5838 V + 0.1826 V = 0.7664 V

and the same operating point gives VMID = 0.7664 V. The drop of 0.18 V is 18% above the weak-inversion
2 n UT ln K = 0.155 V, because the current is 18% above its hand value (see above).

## Headroom at ss, -40 C, 1.62 V

<!-- headroom: generated by scripts/cgm_headroom.tcl, do not edit by hand -->
Generated by scripts/cgm_headroom.tcl from an ngspice operating point of netlist/cgm_bias.spice
(the schematic, with the bias bench's tail load) at ss, -40 C, 1.62 V, in build/runs/cgm_headroom.
The margin is |VDS| - |VDSAT| from the BSIM4 operating point, and every device that works in
saturation must keep at least 50 mV. Switches and the start-up sense device are on in
triode or off, so their margin is listed but not judged.

| Device | Role | ID (uA) | VGS (V) | VTH (V) | VDS (V) | VDSAT (V) | Margin (mV) | Judged |
|---|---|---|---|---|---|---|---|---|
| M1 | diode, M1 | 8.15 | 0.640 | 0.665 | 0.640 | 0.045 | 595 | yes |
| M2 | degenerated, M2 | 8.18 | 0.566 | 0.665 | 0.291 | 0.033 | 258 | yes |
| M3 | mirror diode | 8.18 | 1.255 | 1.154 | 1.255 | 0.117 | 1138 | yes |
| M4 | mirror output | 8.15 | 1.255 | 1.154 | 0.980 | 0.117 | 863 | yes |
| MR | replica mirror output | 8.13 | 1.255 | 1.154 | 0.835 | 0.117 | 718 | yes |
| MRD | replica diode | 8.13 | 0.639 | 0.665 | 0.639 | 0.045 | 595 | yes |
| MS1 | start-up pull-up | 1.58 | 1.619 | 1.008 | 1.611 | 0.513 | 1097 | yes |
| TAIL | bench tail load | 31.82 | 0.640 | 0.665 | 0.500 | 0.045 | 455 | yes |
| MS2 | start-up sense | 1.58 | 0.640 | 0.665 | 0.007 | 0.045 | -38 | no |
| MS3 | start-up injector | 0.00 | 0.007 | 0.679 | 0.364 | 0.033 | 331 | no |
| MS4 | start-up clamp | 0.00 | 0.000 | 0.856 | 0.007 | 0.034 | -27 | no |
| MEP | enable inverter | 0.00 | -0.000 | 0.785 | 1.620 | 0.034 | 1586 | no |
| MEN | enable inverter | 0.00 | 1.620 | 0.856 | 0.000 | 0.304 | -304 | no |
| MPD | PBIAS pull-up | 0.00 | -0.000 | 0.819 | 1.256 | 0.034 | 1222 | no |
| MND | NBIAS pull-down | 0.00 | 0.000 | 0.846 | 0.640 | 0.033 | 606 | no |
| MVD | VMID pull-down | 0.00 | 0.000 | 0.855 | 0.785 | 0.034 | 752 | no |

Least margin among the judged devices: M2, 258 mV.
Every judged device keeps at least 50 mV.
<!-- end of generated headroom -->

## Layout

layout/cgm_bias.tcl draws the cell in Magic in batch (`make layout`) into build/layout/. The cell is
about 71.7 x 50.9 um inside a P+ guard ring on VSS.

M1 and M2 sit in one deep n-well in the lower left, with an N-well ring on VDD. The fingers (L = 1 um,
5 um wide) are in three rows. The top and bottom rows each hold 28 M2 fingers, and the middle row holds
4 M2 fingers, M1's 8 fingers and 4 more M2 fingers, so M2's centroid falls on M1's in both x and y.
M1 is in its own p-well island inside the same deep n-well, tied to VSS, and an N-well fence with its
own VDD tap separates it from M2's p-well, which is tied to NR. Every row ends in a dummy finger whose
gate, source and drain sit on the body net of its well. There are no dummy rows above and below the
array, where the tap strips and the fence are.

The PMOS mirror is above the array, eight fingers of 6/2 in the order M3 M3 M4 M4 M4 M4 M3 M3 with a
dummy at each end, in an N-well that also holds MS1, MR, MPD and MEP. MR is a group of its own to the
right of MS1, four fingers of 6/2 between two dummies. The NMOS switches and start-up devices form a row
near the top on a VSS tap strip, with MS2 as eight fingers of 5/1, and MRD ends that row. MRD is drawn
like M1, eight fingers of 5/1 between two dummies with its drains strapped to its gate. Six metal2 tracks between the rows carry EN,
ENB, SU, NBIAS, PBIAS and VMID. The resistors are in the lower right, nine columns on a 6.5 um pitch,
one unit to a column with its res_xhigh_po part above or below its res_high_po part. The replica fills
columns 0 to 5 and Rb columns 6 to 8, so all nine see the same surroundings. The columns alternate, so
each chain is a meander whose links are metal1 straps across the tops or bottoms of neighbouring
columns. VMID leaves the top of column 0 and rises on metal3 right of the PMOS switches, VP leaves the
top of column 5 on a metal3 column up to MRD, NR comes from M2's source trunk over the replica on
metal2 into the top of column 6, and Rb's VSS end drops from the bottom of column 8 into the guard
ring. The resistors widen the cell to about 108 by 51 um. The MIM capacitor lies over the right half of the M1/M2 array with its
metal3 bottom plate on VSS. The ports are labelled on metal1 (VDD, VSS) and metal2 (EN, NBIAS, PBIAS,
VMID) in the top cell.

## Results at the signed-off corners

<!-- corner figures: generated by scripts/cgm_results.tcl, do not edit by hand -->
Generated by scripts/cgm_results.tcl from the bias bench logs of `signoff run signoff/vdiba_osc.toml`
(the extracted layout, build/signoff/vdiba_osc/spec/bias/CORNER/run.log). VMID is the bench's vmf,
the mean over the last microsecond of the EN step at the corner's VDD, and dVMID is VMID at 1.98 V
minus VMID at 1.62 V from the DC sweep. t_bias is given after the EN step and after the 10 us supply ramp.

| Corner | ibias (uA) | spread (%) | IDD on (uA) | IDD off (nA) | t_vmid (ns) | VMID (V) | dVMID (mV) | t_bias EN, ramp (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 39.7 | 4.11 | 33.0 | 0.161 | 43.2 | 0.767 | 9.6 | 0.085, 0.000 |
| ss_cold | 31.9 | 5.29 | 25.6 | 0.123 | 70.3 | 0.785 | 9.9 | 0.131, 0.000 |
| ss_hot | 52.0 | 3.31 | 40.3 | 4.17 | 69.5 | 0.784 | 10.0 | 0.118, 0.000 |
| ff_cold | 32.4 | 4.99 | 30.3 | 0.155 | 26.1 | 0.763 | 9.8 | 0.047, 0.000 |
| ff_hot | 52.2 | 3.20 | 44.3 | 7.13 | 32.5 | 0.760 | 9.9 | 0.084, 0.000 |
| ff_hot_low | 50.5 | 3.30 | 40.8 | 6.83 | 53.5 | 0.750 | 9.9 | 0.102, 0.000 |
| sf_hot_low | 50.0 | 3.34 | 40.3 | 8.47 | 62.8 | 0.738 | 10.0 | 0.113, 0.000 |
| fs_cold_high | 34.3 | 4.91 | 30.3 | 0.156 | 28.8 | 0.808 | 9.7 | 0.050, 0.000 |
| ss_cold_rc_high | 27.5 | 5.29 | 22.3 | 0.123 | 71.3 | 0.778 | 9.8 | 0.132, 0.000 |
| ff_hot_rc_low | 61.7 | 3.21 | 51.6 | 7.13 | 32.1 | 0.771 | 10.0 | 0.080, 0.000 |
<!-- end of generated corner figures -->

The last two corners set the passives as well (design review DR18), res_xhigh_po and cap_mim_m3_1 both
high at `ss_cold_rc_high` and both low at `ff_hot_rc_low`. Every branch current grows as Rb falls, so
`ff_hot_rc_low` is where the cell draws most, 51.6 uA against the 52 uA of its own supply-current row.
That leaves only 0.4 uA, and a layout change that adds current there must be checked against it.

IDD off is a leakage of about 0.12 to 0.16 nA at the cold corners, so the sign-off asks whether
`idd_off_ua` is printed in uA. It is: the bench averages i(vdd), which ngspice gives in amperes, and
multiplies by 1e6. An operating point of the schematic with EN low at `ss_cold_rc_high` draws
1.099e-11 A, and the bench prints 1.099e-05 for the same schematic there (bias.test's bias-off-units).
The bias [[bench]] therefore lists `idd_off_ua` under `as_printed`.
