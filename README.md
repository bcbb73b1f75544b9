# apasizer

apasizer is a Tcl sizing tool that turns a target frequency into a laid-out, signed-off sinusoidal
oscillator on SKY130. The first block is the single-VDIBA voltage-mode oscillator of "VDIBA-Based
Fractional-Order Oscillator Design" (Section II.B), biased by a constant-gm cell and run from one 1.8 V
supply. Today the repository holds the bias cell `cgm_bias` (schematic, layout script, bias testbench
and its report in doc/cgm_bias.md), the tool's equation core, which gives the oscillator's start-up
boundary and running frequency (doc/equations.md), and the gm/ID tables of nfet_01v8 and pfet_01v8 at
every corner (doc/gmid.md). The oscillator itself, the rest of the sizing tool and the later blocks are
not built yet, and signoff/pending lists each of them.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make         # builds the layout of cgm_bias and the gm/ID tables into build/
    make test    # runs the tests, ending with a line "N passed, N failed"

The equation core runs on its own, for example at the paper's values:

    bin/apasizer equation --c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u

`bin/apasizer gmid` rebuilds the gm/ID tables, and `bin/apasizer lookup` reads one device from them,
for example

    bin/apasizer lookup --device nfet_01v8 --corner tt --temp 27 --l 1 --wf 2 --gm-id 12

`make signoff` runs the sign-off, `signoff run signoff/vdiba_osc.toml`. CI runs all three through
`.ci/run`, which also installs tcllib, patch, pytest, sympy and numpy.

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
| netlist/ | schematics (hand-written SPICE) |
| layout/ | Magic Tcl scripts that draw the layouts |
| benches/ | testbenches that signoff runs |
| bin/apasizer | the command-line front end |
| lib/apasizer/ | the Tcl package: the equation core, the gm/ID tables, ngspice runs, the headroom check and generated doc sections |
| design/ | the unit library (the lengths and finger widths the leaf cells offer) |
| scripts/ | generators of committed reports |
| studies/ | short studies cited in the design review |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | tcltest files, pytest cross-checks in tests/python/, test inputs in tests/cases/ and deliberate test bugs in tests/faults/ |
| doc/ | design notes and the review table |
