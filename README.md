# Plecta

Plecta is a library of parameterised SKY130 layout primitives, written in Tcl for Magic 8.3,
and the sampling front end built only from it. Each generator draws one cell from key=value
parameters and writes, from the same parameter set, the layout (Magic and GDS), an xschem
symbol, a LEF abstract and the SPICE subcircuit that serves as its LVS schematic. The library
holds common-centroid MiM arrays with dummy rings, nfet/pfet switch pairs and current mirrors
with end dummies, common-centroid res_xhigh_po arrays, and p-tap and deep-n-well guard rings
drawn around a content cell, whose closure `make check-rings` checks. The blocks
are a differential bootstrapped track-and-hold (10 MS/s, 1.8 V, 2 pF per side) and the charge
front end of a capacitive-sensor readout.

## 1. Tools

The tools below must be on PATH. The kit is sky130A under $PDK_ROOT (default /opt/pdk).

| Tool | Version | Use |
|---|---|---|
| Magic | 8.3 | generators, extraction for the tests |
| xschem | 3.4 | schematics and symbols |
| ngspice | 45 | benches |
| tclsh | 8.6 with tcllib | tests, own checks, sizing code |
| OpenVAF | installed | the behavioural model |
| KLayout, netgen | installed | run by signoff only |
| signoff | installed | the project's sign-off: DRC, LVS, extraction, LEF, specification rows, faults, committed views, lock |

## 2. Use

Two commands set the project up and test it:

    make          # every view and GDS, the track-and-hold's netlist and layout, and its model, under build/
    make test     # every test suite and the CI sign-off runs

`make test` prints the open items of signoff/pending and ends with one line "N passed,
M failed". Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything failing is on the pending list, which is not a sign-off.

`make model` compiles the track-and-hold's behavioural model, models/plecta_th.va, with
OpenVAF into build/osdi/plecta_th.osdi. Its parameter sets, models/plecta_th_params.va, are
written by `make fit`, which runs the fitting benches (benches/fit_*.sp) on the
capacitance-only extraction at the three CI corners with `signoff sim`; commit what it writes.
`make check-model`, which `make test` also runs after the sign-off run, holds the model's THD,
pedestal and noise against the extracted block's (checks/model_agreement.tcl).

`make sizing` recomputes the device figures with ngspice, the block sizes (blocks/th/sizes.tcl,
blocks/cfe/sizes.tcl) and doc/sizing.rst; commit what it writes.

`make th` draws the library cells that blocks/th/sizes.tcl names, writes the track-and-hold's
schematic and symbol (blocks/th/plecta_th.sch and .sym) from the sizes with
blocks/th/schematic.tcl, and netlists it with xschem in batch (build/th/plecta_th.spice, its
LVS schematic). It then writes the stress bench from that netlist and lays the block out with
blocks/th/layout.tcl, which places the library cells and wires them with the grid router of
blocks/route.tcl (build/mag/plecta_th.mag, build/gds/plecta_th.gds and build/th/plecta_th.lef).
The subcircuit's ports are vinp, vinn, voutp, voutn, clk, vdd and vss in that order, so a bench
places the block as `xdut vinp vinn voutp voutn clk vdd vss plecta_th`. The bench includes
build/th/plecta_th_bench.spice, which loads the netlist after the library cells' SPICE views,
and loads the kit's models at its own corner.

After a generator or sizing change, `make views` copies the fresh symbols, LEF and SPICE views to
views/, and the track-and-hold's schematic, symbol, LEF and stress bench to blocks/th and
benches, where they are committed. `make lock` copies the locked limits into signoff/.
`make check-rings` checks every library cell with a ring and the track-and-hold's layout, which
it follows into each cell that the block places.

signoff extracts the track-and-hold with capacitance only in CI (signoff/plecta_th.toml,
parasitics c). Magic's rc extraction, which the specification names, gives a netlist whose
decks run six to thirteen times longer, so `make signoff-rc` runs the same rows on it outside
CI, as the run plecta_th-rc in build/signoff/plecta_th-rc (77 minutes on six cores);
signoff/pending records this (plecta:rc_extraction) and the noise row that the rc run misses
(plecta_th-rc:spec:noise). signoff gives a goal only
the figures that a row reads, so `make test` reads the junction goal from the stress runs
(checks/stress_junction.tcl). `make test` also runs the project's own checks on the figures of
the same signoff run (checks/noise_band.tcl, the sampled noise against the hold node's kT/C)
and, after `signoff sim signoff/plecta_th.toml tnoise --schematic` (signoff run leaves out a
bench that no row uses), on the transient-noise bench (checks/tnoise.tcl). An own check that
misses while its row stands in signoff/pending is reported as open; one that is met while its
row still stands there fails. Test cases that fail and are kept, with their cause, are listed
in tests/misses.

`make characterise` runs the track-and-hold over the full grid outside CI
(signoff/plecta_th_pvt.toml: the nine locked corners, each at −40, 27 and 125 °C and 1.62,
1.8 and 1.98 V, on the capacitance-only extraction; about 40 minutes on eight cores), reads
the junction goal from its stress runs, runs the feedthrough bench at the corner crossings
(`make crossings`), types the grid's table into doc/plecta_th_grid.rst with
doc/th_grid.tcl and draws doc/plecta_th_grid.svg with doc/th_grid_plot.tcl. `tclsh tests/all.tcl -suites FOLDER` runs only the suites of one folder
against that folder's misses file, without the sign-off runs; tests/runner.test uses it on the
small suites of tests/cases/runner.

## 3. Documents

doc/prims.rst describes the generators and the figures of their signed-off instances.
doc/plecta_th.rst is the track-and-hold's datasheet; its plot of the layout is drawn by
doc/layout_plot.py (`$PYTHON_EXE doc/layout_plot.py build/gds/plecta_th.gds
doc/plecta_th_layout.png`).
doc/design_review.rst lists the faults found in the plan and what covers each.
doc/sizing.rst prints the lecture's relations beside the slide values and the block sizes
with their budgets.
