# apasizer

apasizer is a Tcl sizing tool that turns a target frequency into a laid-out, signed-off sinusoidal
oscillator on SKY130. The first block is the single-VDIBA voltage-mode oscillator of "VDIBA-Based
Fractional-Order Oscillator Design" (Section II.B), biased by a constant-gm cell and run from one 1.8 V
supply. Today the repository holds the bias cell `cgm_bias` (schematic, layout script, bias testbench
and its report in doc/cgm_bias.md), the tool's equation core, which gives the oscillator's start-up
boundary and running frequency (doc/equations.md), the gm/ID tables of nfet_01v8, nfet_01v8_lvt and
pfet_01v8 at every corner (doc/gmid.md), and the sizing of the oscillator core and its amplitude
regulator for 10 MHz with their generated netlist (doc/vdiba_osc.md). Every resistor of the block is
a composite of res_xhigh_po and res_high_po at one ratio k, which the sizing chooses so that the
frequency holds over temperature in silicon (doc/vdiba_osc.md, "Composite resistors"). The osc bench runs that
netlist at every corner and mismatch sample in the sign-off, and the push and ripple benches hold
its frequency to the supply. The leaf cells that the oscillator's layout will be tiled from are
drawn and signed off one by one (doc/leaf_cells.md). The tiler, the phase-noise bench and the later
blocks are not built yet, and signoff/pending lists each of them.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make         # builds the layouts of cgm_bias and the leaf cells, the gm/ID tables, the sizing and its netlist into build/
    make test    # runs the tests, ending with a line "N passed, N failed"

The equation core runs on its own, for example at the paper's values:

    bin/apasizer equation --c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u

`bin/apasizer gmid` rebuilds the gm/ID tables, and `bin/apasizer lookup` reads one device from them,
for example

    bin/apasizer lookup --device nfet_01v8 --corner tt --temp 27 --l 1 --wf 2 --gm-id 12

The sizing runs on its own as

    bin/apasizer size --freq 10e6 --out build/size/vdiba_osc.size --report build/size/report.tcl
    bin/apasizer netlist --size build/size/vdiba_osc.size --out build/netlist/vdiba_osc.spice

and `make install-size` copies both over the committed design/vdiba_osc.size and
netlist/vdiba_osc.spice, which signoff holds to the ones `make` builds. A target the design cannot reach
stops with exit status 2 and names the limit. `make doc` writes the sizing's tables into
doc/vdiba_osc.md, and `tclsh studies/buffer_thd.tcl` the buffer attempts. The studies of the regulator run
after `make size`: studies/regulator_mismatch.tcl and regulator_faults.tcl write their reports beside
themselves, and regulator_thd_sweep.tcl and regulator_idd.tcl print the tables that doc/vdiba_osc.md
quotes. `make crossings` runs the crossing study outside CI: the osc bench's short form at the two
passive corners and six crossings, each as ngspice runs the kit and with res_xhigh_po's temperature
coefficient restored, into studies/crossings.md (`JOBS=N` caps the parallel runs).

`make cells` draws every leaf cell of the unit library into build/layout/cells and writes their
schematics and sign-off entries into build/netlist/cells, which signoff holds the committed
netlist/cells/leaf_cells.spice and signoff/leaf_cells.toml to (`tclsh netlist/cells/generate.tcl`
rewrites both). `tclsh scripts/leaf_table.tcl doc/leaf_cells.md RUN` writes the cell list and the
figures against hand values into doc/leaf_cells.md.

`make characterise` runs the characterisation, also outside CI. Every bench runs at the five
process corners, three supplies and three temperatures, and the osc and bias benches at 60
fixed-seed mismatch samples of tt, ff_cold and fs_cold_high, each as the kit runs and with the
coefficients restored. The report goes to doc/characterisation.md with its plots in
doc/characterisation/. `CHARACTERISE_NETLIST` names the netlist (the schematic by default, the
extracted one once the layout exists), `FORM=full` picks the full decks in place of the short
ones, `JOBS=N` caps the parallel runs and `RUNS=DIR` moves the run folders out of build/runs.
With `RESUME=1` a run already finished with the same deck is read again, not rerun. The
short-form run of 1080 runs took 54 minutes with 6 jobs on this machine (doc/characterisation.md
names the run).

`make signoff` runs the sign-off, `signoff run signoff/vdiba_osc.toml`. Its osc bench
(benches/osc.sp) runs vdiba_osc from enable with 0.5 ns steps to 12.5 us, and
benches/osc_measure.tcl reads each run's waveform and prints start-up, frequency, THD and supply
current. The push bench (benches/push.sp) steps the supply by 100 mV and the ripple bench
(benches/ripple.sp) ripples it at 1 MHz, and benches/supply_measure.tcl prints the change in
frequency for each. CI runs all three through `.ci/run`, which also installs tcllib, patch, pytest,
sympy, numpy and KLayout's Python module, and gives signoff `-D form=_short` so that the benches run
their short forms (benches/*_short.sp, 2 ns steps). `tclsh scripts/osc_table.tcl`, `tclsh scripts/supply_table.tcl` and
`tclsh scripts/osc_plots.tcl` write the bench tables and plots of doc/vdiba_osc.md from a sign-off run.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| Magic 8.3 | layout, extraction |
| netgen, KLayout | LVS and DRC, through signoff |
| tclsh 8.6 with tcllib | the tool, its tests (tcltest) and the layout script |
| signoff | the project's sign-off |
| SKY130 PDK (sky130A) in $PDK_ROOT | models and the Magic technology |

`signoff` is a tool the project needs and does not ship. Its last line is the verdict, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

Python with sympy, numpy and pytest is used only for cross-checks, which `make test` runs after the
tcltest files. CI installs the three from PyPI, and every package the specification names is served,
so none is replaced.

## Layout of the repository

| Path | Holds |
|---|---|
| netlist/ | schematics: cgm_bias.spice is hand-written, vdiba_osc.spice is generated by `bin/apasizer netlist`, cells/leaf_cells.spice by cells/generate.tcl |
| layout/ | Magic Tcl scripts that draw the layouts, and in cells/ the leaf cells' plan, drawing, extraction and KLayout geometry scripts |
| benches/ | testbenches that signoff runs, and their post scripts |
| bin/apasizer | the command-line front end |
| lib/apasizer/ | the Tcl package: the equation core, the gm/ID tables, the sizing, the netlist generator, waveform figures, ngspice runs, the headroom check and generated doc sections; leaf.tcl holds the leaf cells' read-back, ring check and figures |
| design/ | the unit library (the lengths and finger widths the leaf cells offer, passive_units.tcl for resistor segments and MIM units) and the generated sizing vdiba_osc.size |
| scripts/ | generators of committed reports |
| studies/ | short studies cited in the design review |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | tcltest files, pytest cross-checks in tests/python/, test inputs in tests/cases/ and deliberate test bugs in tests/faults/ |
| doc/ | design notes and the review table |
