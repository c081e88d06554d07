# kerf-tune

kerf-tune sizes a duty-cycled three-stage ring oscillator for an IR-UWB pulse generator on SKY130 at 1.8 V, and carries the signed-off block that it sizes, `uwb_ring`. The ring's frequency sets the centre of the pulse spectrum, and a PMOS across each ring inverter, with its gate on VCTRL, tunes it. The tool is Tcl: tclsh drives ngspice 45 in batch, xschem 3.4 and Magic 8.3, on the kit's `sky130_fd_pr` devices.

## Running it

You need the machine's EDA tools on PATH (ngspice, xschem, magic, netgen, klayout, openvaf), the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. Two commands do everything from a fresh clone:

| command | what it does |
| --- | --- |
| `make` | installs the missing system packages (`bin/install-packages`), sizes every variant, ranks them, emits the schematics and netlists, builds the layout and extracts it at each corner's own wiring, runs `signoff run signoff/uwb_ring.toml`, and writes the datasheet of every variant |
| `make test` | installs the missing system packages, characterises the devices, emits the netlists, installs CACE and checks that it starts, and runs the tcltest suites, ending with a line `N passed, N failed`, followed by the count of listed misses (`tests/misses`), which are printed but do not fail the run |

The smaller targets are `make characterise`, `make size`, `make size-winner`, `make size-pump`, `make rank`, `make netlist`, `make layout`, `make extract`, `make loss`, `make loss-nominal`, `make signoff`, `make model`, `make model-fit`, `make model-compare`, `make cace`, `make datasheets` and `make vctrl`, which runs the VCTRL pin bench on the extracted block at every corner and at ff 85 C. `make size` runs `kerf size` for the five variants (plain, inverter_pmos, inverter_resistor, buffer_resistor and buffer_pmos), stops if the winner misses a row and leaves another variant's miss to the ranking, copies the variant named in `designs/winner` to `designs/uwb_ring.sizes`, from which the schematic, the netlist and the layout of the block are built, and then sizes the charge pump (`make size-pump`, `designs/charge_pump.sizes`) against the block's netlist on its hold node. `make rank` writes `doc/ranking.md` and `designs/winner`. `make datasheets` writes `datasheets/VARIANT.yaml` and `doc/datasheets/VARIANT.md` for every variant; the winner's page takes the extracted figures of the last `make signoff`, so run that first. `make cace` installs CACE into `build/cace` and checks that it starts: where `build/cace/bin/cace --version` fails, it prints cace's last error line and exits 1, so `make datasheets` stops there. Where CACE does not install at all, `kerf datasheet` runs plain ngspice decks and says so on the page. `make layout` writes the GDS and the LEF (`build/lef/uwb_ring.lef`, committed as `views/uwb_ring.lef`). `make extract` runs `kerf extract` on the GDS, and `make signoff` runs it first. `make size`, `make size-winner` and `make rank` size against `designs/extraction_loss.tcl` (the Makefile's `SIZING_LOSS`), the loss at each corner's own wiring. `make loss` measures it on the block as built (the tune and burst benches on the schematic and the wiring bench on the corner extractions) and `make loss-nominal` writes `designs/extraction_loss_nominal.tcl` from signoff's own runs on nominal wiring; CI runs neither, so after a change to the block you run `make loss` and then `make size` again. `make model` compiles the Verilog-A model `views/uwb_ring.va` with openvaf into `build/model/uwb_ring.osdi`; `make model-fit` writes its tables from the last `make signoff`, and `make model-compare` compares it with the extracted block. `.ci/run` is what CI runs: it installs missing system packages and CACE, sizes and ranks the variants, builds the netlists and the layout from source, extracts the layout at each corner's wiring, runs `make test` and `signoff run` whole, fits the model and compares it with the extracted block, writes the datasheets, checks the burst energy with `kerf energy`, and prints `signoff/pending` with the time of each step and of each fault's build and command. It fails when the build changes a committed sizes file, schematic, the ranking, the winner, the model's tables or a datasheet.

## Sizing

| command | what it does |
| --- | --- |
| `bin/kerf characterise --corner NAME` | measures drive current, gate and drain capacitance, threshold and effective mobility of nfet_01v8 and pfet_01v8 at L = 0.15 and 0.18 um, and the resistance and capacitance of res_high_po bodies of 0.35, 0.69 and 1.41 um, in one ngspice run, and caches them in `build/char/NAME.tcl` (`--corner all` for every corner of the limits file) |
| `bin/kerf size VARIANT` | sizes a variant from the delay equations, refines the feedback fraction and the ring width scale in ngspice against the binding points, checks the chosen point at every corner with the burst and off benches as well, and writes `designs/VARIANT.sizes`; it exits 1 with a line naming each missed row when the design misses one, and prints a row that looks out of reach with its target and best figure |
| `bin/kerf size charge_pump` | sizes the tuning charge pump's hold capacitor and bias resistor from the step and droop equations, with DC runs for the reference gate and the hold leakage, refines the bias resistor in at most three step runs at ff, and writes `designs/charge_pump.sizes` (`doc/sizing.md`, "Charge pump") |
| `bin/kerf vpp VARIANT` | runs the variant's netlist from `make netlist` at every corner with the feedback on, and exits 1 with "ring Vpp under the floor" when the ring's Vpp at any corner is under the specification's 0.9 V floor; it is the check of the feedback_resistor_short fault |
| `bin/kerf extract` | extracts `build/gds/uwb_ring.gds` with `layout/extract.tcl` in Magic at the style of each corner's res and cap (hrhc at ss, lrlc at ff, nominal elsewhere), a lumped and a resistive run each, and writes `build/extract/STYLE/uwb_ring.spice` with the resistive run's resistors and the lumped run's capacitances, so coupling counts once |
| `bin/kerf wiring` | the `wiring` bench, run by `signoff` at every corner: the tune and burst benches on the corner's extraction from `kerf extract`, after checking its nominal extraction against signoff's netlist |
| `bin/kerf loss` | writes `designs/extraction_loss.tcl` from the tune and burst benches on the schematic and the wiring bench on the corner extractions, with the scale of the design measured, for `kerf size` |
| `bin/kerf predict` | the `predict` bench: the equations' frequency against ngspice on the extracted block, run by `signoff` |
| `bin/kerf rank` | simulates every variant's sizes at schematic level at every corner, orders the variants against the binding rows and writes `doc/ranking.md` and `designs/winner` |
| `bin/kerf datasheet VARIANT` | writes the variant's CACE characterisation file, runs it with CACE from `build/cace` (or plain ngspice decks with `--plain 1`, or where CACE is missing, which it says), and writes `doc/datasheets/VARIANT.md` with two plots |
| `bin/kerf model` | fits the tables of the Verilog-A model (`views/uwb_ring_fit.va`) to the tt runs of the tune, burst and off benches of the last `signoff run`, and compiles the model; with `--compare` it runs `benches/model.sp` on the model and on the extracted block and prints their agreement at VCTRL = 0 V, VDD/2 and VDD |
| `bin/kerf energy` | compares the burst bench's energy_pj with C VDD^2 per cycle times the cycles of a burst, with C from the extracted netlist, the characterisation and the 100 fF load; CI runs it on the tt run of `signoff run` |

The equations, the refinement, the ranking and the datasheets are described in `doc/sizing.md`; the ranking itself is `doc/ranking.md`, and each variant's datasheet is `doc/datasheets/VARIANT.md`.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC and LVS, extracts the layout, and runs the benches under `benches/` on the extracted netlist at every corner of the specification. Only its last line, `SIGNOFF PASS`, means the block is signed off. While a row is still unmet, `signoff run` ends with `SIGNOFF OPEN` and the row stands in `signoff/pending` with its reason. signoff extracts the wiring at nominal R and C for every corner, so the `wiring` bench of `signoff/uwb_ring.toml` runs the tune and burst benches on the project's own extraction at each corner's R and C, and the rows ending in `_wiring` hold its figures at the binding limits, in place of signoff's own rows at those corners. The limits are in `signoff/uwb_ring.limits.toml`, a committed copy of the locked limits file, which must never be edited.

## Layout of the repository

| path | contents |
| --- | --- |
| `bin/kerf`, `lib/kerf/` | the tool: characterisation, delay equations, sizing and refinement, `kerf emit` for schematics and symbols, `kerf paths` for driver-to-gate resistances of the ring nodes in an extracted netlist |
| `bin/install-packages` | installs the Debian packages that `make`, `make test` and CI need, where they are missing (see "Packages") |
| `variants/` | the topology of each variant, as a Tcl dict: devices, stages, feedback paths, lengths and the devices of fixed size; `charge_pump.tcl` is the charge pump's |
| `designs/` | sizes files written by `kerf size`, the extraction loss at each corner's own wiring (`extraction_loss.tcl`) and on nominal wiring (`extraction_loss_nominal.tcl`), and `designs/winner`, written by `kerf rank`, which names the variant that is laid out |
| `datasheets/` | CACE characterisation files and their templates, written by `kerf datasheet`, and the pinned CACE version (`requirements.txt`) |
| `xschem/` | schematics and symbols of the block, of each sized variant and of the charge pump, written by `bin/kerf emit` and committed |
| `benches/` | ngspice testbenches (`tune`, `off`, `release`, `burst`, `mc`, `vctrl`, and `pump` for the charge pump), which signoff, the ranking and the datasheets run; the `predict` bench is `bin/kerf predict`; `model.sp` runs the model and the extracted block for `kerf model --compare` |
| `views/` | the block's LEF abstract (`uwb_ring.lef`), its Verilog-A model (`uwb_ring.va`) with the tables that `kerf model` writes (`uwb_ring_fit.va`), and the model as a subcircuit for ngspice (`uwb_ring_model.spice`); the symbol is in `xschem/` |
| `perf/` | scripts run outside CI: the Nelder-Mead baseline against `kerf size` (`baseline.tcl`), size sweeps in their own copies, with views of the schematic, signoff's extraction and the hrhc wiring at ss (`sweep.tcl`), `kerf size` on edited specifications (`specs.tcl`), the tapered buffer's input share and edge budget against f0, OUT swing, energy and first crossing (`buffer_taper.tcl`), extraction loss by resistor group (`loss.tcl`) and by layer of the tech file and by net (`loss_layers.tcl`), f0 at ss at each of Magic's extraction styles (`rc_styles.tcl`), burst start with the reset drain opened (`start_spread.tcl`), and trials of the layout, the buffer, stage 1 and the stage ratio kept as patches and notes (`trials/`) |
| `layout/` | the Magic scripts that draw the block and write its GDS and LEF (`uwb_ring.tcl`), and that extract it at one style (`extract.tcl`, run by `kerf extract`) |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | tcltest suites, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the block's user guide, the sizing report, the ranking (`ranking.md`), the datasheets (`datasheets/`) and the design review table |

## Packages

No package named in the request has been replaced. ngspice, xschem, Magic, netgen, KLayout and OpenVAF (openvaf, which compiles the Verilog-A model) are installed on the machine. CACE 2.13.0 comes from PyPI into a virtual environment under `build/cace` (`make cace`, pinned in `datasheets/requirements.txt`).

`bin/install-packages`, which `make`, `make test` and `.ci/run` call first, installs these Debian packages with apt-get where they are missing, and stops if one is still missing afterwards. It needs root only to install; run as another user, or with `--check`, it names the missing packages and exits 1.

| package | why |
| --- | --- |
| python3-venv | `make cace` builds CACE's virtual environment with `python3 -m venv` |
| python3-tk | CACE 2.13 loads matplotlib's TkAgg backend when it starts, so without tkinter `cace --version` ends with "No module named 'tkinter'" |
| tcllib | `csv` reads signoff's values for the datasheets, `json` its report for the fault times, and `math::optimize` runs the baseline script |
| gnuplot-nox | draws the datasheet plots |
| fonts-dejavu-core | the plots name DejaVu Sans, and another font changes the committed PNG files |
| tcl, make | the tool and the build |
| patch | `tests/size.test` applies the mobility_swap patch to a copy |
| rsync | copies the locked limits file and pending list into `signoff/` when the lock changes |

python3-tk gives tkinter to Debian's own python3. Where `python3` on PATH is another build without tkinter, the install step stops with that name, and you need a python3 with tkinter first on PATH.
