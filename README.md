# llasize

llasize sizes analog blocks from measured device data, draws them in layout and hands them to the kit sign-off. The first block is a double-tail latched comparator (`dtc`), and an 8-bit R-2R ladder follows. One topology and one flow serve two open PDKs, SKY130 and IHP SG13G2.

Sizing reads the characterisation tables in `data/` and the locked specification in `specs/`, and writes the sizing file, schematic, netlist and testbenches into `designs/<block>_<kit>/`. The layout is generated from the sizing file into `build/`, and the installed `signoff` command judges the result against the locked limits in `signoff/`.

## Getting started

Two commands, run from the project root, do all the set-up on a fresh machine. The first signs off the SKY130 comparator:

```
make signoff KIT=sky130 BLOCK=dtc
```

It creates `.venv` when it is missing, builds the views and the layout, and runs `signoff run signoff/dtc_sky130.toml`. A block is signed off only when the last line of that run is `SIGNOFF PASS`. The report is written to `build/signoff/dtc_sky130/report.json`, and every item that is not met yet is listed in `signoff/pending`. A row whose reason starts with `out_of_reach:` holds a figure that analysis and three recorded attempts found out of reach; it stays unmet and printed, with the best figure reached. Without `KIT` and `BLOCK`, every config under `signoff/` is run.

The second runs the unit tests with `pytest`:

```
make test
```

## Requirements

The following tools must be installed and on your `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every block, the only judge of the result |
| `ngspice` | characterisation, testbenches and the unit tests |
| `magic`, `netgen`, `klayout` | device generators, DRC, extraction and LVS |
| `xschem` | schematics and netlist export |

`PDK_ROOT` must point at the folder that holds `sky130A` and `ihp-sg13g2`. Python 3.11 with `venv` is needed, and the make targets install the Python packages into `.venv`.

## Commands

| Command | What it does |
|---|---|
| `llasize characterise --kit KIT` | characterises the kit's devices into `data/<kit>/`: gm/ID and on-resistance tables at every locked corner, Pelgrom tables and a plot per device (`--jobs N` Dask workers, default the number of cores; `--samples N` mismatch pairs per geometry, default 40); with `--check` it reruns one gm/ID corner and one mismatch geometry and fails on any value that differs from the committed tables |
| `llasize comparator --kit KIT --spec FILE` | sizes the comparator and writes its views |
| `llasize comparator --kit KIT --render SIZING` | renders every view from a given sizing file, without searching |
| `llasize ladder --kit KIT --bits 8 --r 50k` | sizes the R-2R ladder |
| `llasize signoff --kit KIT --block BLOCK` | builds what is missing and signs off one block, with the exit status of `signoff` |
| `llasize sar --kit KIT` | runs the histogram test of the behavioural 8-bit SAR loop |

The comparator's studies run as Python modules from the project root. Each prints what it ran and its figures.

| Module | What it does |
|---|---|
| `python3 -m llasize.comparator.first_order` | first-order supply current, decision time, noise and, with `--offset`, offset of every matched pair at the typical corner, with the preamp gain where the latch takes over |
| `python3 -m llasize.comparator.split` | offset sensitivity of each matched pair, from a known threshold shift on the schematic |
| `python3 -m llasize.comparator.cost` | processor seconds per offset sample |
| `python3 -m llasize.comparator.offset_report` | table and histogram of the offset samples of a sign-off run |
| `python3 -m llasize.comparator.noise --corner CORNER` | the noise bench outside `signoff`, on the schematic or `--netlist` |
| `python3 -m llasize.comparator.noise_report` | table and S-curves of the noise runs of a sign-off run |
| `python3 -m llasize.comparator.wiring_sensitivity` | decision time at ss_cold and supply current at ff_hot per fF added on each internal net |
| `python3 -m llasize.comparator.sample_order --netlist NETLIST` | offset without mismatch, and offset sigma over the sign-off seeds with the netlist's devices in their own order and reversed |
| `python3 -m llasize.comparator.studies.variants` | measures the design variants of `designs/dtc_sky130/variants/study.toml` on their schematics with the committed layout's wiring added as capacitors: offset sigma at vcm 1.35 V, VDD/2 and VDD, decision time and supply current at every corner, with ideal input sources and through the 50 kΩ source (`--no-source` leaves the latter out), noise at ff_hot, the sum of W·L and the first-order offset beside them; `--render` writes each variant's sizing file and cell views into a folder of its name there, `--record` adds each variant's change, aim and expectation, and `--results FILE` prints the tables of an earlier run |

The characterisation decks run on a Dask cluster. By default a local cluster of `--jobs` workers is started for the command, and when `LLASIZE_SCHEDULER` holds the address of a running Dask scheduler the decks are spread over its workers instead, which must see the project folder at the same path. `doc/characterisation.md` gives the coefficients and how they were measured, and `python3 -m llasize.characterise.crosscheck --kit KIT` predicts sigma(dVGS) of one wide and one narrow pair per transistor and sigma(dR/R) of one resistor geometry each from the tables, and measures them directly on seeds that the fit did not use.

The layout's studies and reports run the same way.

| Module | What it does |
|---|---|
| `python3 -m llasize.layout.wiring --design DESIGN` | wiring capacitance of each net, the imbalance of each differential pair, its largest coupling imbalance to a signal net and the path resistance of every matched terminal against its mirror's, from the netlist that `signoff run` extracted |
| `python3 -m llasize.layout.wire_fit --kit KIT --block BLOCK` | capacitance per um of each kind of wire, fitted to a spread of extracted floorplans, and each net's part inside the device cells; it overwrites the build and the sign-off folder while it runs |
| `python3 -m llasize.layout.studies.balance --jobs N` | draws and extracts each sizing of `llasize/layout/studies/balance.toml` in a folder of its own under `build/balance/`, and prints its offset without mismatch at each corner and range end, its decisions at 1 mV, the threshold-shift sensitivity of each matched pair against the wiring estimate, the ratio of the 80-sample offset sigmas at VDD, and its wiring and resistance balance; `--parasitics` gives the latch sensitivities with groups of parasitics removed, and `--per-ohm 20` the offset per ohm in series with each matched terminal of the schematic |
| `python3 -m llasize.layout.picture --kit KIT --gds GDS --out PNG` | a picture of a built layout, drawn by KLayout with the kit's layer colours |

A command whose part is not built yet exits with status 3 and names its row in `signoff/pending`. A kit that is not installed on your machine is refused with the list of kits that are.

| Make target | What it does |
|---|---|
| `make setup` | creates `.venv` and installs llasize with its test extras |
| `make all` | renders the views and builds the layout of `KIT` and `BLOCK` (default `sky130` and `dtc`) |
| `make characterise` | runs `llasize characterise` for `KIT` |
| `make check-characterise` | reruns one gm/ID corner and one mismatch geometry of each kit and compares them with `data/` (CI runs it after the unit tests) |
| `make check` | runs the project's own checks on what the last `signoff run` built: the wiring report of the comparator, which fails on a missing or unreadable netlist, a pair whose wiring differs by more than 0.1 fF, a pair whose coupling to any signal net differs from its mirror's by more than 0.01 fF, or a matched terminal whose path resistance differs from its mirror's by more than 0.25 Ω |
| `make picture` | draws `doc/BLOCK_KIT_layout.png` from the built layout |
| `make mc-full` | runs the offset rows of the SKY130 comparator with 300 mismatch samples, outside CI (about four processor hours) |
| `make lock` | copies the locked specs and limits from `../shared/lock` |
| `make clean` | removes `build/` |

## Documents

`doc/dtc_sky130.md` is the datasheet of the SKY130 comparator, with its first-order calculation and the figures of its last sign-off run. `doc/design_review.md` lists the findings of the design review and the test or run that covers each, and `tests/misses.md` lists the test cases that fail and stay in.
