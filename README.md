# kerf-tune

kerf-tune sizes a duty-cycled three-stage ring oscillator for an IR-UWB pulse generator on SKY130 at 1.8 V, and carries the signed-off block that it sizes, `uwb_ring`. The ring's frequency sets the centre of the pulse spectrum, and a PMOS across each ring inverter, with its gate on VCTRL, tunes it. The tool is Tcl: tclsh drives ngspice 45 in batch, xschem 3.4 and Magic 8.3, on the kit's `sky130_fd_pr` devices.

## Running it

You need the machine's EDA tools on PATH (ngspice, xschem, magic, netgen, klayout), the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. Two commands do everything from a fresh clone:

| command | what it does |
| --- | --- |
| `make` | emits the schematic and netlist, builds the layout, and runs `signoff run signoff/uwb_ring.toml` |
| `make test` | emits the netlist and runs the tcltest suites, ending with a line `N passed, N failed` |

The smaller targets are `make netlist`, `make layout` and `make signoff`. `.ci/run` is what CI runs: it installs missing system packages, builds the netlist and the layout from source, runs `make test` and `signoff run` whole, and prints `signoff/pending` with the time of each step.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC and LVS, extracts the layout, and runs the benches under `benches/` on the extracted netlist at every corner of the specification. Only its last line, `SIGNOFF PASS`, means the block is signed off. While a row is still unmet, `signoff run` ends with `SIGNOFF OPEN` and the row stands in `signoff/pending` with its reason. The limits are in `signoff/uwb_ring.limits.toml`, a committed copy of the locked limits file, which must never be edited.

## Layout of the repository

| path | contents |
| --- | --- |
| `bin/kerf`, `lib/kerf/` | the tool: `kerf emit` writes the schematic and symbol, `kerf paths` gives driver-to-gate resistances of the ring nodes in an extracted netlist; characterisation and sizing follow |
| `variants/` | the topology of each variant, as a Tcl dict |
| `designs/` | sizes files, and `designs/winner`, which names the variant that is laid out |
| `xschem/` | schematic and symbol, written by `bin/kerf emit` and committed |
| `benches/` | ngspice testbenches (`tune`, `off`, `release`) and the hand-calculation deck (`make hand`) |
| `perf/` | scripts run outside CI: size sweeps in their own copies (`sweep.tcl`), extraction loss by resistor group (`loss.tcl`), burst start with the reset drain opened (`start_spread.tcl`), and layout trials kept as patches (`trials/`) |
| `layout/` | the Magic script that draws the block |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | tcltest suites, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the block's user guide and the design review table |

## Packages

No package named in the request has been replaced. ngspice, xschem, Magic, netgen, KLayout and tcllib are installed on the machine. CACE, which the datasheets will use, is served from PyPI and is not installed yet.
