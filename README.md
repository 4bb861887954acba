# rebar-cells

rebar-cells is a Magic Tcl library that tiles hand-drawn leaf cells into matched device structures on the IHP SG13G2 3.3 V devices (sg13_hv_nmos and its kin). Its proving design is sink4, a four-channel 2 mA triode-mirror current sink for LED and sensor-excitation channels.

The leaves are drawn in Magic and kept under `mag/leaf/`. The Tcl package in `lib/rebar/` works out each tiled cell from its entry in a size table (`cells/*.cells`), tiles the leaves into a layout and writes the cell's LVS netlist from the same entry, never from the layout. The library manual is `doc/rebar.rst`.

The sink's netlist is the hand-written `sink4/sink4.spice` joined with the library cells listed in `sink4/sink4.cells`, and its testbenches are under `bench/sink4/`. Its design manual is `doc/sink4.rst`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout (`build/mag/`) and LVS netlist (`build/spice/`) of the library's tables and of the sink's table `sink4/sink4.cells` from source, the sink's netlist `build/spice/sink4.spice`, the amplifier and bias blocks laid out by `sink4/amp.tcl` and `sink4/bias.tcl` (`build/amp/`, `build/bias/`), and the whole sink laid out by `sink4/layout.tcl` (`build/layout/mag/sink4.mag`) |
| `make test` | builds everything, then runs the project's tests, the layout check (`make check-layout`), the latch-up check (`make check-latchup`), the short sizing study, the sign-off, `signoff run signoff/rebar.toml` and then `signoff run signoff/sink4.toml`, the ratio cross-check of that sign-off (`make cross-check`) and the second loop reading of channel 1 on its extracted netlist (`make loop-second`), each as a stage whose wall and CPU time go to `build/stages/times` |
| `make check-latchup` | writes the GDS of every library cell, of the amplifier and bias blocks and of the whole sink with Magic (`build/latchup/gds/`) and checks that every part of their N+ active in PWell lies within 20 um of a substrate tie, as the latch-up rule LU.b is written (`build/latchup/report.txt`) |
| `make study` | reruns the sizing study of the sink (`doc/sink4_sizing.rst`) |
| `tclsh study/first_op.tcl` | runs the trim's first operating point at the 27 corner points on the last extraction and on shuffled copies of it (`study/results/first_op.txt`), outside CI, and is rerun whenever the layout or the bias changes |
| `tclsh study/loop_sweep.tcl` | runs the loop bench with its windowed sweep and with the full sweep on the netlist and headers of the last sign-off run, and compares every margin (`study/results/loop_sweep.txt`), outside CI |
| `tclsh study/crossings.tcl` | runs the sink's benches at the corner crossings through `signoff sim` (`study/results/crossings.txt`), outside CI |

On a fresh machine `bash .ci/run` installs the packages the project uses and then calls `make test`. It prints the stage table (`.ci/stage_table.tcl`) with an estimate of the run's time on two cores (serial stages whole, the simulations that signoff runs side by side over two cores) set against the specification's 60 minutes and the 45-minute target for a run alone, the open rows of `signoff/pending` and the known misses of `tests/misses`.

## Tools

The project needs Magic, ngspice, KLayout, netgen, tclsh with tcllib, Debian's python3 with its python3-numpy package (the Makefile passes `/usr/bin/python3` to the study as `PYTHON`), the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command of this machine. `signoff run` judges the built cells against the locked specification in `signoff/*.limits.toml`. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built, which CI prints at every run together with `tests/misses`.
