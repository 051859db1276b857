# hapuf

hapuf is a SKY130 standard-cell library for device identity. Its core is the
reduced clock-swing flip-flop (RCSFF) of "Low-power High-speed LSI Circuits &
Technology", section 2.1.7.1 b): a current-latch sense-amplifier master, a
NAND RS slave and the normally-on bypass N2, 20 transistors of which only
three see the clock. The same latch gives a PUF bit (sapuf) and a random bit
(rndbit), and a type-A driver makes the reduced-swing clock. The cells abut
sky130_fd_sc_hd: 2.72 um rows on the unithd site, met1 rails, pins on li1.

## Commands

    make          # builds the library: layouts, LEF, CDL, generated texts, extraction, Vth' study, Liberty and Verilog
    make check    # builds, routes the readout block, signs off with `signoff run` and runs the tests

`make check` prints the wall time of each stage; it characterises while the
block is routed, and runs the tests while signoff runs. CI runs it through `.ci/run`
on an empty HOME. After a change to a cell or its characterisation, `make views`
copies the LEF and CDL that `make cells` wrote and the Liberty and Verilog that
`make char` wrote under build/ into lef/, cdl/, lib/ and verilog/, which are
committed. `make block`, a stage of `make check`, places
and routes the readout block with OpenROAD-flow-scripts under build/block,
then simulates the routed netlist and times it with OpenSTA (doc/block.rst).
`make puf-misses` prints the PUF bench's miss lists from the last signoff run
(CI prints them after `make check`), and `make puf-stack` runs the PUF bench on
sapuf_1 with both NAND stack orders on seeds that signoff does not use
(doc/puf.rst); it is not part of `make check`.

## Tools

The build needs the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic, ngspice,
netgen, KLayout, tclsh 8.6 with tcllib, Python 3 with its venv module,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys,
Icarus Verilog, and the `signoff` command, which is the project's sign-off. `make check` puts
pytest into a virtual environment under build/ from PyPI. Only a run of
`signoff run signoff/hapuf.toml` whose last line is `SIGNOFF PASS` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| gen/ | Magic Tcl generator: cell table, row template, device helpers, one file per family, sizes table |
| netlists/ | schematic (CDL) templates, written apart from the layout |
| char/ | characterisation in Tcl: ngspice runs of the extracted cells, Liberty and Verilog writers |
| studies/ | ngspice studies beside the library (Vth' and vclk, the rcsff_1 slow-corner study, model bins, driver drive, sapuf_1's stack orders) and the CDL, mirror and LEF checks that the tests run |
| benches/ | testbenches of the specification rows and the generators of the capture and PUF decks |
| block/ | the readout block: structural netlist, flow configuration and hooks, reduced-swing net check |
| signoff/ | signoff configuration, specification limits and the pending list |
| lef/, cdl/, lib/, verilog/ | committed views, compared with their rebuilt copies by signoff |
| doc/ | design notes, the specification table, the design review and CI budget |
| tests/ | pytest; tests/cases/ holds inputs we wrote, and tests/fixtures/ would hold files taken from elsewhere (a kit's or a tool's output kept as a test input); it is empty until a test needs one |

Built files (GDS, .mag, extracted netlists, logs) go to build/ and are never
committed.
