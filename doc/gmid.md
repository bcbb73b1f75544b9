# gm/ID tables

The sizing picks every transistor from gm/ID tables of nfet_01v8 and pfet_01v8, and M6 and its
replica from tables of nfet_01v8_lvt when the `vg6` headroom check fails with nfet_01v8. Each table
is one VGS sweep of the kit's models at VDS = 0.9 V with the body tied to the source, for one device,
process corner and temperature, over every gate length and finger width of the unit library
(design/units.tcl: lengths 0.5, 1, 2 and 4 um, finger widths 1, 2 and 5 um, and 6 um as well for
pfet_01v8 to copy the bias cell's PMOS mirror, one finger each). The
kit has models at every one of these sizes for all three devices. There are 45 tables, for tt, ss,
ff, sf and fs at -40, 27 and 125 C, in build/gmid/DEVICE_CORNER_TEMP.tsv (for example
build/gmid/pfet_01v8_ss_-40.tsv).

## Building them

`make` builds the tables with the layout, and `make test` builds them first if they are missing.
The command behind both is

    bin/apasizer gmid --kit sky130A

which writes every table of build/gmid. `--devices`, `--corners` and `--temps` take lists to build a
subset, `--out` names another folder and `--jobs` limits the parallel runs. The sweeps run in
build/runs/gmid_DEVICE_CORNER_TEMP, one ngspice process and one thread each, as many at a time as the
machine has cores. A full build of the 45 tables took 108 s under `taskset -c 0,1 make gmid` (two
cores) on this machine, before pfet_01v8 gained its 6 um finger, which adds four curves to each of
its 15 tables. That build was not timed again.

Each sweep deck writes one column file per curve with `wrdata`, and prints the number of sweep
points as a `name = value` line. The reader refuses a non-zero exit, a missing point count, a
row with a value missing or a value that is not finite, and a drain current that is not positive,
and the message names the run. A table is written to a temporary name and renamed when it is
complete, so an interrupted build leaves no short table behind.

## What a table holds

The first line names the generator and the ngspice version. The second holds the sweep's settings
as a Tcl dictionary (kit, device, corner, temperature, VDS, points per curve, lengths and finger
widths). The third names the columns, and each row after it is one VGS point of one curve, in steps of
5 mV from 0 to 1.8 V.

| Column | Unit | Content |
|---|---|---|
| l | um | gate length |
| wf | um | finger width (the drawn W of the one finger) |
| vgs | V | gate-source voltage |
| id_per_w | A/um | drain current per um of drawn width |
| gm_id | 1/V | gm/ID |
| gds_id | 1/V | gds/ID |
| cgg_per_w | F/um | total gate capacitance per um: intrinsic plus gate-source, gate-drain and gate-bulk overlap |
| cgd_per_w | F/um | gate-drain capacitance per um: overlap minus the intrinsic dQg/dVd |
| vth | V | the model's threshold voltage at that bias |

The PMOS is swept with negative gate and drain voltages, and its vgs, id_per_w and vth are written
as magnitudes. Junction capacitances are not in the tables, because they depend on the layout's
diffusion areas and the sweep instances have none.

## Looking up a device

A lookup takes a device, corner, temperature, length, finger width and gm/ID, and returns id_per_w,
gds_id, cgg_per_w, cgd_per_w, vgs and vth by linear interpolation between the two rows around that
gm/ID. For example

    bin/apasizer lookup --device nfet_01v8 --corner tt --temp 27 --l 1 --wf 2 --gm-id 12

prints id_per_w = 2.837e-6 A/um at VGS = 0.730 V. Only the falling part of a curve is used, from the
peak of gm/ID up to the top of the sweep. Below the peak the current is leakage and of no use for
sizing. A gm/ID above the peak or below the value at 1.8 V is an error, as are a length or finger
width that the table does not hold and a kit that is not installed. Lengths are never interpolated.

The pfet_01v8 model has a hump in gm/ID, where gm/ID stops falling, rises a little and falls again.
At -40 C it is about one unit high at every length and width (at tt, L = 1 um and W = 2 um, gm/ID
falls to 20.96 at VSG = 0.92 V and rises to 22.07 at 1.04 V). At 27 C it is under 0.08 at W = 2 um and
at W = 5 um with L = 2 or 4 um, and at 125 C there is none. A gm/ID inside a hump is met at more than
one VGS, with current densities up to ten times apart, so the lookup refuses it with the VGS values
it found rather than choose one. The sizing must pick a gm/ID outside the hump, or another width.

## nfet_01v8_lvt against nfet_01v8

The lvt device has the same lengths and finger widths as nfet_01v8, and its threshold is about
0.1 V lower. Over every corner, temperature and curve of the tables, its VTH lies 0.068 to 0.130 V
under that of nfet_01v8. At W = 2 um, tt and 27 C the tables give, at gm/ID = 12,

| L (um) | VTH nfet_01v8 (V) | VTH nfet_01v8_lvt (V) | VGS nfet_01v8 (V) | VGS nfet_01v8_lvt (V) |
|---|---|---|---|---|
| 0.5 | 0.633 | 0.522 | 0.767 | 0.659 |
| 1 | 0.605 | 0.489 | 0.730 | 0.621 |
| 2 | 0.558 | 0.464 | 0.713 | 0.596 |
| 4 | 0.543 | 0.446 | 0.701 | 0.582 |

so moving M6 and its replica to the lvt device buys 0.11 to 0.12 V of `vg6` headroom at a fixed
gm/ID.

## How the tables are checked

tests/gmid.test runs with `make test`. It compares the tables with a second simulation, with hand
values and with made-up tables.

| Check | Method | Bar |
|---|---|---|
| gm/ID and id_per_w | lookup at gm/ID = 12 for every length at W = 2 um and tt, 27 C, against a direct operating point at the looked-up VGS, with gm from the op and from a 1 mV step either side | 1% |
| gds_id | the same bias, against the drain current at VDS 0.9 V plus and minus 5 mV | 2% |
| cgg_per_w and cgd_per_w | the same bias, against the imaginary gate current of a 1 MHz AC run with the gate or the drain driven | 2% |
| weak-inversion gm/ID | in every table and curve, 0.2 V below VTH, against 1/(n UT), with n from the table's own slope of ln(ID) between 0.25 and 0.15 V below VTH and UT at the table's temperature | 10% |
| temperature | VTH falls by 0.3 to 3 mV/K from -40 to 125 C in every curve, and the NMOS slope factor n stays within 10% over the same span | as stated |
| vth | in every table and curve, against the constant-current threshold (ID = 0.1 uA W/L) | 0.1 V |
| lvt threshold | in every table and curve, VTH of nfet_01v8 minus that of nfet_01v8_lvt | 0.05 to 0.15 V |

The direct check runs for all three devices. In the last run of `tclsh tests/gmid.test`
(build/runs/gmid_direct_nfet_01v8, gmid_direct_nfet_01v8_lvt and gmid_direct_pfet_01v8) the direct
operating points gave gm/ID from 11.9990 to 11.9999 and matched id_per_w within 0.03%. gds_id was
within 0.6%, cgg_per_w within 0.4% and cgd_per_w within 0.1%. Over every curve of the 45 tables,
nfet_01v8 has n from 1.42 to 1.62 in weak inversion and nfet_01v8_lvt from 1.24 to 1.47, nearly the
same at every temperature, and their gm/ID matches 1/(n UT) within 0.7% and 0.8%. The PMOS has n
from 1.71 at 125 C to 2.40 at -40 C there, because the point lies in or near its hump, and its gm/ID
matches 1/(n UT) within 1.2%. VTH lies between 0.001 V under and 0.077 V above the constant-current
threshold.

The lookup is also tested on tests/cases/gmid_synthetic.tsv, a table of made-up rows. The tests cover
a value half-way between two rows whose columns rise and fall, the same rows written with VGS
falling, a value also met below the peak, each end of the range just inside and just outside, and a
curve with a hump. Copies with a garbled value, a short line, missing rows, a header without the
point count and swapped columns each fail with the file and line. A missing table, a table built for
another kit or corner and the made-up kit nokit fail too. `bin/apasizer gmid` is run once for one
table, which must equal the one `make` built, and both commands are run with a missing, an unknown
and a wrong-kit option.

## gm/ID against current density at tt

<!-- gm/ID summary: generated by scripts/gmid_summary.tcl, do not edit by hand -->
Generated by `tclsh scripts/gmid_summary.tcl` from the tables of `make gmid` (build/gmid).
Each cell is ID/W in uA/um at W = 2 um, tt and 27 C, with VGS in V in parentheses.
The PMOS figures are magnitudes.

nfet_01v8:

| gm/ID (1/V) | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| 25 | 0.006501 (0.432) | 0.01577 (0.462) | 0.003992 (0.419) | 0.001426 (0.394) |
| 20 | 0.6407 (0.633) | 0.3433 (0.598) | 0.2155 (0.593) | 0.1091 (0.582) |
| 15 | 2.807 (0.717) | 1.449 (0.680) | 0.7922 (0.667) | 0.3982 (0.656) |
| 10 | 8.435 (0.807) | 4.418 (0.771) | 2.216 (0.751) | 1.11 (0.739) |
| 5 | 31.04 (0.994) | 16.84 (0.962) | 8.087 (0.936) | 4.042 (0.924) |

nfet_01v8_lvt:

| gm/ID (1/V) | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| 25 | 0.03298 (0.393) | 0.03807 (0.393) | 0.02973 (0.391) | 0.01537 (0.381) |
| 20 | 0.8202 (0.534) | 0.4083 (0.498) | 0.2166 (0.479) | 0.1129 (0.469) |
| 15 | 3.201 (0.612) | 1.507 (0.573) | 0.732 (0.548) | 0.3643 (0.536) |
| 10 | 9.175 (0.697) | 4.427 (0.660) | 2.138 (0.635) | 1.043 (0.621) |
| 5 | 32.81 (0.881) | 17.33 (0.856) | 8.756 (0.838) | 4.293 (0.824) |

pfet_01v8:

| gm/ID (1/V) | L = 0.5 um | L = 1 um | L = 2 um | L = 4 um |
|---|---|---|---|---|
| 25 | 0.0003254 (0.595) | 0.0001881 (0.641) | 0.0001096 (0.666) | 4.439e-05 (0.657) |
| 20 | 0.002539 (0.687) | 0.001393 (0.731) | 0.000867 (0.759) | 0.0003745 (0.752) |
| 15 | 0.5067 (0.993) | 0.2789 (1.034) | 0.134 (1.048) | 0.06168 (1.048) |
| 10 | 2.13 (1.109) | 1.123 (1.146) | 0.5567 (1.163) | 0.2712 (1.167) |
| 5 | 9.429 (1.322) | 5.022 (1.360) | 2.503 (1.377) | 1.238 (1.383) |
<!-- end of generated gm/ID summary -->
