# Leaf cells

The oscillator's layout will be tiled from a small set of drawn cells: pair units, isolated pair
units, resistor segments, MIM units, their dummies and guard tiles. Each cell is drawn by
layout/cells/draw.tcl on the geometry of layout/cells/plan.tcl, and `make cells` (part of `make`)
writes every combination of the unit library as .mag and .gds into build/layout/cells. The tiler
will place these cells and never draws a device itself.

The sign-off lists the cells that design/vdiba_osc.size uses, each as a `[[cell]]` with its own
schematic in netlist/cells/leaf_cells.spice, and tiles of abutted units so that abutment is checked
too: two pair units back to back between dummies (NMOS and PMOS), two isolated units, a 2 x 2 MIM
array, a ring corner of each guard tile, and two segments between dummies for every segment.
netlist/cells/generate.tcl writes both the schematics and signoff/leaf_cells.toml from the same
catalogue, and signoff's rebuilt check holds the committed files to the ones `make` builds.

## Pitch and tracks

Every cell sits on a 0.46 um grid, so its abutment box (Magic's FIXED_BBOX) is a whole number of
pitches wide and high, with its lower left corner at the origin. Horizontal track k runs at
(k + 0.5) x 0.46 um from the cell's bottom edge, and every port is a metal landing of 0.32 x 0.32 um
centred where its track crosses its column, so that the tiler can drop a via1 on it.

| Cell | Port | Track | Column |
|---|---|---|---|
| pair unit | B (body strip) | 1 | middle of the cell |
| pair unit | DA, S, DB | 2, 3, 4 | over the drain, source and drain contacts |
| pair unit | GA, GB | first two tracks clear of the diffusion | over each gate |
| isolated unit | DA, S, DB, GA, GB | three above the pair unit's | three pitches further in |
| isolated unit | VDD (ring) | 0 | middle of the cell |
| resistor segment | N, P | 3, and the track of the top head | middle of the body |
| MIM unit | T (metal4), B (metal3) | middle, 0 | middle, track 0's column |
| guard tile | VSS or VDD | 0 | track 0's column |

Ports are on metal1, apart from the MIM unit's, which are on metal3 (bottom plate) and metal4 (top
plate). tests/leaf_cells.test reads the box and every port back from the written .mag files and
compares them with the plan.

## The cells

A pair unit holds two fingers on one diffusion with the source between them, finger A on the left
and finger B on the right, and its body strip along the bottom. The unit library offers nfet_01v8,
nfet_01v8_lvt and pfet_01v8 at four lengths and three or four finger widths, and pfet_01v8_lvt at
1 x 5 um. A PMOS unit carries its own n-well over the whole cell, so abutted PMOS units share one.

The isolated unit is the NMOS pair unit with its body strip joined to S, in a p-well over deep
n-well, inside an n-well ring on VDD. It is meant for the devices whose body is their source (the
input pair, m6 and its replica, the regulator's pair and detector, the steering device and the tail
copy). The abutment box is the deep n-well's outline, and the n-well and the ring's tap reach one
pitch beyond it. Two units placed side by side on their boxes therefore lay their rings on top of
each other and merge their deep n-wells. A ring drawn wholly inside each box would leave the two
deep n-wells less than 1 um apart, against the kit's 6.3 um spacing rule.

A resistor segment is one body of the model's width between two contact heads. Magic reports a
res_xhigh_po or res_high_po body 0.16 um longer than it is drawn, so the body is drawn that much
shorter than the model length. The res_seg family draws the composite units' res_xhigh_po parts
and res_seg_high their res_high_po parts, with the models and lengths read from the composite
section of design/vdiba_osc.size: res_xhigh_po_5p73 at 1.5 um and res_high_po_1p41 at 9.7 um for
the wide unit, res_xhigh_po_2p85 at 3.63 um and res_high_po_0p35 at 10.94 um for the narrow one.
Without that section the catalogue falls back to res_xhigh_po_5p73 at 1.5 um, res_high_po_1p41 at
6.9 um, res_xhigh_po_1p41 at 1.6 um and res_high_po_0p35 at 8.4 um.

The MIM unit is one 10 x 10 um cap_mim_m3_1 with its top-plate via. Its metal3 bottom plate covers
the whole cell, so units in an array share it.

Magic must write a tile's GDS in a session that read its cells from their .mag files. Written in
the session that drew the resistor cells, the GDS lacked the URPM and RPM implants of the segments,
which then extracted as res_generic_po in the resistor tiles and broke the implants' width rule in
the tiles of 0.35 um segments. `make cells` therefore drops the drawn cells from memory before it
draws the tiles, and the tiler must load the cells the same way.

Each dummy is tied so that LVS drops it in an array: a dummy finger has gate, drain and source on
its body strip, a dummy segment has its heads shorted over the body, and a dummy MIM unit has its top
plate tied to the bottom plate. The P+ guard tile is tap over the whole tile on VSS, and the N-well
guard tile is n-well over the whole tile on VDD with its tap inset, so the tiles of an N-well ring
join through the n-well, li and metal1 while their taps stay in pieces.

<!-- leaf cells: generated by scripts/leaf_table.tcl, do not edit by hand -->
Generated by `tclsh scripts/leaf_table.tcl` from the cells built at commit 40c42bc (make cells).

| Cell | Kind | Device | Width (um) | Height (um) | Ports |
|---|---|---|---|---|---|
| unit_pair_n_l0p5_w1 | pair unit | nfet_01v8 W=1 L=0.5 | 2.76 | 4.14 | DA GA S GB DB B |
| dummy_pair_n_l0p5_w1 | dummy finger | nfet_01v8 W=1 L=0.5 | 1.84 | 3.68 | B |
| unit_pair_n_l0p5_w2 | pair unit | nfet_01v8 W=2 L=0.5 | 2.76 | 5.06 | DA GA S GB DB B |
| dummy_pair_n_l0p5_w2 | dummy finger | nfet_01v8 W=2 L=0.5 | 1.84 | 4.60 | B |
| unit_pair_n_l1_w5 | pair unit | nfet_01v8 W=5 L=1 | 3.68 | 8.28 | DA GA S GB DB B |
| dummy_pair_n_l1_w5 | dummy finger | nfet_01v8 W=5 L=1 | 2.30 | 7.82 | B |
| unit_pair_iso_n_l1_w5 | isolated pair unit | nfet_01v8 W=5 L=1 | 6.44 | 11.04 | DA GA S GB DB VDD |
| unit_pair_n_l4_w1 | pair unit | nfet_01v8 W=1 L=4 | 9.66 | 4.14 | DA GA S GB DB B |
| dummy_pair_n_l4_w1 | dummy finger | nfet_01v8 W=1 L=4 | 5.52 | 3.68 | B |
| unit_pair_iso_n_l4_w1 | isolated pair unit | nfet_01v8 W=1 L=4 | 12.42 | 6.90 | DA GA S GB DB VDD |
| unit_pair_nlvt_l0p5_w2 | pair unit | nfet_01v8_lvt W=2 L=0.5 | 2.76 | 5.06 | DA GA S GB DB B |
| dummy_pair_nlvt_l0p5_w2 | dummy finger | nfet_01v8_lvt W=2 L=0.5 | 1.84 | 4.60 | B |
| unit_pair_iso_nlvt_l0p5_w2 | isolated pair unit | nfet_01v8_lvt W=2 L=0.5 | 5.52 | 7.82 | DA GA S GB DB VDD |
| unit_pair_p_l0p5_w1 | pair unit | pfet_01v8 W=1 L=0.5 | 2.76 | 4.14 | DA GA S GB DB B |
| dummy_pair_p_l0p5_w1 | dummy finger | pfet_01v8 W=1 L=0.5 | 1.84 | 3.68 | B |
| unit_pair_p_l1_w2 | pair unit | pfet_01v8 W=2 L=1 | 3.68 | 5.06 | DA GA S GB DB B |
| dummy_pair_p_l1_w2 | dummy finger | pfet_01v8 W=2 L=1 | 2.30 | 4.60 | B |
| unit_pair_p_l2_w6 | pair unit | pfet_01v8 W=6 L=2 | 5.52 | 9.20 | DA GA S GB DB B |
| dummy_pair_p_l2_w6 | dummy finger | pfet_01v8 W=6 L=2 | 3.22 | 8.74 | B |
| unit_pair_p_l4_w1 | pair unit | pfet_01v8 W=1 L=4 | 9.66 | 4.14 | DA GA S GB DB B |
| dummy_pair_p_l4_w1 | dummy finger | pfet_01v8 W=1 L=4 | 5.52 | 3.68 | B |
| unit_pair_plvt_l1_w5 | pair unit | pfet_01v8_lvt W=5 L=1 | 3.68 | 8.28 | DA GA S GB DB B |
| dummy_pair_plvt_l1_w5 | dummy finger | pfet_01v8_lvt W=5 L=1 | 2.30 | 7.82 | B |
| res_seg_w5p73_l1p5 | res_xhigh_po segment | res_xhigh_po_5p73 L=1.5 | 7.36 | 6.90 | P N |
| dummy_res_seg_w5p73_l1p5 | dummy segment | res_xhigh_po_5p73 L=1.5 | 7.36 | 6.90 | B |
| res_seg_high_w1p41_l9p7 | res_high_po segment | res_high_po_1p41 L=9.7 | 2.76 | 15.18 | P N |
| dummy_res_seg_high_w1p41_l9p7 | dummy segment | res_high_po_1p41 L=9.7 | 2.76 | 15.18 | B |
| res_seg_w2p85_l3p63 | res_xhigh_po segment | res_xhigh_po_2p85 L=3.63 | 4.14 | 9.20 | P N |
| dummy_res_seg_w2p85_l3p63 | dummy segment | res_xhigh_po_2p85 L=3.63 | 4.14 | 9.20 | B |
| res_seg_high_w0p35_l10p94 | res_high_po segment | res_high_po_0p35 L=10.94 | 1.84 | 16.56 | P N |
| dummy_res_seg_high_w0p35_l10p94 | dummy segment | res_high_po_0p35 L=10.94 | 1.84 | 16.56 | B |
| mim_unit | MIM unit | cap_mim_m3_1 10 x 10 | 12.42 | 12.42 | T B |
| dummy_mim | dummy MIM unit | cap_mim_m3_1 10 x 10 | 12.42 | 12.42 | B |
| guard_tile_p | guard tile |  | 0.92 | 0.92 | VSS |
| guard_tile_n | guard tile |  | 1.84 | 1.84 | VDD |
| tile_pair_n | tile: dummy, unit, unit mirrored, dummy | nfet_01v8 W=5 L=1 | 11.96 | 8.28 | DA1 GA1 S1 GB1 DB1 DA2 GA2 S2 GB2 DB2 B |
| tile_pair_p | tile: dummy, unit, unit mirrored, dummy | pfet_01v8 W=2 L=1 | 11.96 | 5.06 | DA1 GA1 S1 GB1 DB1 DA2 GA2 S2 GB2 DB2 B |
| tile_pair_iso_n | tile: isolated unit, isolated unit mirrored | nfet_01v8 W=5 L=1 | 12.88 | 11.04 | DA1 GA1 S1 GB1 DB1 DA2 GA2 S2 GB2 DB2 VDD |
| tile_res_seg_w5p73_l1p5 | tile: dummy, segment, segment, dummy | res_xhigh_po_5p73 L=1.5 | 29.44 | 6.90 | P1 N1 P2 N2 |
| tile_res_seg_high_w1p41_l9p7 | tile: dummy, segment, segment, dummy | res_high_po_1p41 L=9.7 | 11.04 | 15.18 | P1 N1 P2 N2 |
| tile_res_seg_w2p85_l3p63 | tile: dummy, segment, segment, dummy | res_xhigh_po_2p85 L=3.63 | 16.56 | 9.20 | P1 N1 P2 N2 |
| tile_res_seg_high_w0p35_l10p94 | tile: dummy, segment, segment, dummy | res_high_po_0p35 L=10.94 | 7.36 | 16.56 | P1 N1 P2 N2 |
| tile_mim | tile: 2 x 2 MIM units | cap_mim_m3_1 10 x 10 | 24.84 | 24.84 | T1 T2 T3 T4 B |
| tile_guard_p | tile: ring corner of four guard tiles |  | 2.76 | 1.84 | VSS |
| tile_guard_n | tile: ring corner of four guard tiles |  | 5.52 | 3.68 | VDD |
<!-- end of generated leaf cells -->

## Figures against hand values

Four kinds of figure that the tiler relies on are compared with hand values from the kit's terms at
tt, by `apasizer::leaf::figures` (lib/apasizer/leaf.tcl), which leaf_cells.test runs.

| Figure | Measured | Hand value | Tolerance |
|---|---|---|---|
| MIM unit | T to B capacitance of the Magic extraction at 1 MHz in ngspice, wiring included | 2 fF/um2 over sides grown by the kit's 0.15 um | 10% |
| res_xhigh_po segment | V/I at 10 mV across the extracted segment | sheet times effective length over effective width, and a head of 188.2 Ohm um/(w + 1.41 um) at each end | 1% |
| res_high_po segment | as above | sheet of 325 Ohm/sq over the kit's effective length (l + 0.247 um), and one head term of 345.8 Ohm/sq over w + 0.156 um | 1% |
| gate area | poly over diffusion in the GDS (KLayout) | fingers x W x L | 0.5% |

The hand values read the sheet, head and edge terms from the kit's model and parameter files, so
they follow the kit. The MIM unit reads about 5% above its hand value, because Magic's extraction
adds about 9.8 fF between the metal4 top plate and the metal3 sheet beside the device (C0 T B in the
extracted netlist).

<!-- leaf figures: generated by scripts/leaf_table.tcl, do not edit by hand -->
Generated by `tclsh scripts/leaf_table.tcl` from the cells built at commit 40c42bc (make cells).

| Cell | Figure | Measured | Hand value | Unit | Difference | Within |
|---|---|---|---|---|---|---|
| res_seg_w5p73_l1p5 | resistance | 560.9 | 561.0 | Ohm | -0.01% | yes |
| res_seg_high_w1p41_l9p7 | resistance | 2511.9 | 2515.4 | Ohm | -0.14% | yes |
| res_seg_w2p85_l3p63 | resistance | 2645.5 | 2645.6 | Ohm | -0.00% | yes |
| res_seg_high_w0p35_l10p94 | resistance | 11848.0 | 11865.1 | Ohm | -0.14% | yes |
| mim_unit | capacitance | 215.82 | 206.05 | fF | +4.75% | yes |
| unit_pair_n_l0p5_w1 | gate_area | 1.000 | 1.000 | um2 | +0.00% | yes |
| dummy_pair_n_l0p5_w1 | gate_area | 0.500 | 0.500 | um2 | +0.00% | yes |
| unit_pair_n_l0p5_w2 | gate_area | 2.000 | 2.000 | um2 | +0.00% | yes |
| dummy_pair_n_l0p5_w2 | gate_area | 1.000 | 1.000 | um2 | +0.00% | yes |
| unit_pair_n_l1_w5 | gate_area | 10.000 | 10.000 | um2 | +0.00% | yes |
| dummy_pair_n_l1_w5 | gate_area | 5.000 | 5.000 | um2 | +0.00% | yes |
| unit_pair_iso_n_l1_w5 | gate_area | 10.000 | 10.000 | um2 | +0.00% | yes |
| unit_pair_n_l4_w1 | gate_area | 8.000 | 8.000 | um2 | +0.00% | yes |
| dummy_pair_n_l4_w1 | gate_area | 4.000 | 4.000 | um2 | +0.00% | yes |
| unit_pair_iso_n_l4_w1 | gate_area | 8.000 | 8.000 | um2 | +0.00% | yes |
| unit_pair_nlvt_l0p5_w2 | gate_area | 2.000 | 2.000 | um2 | +0.00% | yes |
| dummy_pair_nlvt_l0p5_w2 | gate_area | 1.000 | 1.000 | um2 | +0.00% | yes |
| unit_pair_iso_nlvt_l0p5_w2 | gate_area | 2.000 | 2.000 | um2 | +0.00% | yes |
| unit_pair_p_l0p5_w1 | gate_area | 1.000 | 1.000 | um2 | +0.00% | yes |
| dummy_pair_p_l0p5_w1 | gate_area | 0.500 | 0.500 | um2 | +0.00% | yes |
| unit_pair_p_l1_w2 | gate_area | 4.000 | 4.000 | um2 | +0.00% | yes |
| dummy_pair_p_l1_w2 | gate_area | 2.000 | 2.000 | um2 | +0.00% | yes |
| unit_pair_p_l2_w6 | gate_area | 24.000 | 24.000 | um2 | +0.00% | yes |
| dummy_pair_p_l2_w6 | gate_area | 12.000 | 12.000 | um2 | +0.00% | yes |
| unit_pair_p_l4_w1 | gate_area | 8.000 | 8.000 | um2 | +0.00% | yes |
| dummy_pair_p_l4_w1 | gate_area | 4.000 | 4.000 | um2 | +0.00% | yes |
| unit_pair_plvt_l1_w5 | gate_area | 10.000 | 10.000 | um2 | +0.00% | yes |
| dummy_pair_plvt_l1_w5 | gate_area | 5.000 | 5.000 | um2 | +0.00% | yes |
| tile_pair_n | gate_area | 30.000 | 30.000 | um2 | +0.00% | yes |
| tile_pair_p | gate_area | 12.000 | 12.000 | um2 | +0.00% | yes |
| tile_pair_iso_n | gate_area | 20.000 | 20.000 | um2 | +0.00% | yes |
<!-- end of generated leaf figures -->

## Sign-off

`signoff run signoff/vdiba_osc.toml --only drc,lvs` checks every listed cell, and the fault
cut_too_close (tests/faults/cut_too_close.patch) moves one contact cut of each guard tile 0.15 um
toward its neighbour, which drc must catch on guard_tile_p (licon.2).

The cells cost CI little. We ran the steps of .ci/run, without its package installs, on a clean
clone of commit 5bda0c2 held to two cores with taskset. The whole run took 1629 s: `make` 587 s,
`make test` 166 s and `signoff run signoff/vdiba_osc.toml -D form=_short` 876 s. In the sign-off,
drc, lvs and pex of the 52 listed cells took about 30 s each and ran beside the spec check (669 s),
and the three faults together took 206 s, of which cut_too_close took about 8 s in a run of its
own. `make cells` takes about a second and leaf_cells.test about 5 s. pytest was not installed in
that run, so the run counted the Python cross-checks as one failure.

Signoff's lvs refuses a cell whose schematic holds no device, and the guard tiles and their ring
corners have none. For those, leaf_cells.test checks from the GDS that the cell has no gate and that
its metal1 and its tap (P+ ring) or n-well (N-well ring) are each one piece, so that a ring corner
with a gap of one grid step fails. The dummy fingers of NMOS units are one net on the substrate,
which leaves signoff's pex no wiring capacitance to report, so pex fails on them.
