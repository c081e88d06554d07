# uwb_ring

`uwb_ring` is the switched three-stage ring oscillator of the IR-UWB pulse generator, with its enable logic and a four-stage tapered output buffer, in the inverter_pmos variant. A PMOS across each ring inverter, with its gate on VCTRL, tunes the frequency: at VCTRL = 0 V the feedback is strongest, the swing is smallest and the ring runs fastest. Every device is a `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` drawn by the project, and the block is laid out whole.

The block is the first place of the ranking of the five variants (`doc/ranking.md`, written by `make rank` into `designs/winner`). Its datasheet, `doc/datasheets/inverter_pmos.md`, gives every row at every corner on the schematic beside the extracted figures of the last sign-off run, with plots of f0 and Vpp against VCTRL.

## Ports

| port | direction | function |
| --- | --- | --- |
| VDD | supply | 1.8 V nominal |
| VSS | supply | ground and substrate tie |
| EN | input | burst enable, active high. Drive it from a sky130_fd_sc_hd__buf_8 or a stronger cell, because a weaker driver delays the first crossing past 0.5 ns at ss on the ss corner's wiring. |
| VCTRL | input | tuning voltage, 0 V to VDD, from the charge pump hold node |
| OUT | output | buffer output, rated for 100 fF |

## Circuit

The ring nodes are `a`, `b` and `ring`. Stage 1 is a NAND of `ring` and EN that drives `a`: its PMOS `s1_p` runs from VDD to `a`, and its NMOS `s1_n` is in series with the footer `s1_foot` on EN. The reset PMOS (`reset`, gate on EN, VDD to `a`) is the NAND's EN pull-up. Stages 2 and 3 are plain inverters, and `ring` drives stage 1 and the buffer. Each ring inverter has a feedback path made of a PMOS with its gate on VCTRL (`fb1` to `fb3`) in series with a transmission gate (`sw1` to `sw3`). The transmission gates close on `en_dly` and `en_dly_b`, a copy of EN delayed by four inverters (`dly1` to `dly4`), so the first edge after EN rises runs at full gain. The feedback gates stay on VCTRL at all times, so no gate charge is dumped onto the pump hold node at each burst.

The buffer has four inverting stages, `buf1` to `buf4`, on the nodes `buf`, `buf2`, `buf3` and OUT. Its first stage takes a fifth of the capacitance that `ring` carries without it, and the stages grow by one ratio up to the output stage, which is sized for 100 fF. The count is even, so OUT follows `ring`.

With EN low, the footer is off and the reset PMOS holds `a` at VDD, so the block rests in one state: `a` = 1, `b` = 0, `ring` = 1, `buf` = 0, `buf2` = 1, `buf3` = 0 and OUT = 1. A burst stopped at any phase settles there, because stage 1 pulls `a` up through `s1_p` whenever `ring` is low, and the reset device holds `a` against leakage afterwards. The open transmission gates cut every feedback path, so no DC path remains at any VCTRL. The buffer has no enable device, because `ring` = 1 already sets every buffer node and OUT high. The nodes `a`, `b` and `ring` are labelled on metal in the top cell, so that a bench can probe them on the extracted block and under a layout fault.

The PMOS that see the full supply with EN low are drawn at L = 0.18 um to keep the off current low at ff 85 C: the feedback PMOS, the switch PMOS, the delay chain and `buf3_p`. Two are drawn at L = 0.15 um for speed. `s2_p` at L = 0.18 um cost 4.7% of f0_max at ss on the extracted block of the hand sizes (3.31 against 3.16 GHz). `buf1_p` launches the first edge of OUT, and at L = 0.18 um the first crossing at ss on the ss corner's own wiring was 0.491 ns against 0.475 ns (the trial `perf/trials/buffer_stage1_long.patch`, under "The ss RC corner"). With both, the off current at ff 85 C is 543 nA against the 1000 nA limit.

The topology is in `variants/inverter_pmos.tcl` and the sizes in `designs/uwb_ring.sizes`, which `make size` copies from the output of `kerf size inverter_pmos`. `make netlist` writes `xschem/uwb_ring.sch` and `xschem/uwb_ring.sym` with `bin/kerf emit` and netlists them with xschem into `build/netlist/uwb_ring.spice`. The schematic draws one instance a finger (`s1_p_f1` to `s1_p_f4`, for example), because ngspice bins the kit models on the whole W of a multi-finger instance and a bin picked that way fails its parameter check at ff 85 C. `make layout` draws the block from the same sizes file with `layout/uwb_ring.tcl`.

## Sizes

The sizes below are the committed `designs/uwb_ring.sizes`, written by `kerf size inverter_pmos` against the extraction loss at each corner's own wiring (ring width scale 3.722 um, feedback fraction 0.267). Widths are totals over the fingers. `doc/sizing.md` gives the equations and the refinement that chose them.

| devices | W (um) | L (um) | fingers |
| --- | --- | --- | --- |
| stage 1 PMOS (`s1_p`) | 8.84 | 0.15 | 4 |
| stage 1 NMOS, footer (`s1_n`, `s1_foot`) | 4.28, 17.12 | 0.15 | 2, 8 |
| stage 2 (`s2_p`, `s2_n`) | 9.64, 3.74 | 0.15 | 4, 2 |
| stage 3 (`s3_p`, `s3_n`) | 11.1, 4.3 | 0.15 | 5, 2 |
| feedback PMOS (`fb1`, `fb2`, `fb3`) | 3.28, 3.58, 4.12 | 0.18 | 2 |
| switch PMOS (`sw1_p`, `sw2_p`, `sw3_p`) | as the feedback PMOS | 0.18 | 2 |
| switch NMOS (`sw1_n` to `sw3_n`) | 0.5 | 0.15 | 1 |
| reset PMOS (`reset`) | 0.5 | 0.15 | 1 |
| buffer stage 1 (`buf1_p`, `buf1_n`) | 3.84, 1.47 | 0.15 | 2, 1 |
| buffer stage 2 (`buf2_p`, `buf2_n`) | 5.94, 2.27 | 0.15 | 3, 1 |
| buffer stage 3 (`buf3_p`, `buf3_n`) | 8.88, 3.0 | 0.18, 0.15 | 4, 2 |
| buffer stage 4 (`buf4_p`, `buf4_n`) | 14.16, 5.43 | 0.15 | 6, 3 |
| delay stages 1 and 2 (`dly1`, `dly2`) | 0.42 | 0.18, 0.15 | 1 |
| delay stage 3 (`dly3_p`, `dly3_n`), drives the switch PMOS gates | 4, 2 | 0.18, 0.15 | 2, 1 |
| delay stage 4 (`dly4_p`, `dly4_n`) | 1, 0.5 | 0.18, 0.15 | 1 |

Every ring PMOS is mu_n/mu_p times its NMOS at equal length (2.58 from the ss figures). Stage 1 drives through its series stack, whose footer is four times the width of `s1_n` in fingers of the same width, so that the layout can join the two on `s1_bot` in diffusion. Each feedback PMOS and its switch PMOS are 0.267 of the width of the stage that they feed. Each buffer stage's NMOS is the widest that its edge needs at ff, sf and fs, and its PMOS likewise, with the width ratio of each corner, and no buffer NMOS is under 1.2 um. The switch NMOS stays at 0.5 um: the feedback PMOS conducts only near the top of the swing, where the switch PMOS conducts too, so a wide switch NMOS adds capacitance to the ring nodes and little conductance. The reset device, the switch NMOS and the delay chain are fixed in the topology file.

Before `kerf size` wrote the file the sizes were written by hand, and the runs under "Extraction loss and f0_max" were made on those hand sizes. The hand calculation of the first block is replaced by the equations of `kerf size`, which `doc/sizing.md` compares with ngspice.

## Figures

The extracted figures come from `signoff run signoff/uwb_ring.toml` (Magic extraction with wire and contact resistance, `parasitics = "rc"`) on the committed sizes, with the wiring rows from its `wiring` bench on the project's extraction at each corner's own R and C. The schematic figures come from `signoff sim signoff/uwb_ring.toml tune off --schematic` on the same sizes. Corners are those of the specification.

| corner | f0_max (GHz) schematic / extracted / corner wiring | tuning ratio schematic / extracted / corner wiring | ring Vpp min (V) schematic / extracted | OUT swing min (V) schematic / extracted |
| --- | --- | --- | --- | --- |
| tt | 5.50 / 4.40 / 4.42 | 1.202 / 1.203 / 1.205 | 1.56 / 1.51 | 1.17 / 1.28 |
| ss | 4.29 / 3.55 / 3.21 | 1.208 / 1.208 / 1.215 | 1.48 / 1.44 | 1.15 / 1.24 |
| ff | 6.95 / 5.36 / 5.92 | 1.198 / 1.199 / 1.197 | 1.63 / 1.57 | 1.15 / 1.32 |
| sf | 5.29 / 4.22 / 4.24 | 1.167 / 1.168 / 1.169 | 1.56 / 1.52 | 1.16 / 1.29 |
| fs | 5.63 / 4.50 / 4.52 | 1.229 / 1.231 / 1.233 | 1.54 / 1.48 | 1.17 / 1.27 |

| row | limit | schematic | extracted |
| --- | --- | --- | --- |
| off_current_tt (tt) | 100 nA | 2.8 nA | 2.8 nA |
| off_current_ff_hot (ff, 85 C) | 1000 nA | 543 nA | 543 nA |
| goal on `a` (`spec.a_hold`, largest drop of `a` below VDD with EN low) | 50 mV | 0.0013 mV | 0.0012 mV |

| row | limit | extracted, worst | corner wiring, worst | where |
| --- | --- | --- | --- | --- |
| first_crossing | 0.5 ns | 0.429 ns | 0.476 ns | ss. The first-crossing figures are for a 20 ps EN ramp at the pin. |
| start_repeat | 30 ps | 21.5 ps | 23.3 ps | ss, over both ends |
| burst_energy | 10 pJ | 7.91 pJ | | tt |
| f0_mismatch_fast | 0.03 | 0.0039 | | tt, 40 samples |
| f0_mismatch_slow | 0.03 | 0.0047 | | tt, 40 samples |

Every binding row of the specification is met at the five corners of the limits file. At the crossing of ss, 1.71 V and -40 C on the hrhc wiring f0_max fails. The other crossings of the specification's ranges have not been run. At the five corners the rows hold on signoff's extracted block and on the project's extraction at each corner's own wiring, and the least margins are 1.6% on the tuning ratio at sf (1.168), 3.4% on f0_max at ss on the hrhc wiring (3.206 GHz), 4.9% on the first crossing at ss on the hrhc wiring (0.476 ns) and 14.6% on f0_max at ss on nominal wiring (3.551 GHz). The burst energy at tt is 7.91 pJ. The block's bounding box is 320 um2 against the 400 um2 stretch goal. "The ss RC corner" below says how the block got there.

## Extraction loss and f0_max

f0_max binds at ss with VCTRL = 0 V. The first block gave 3.68 GHz there on the schematic and 2.96 GHz on the extracted block, against 3.1 GHz. The margin came from the ring itself: stage 1 is a NAND, the stage-2 PMOS is at L = 0.15 um, the stage-1 stack was resized, and the li gate links across the routing channel are twice as wide. The runs in this section were made on the hand sizes at commit cbd0fc7, which the tables call the hand sizes, and were not repeated on the sizes of `kerf size`.

### Where the loss goes

At ss and VCTRL = 0 V, the hand-sized block gave 4.17 GHz on the schematic, 3.98 GHz extracted with capacitance only and 3.31 GHz with resistance, so capacitance costs 4.6% and resistance a further 16.8%. The capacitance-only figure comes from `signoff sim build/uwb_ring_c.toml tune --corner ss`, where `build/uwb_ring_c.toml` is a copy of the configuration with `parasitics = "c"`.

To find where the resistive loss goes, `perf/loss.tcl` shorts one group of resistors at a time (0.001 ohm) in a copy of the extracted netlist and runs `perf/f0_ss.sp` on each copy. The table below was made by `signoff extract signoff/uwb_ring.toml` followed by `tclsh perf/loss.tcl build/extracted/uwb_ring.spice build/netlist/uwb_ring.spice`. The groups overlap in effect, so the rows do not add up.

| resistors shorted | count | f0 at ss (GHz) | change |
| --- | --- | --- | --- |
| none (extracted) | 0 | 3.313 | |
| ring nets (`a`, `b`, `ring`), all | 172 | 3.609 | +8.9% |
| ring nets, touching a gate terminal | 72 | 3.484 | +5.2% |
| ring nets, touching a drain or source | 72 | 3.417 | +3.1% |
| supply nets, all | 1808 | 3.553 | +7.2% |
| supply nets, touching a drain or source | 615 | 3.550 | +7.1% |
| supply nets, touching a bulk terminal | 1025 | 3.514 | +6.0% |
| every other net | 239 | 3.368 | +1.7% |
| schematic | | 4.174 | +26.0% |

Magic's extraction places each gate terminal at the middle of its finger (read from the node positions in its .res.ext file) and the contact row is on one side, so each finger carries the poly from the contact row to its middle, 400 to 750 ohm for fingers of 1.9 to 2.9 um. The source contacts and the well and substrate under each device weigh about as much again. `kerf paths` gives the resistance from each ring driver to the gates it feeds, with the driver's fingers on the node tied together: the mean and largest over the load's fingers, and with all of the load's gates tied. The table below is `tclsh bin/kerf paths build/extracted/uwb_ring.spice` on the hand-sized block.

| node | driver | load | fingers | mean (ohm) | largest (ohm) | gates tied (ohm) |
| --- | --- | --- | --- | --- | --- | --- |
| a | s1_n | s2_n | 2 | 622 | 622 | 405 |
| a | s1_n | s2_p | 4 | 615 | 638 | 253 |
| a | s1_p | s2_n | 2 | 643 | 643 | 427 |
| a | s1_p | s2_p | 4 | 637 | 659 | 275 |
| b | s2_n | s3_n | 2 | 754 | 754 | 486 |
| b | s2_n | s3_p | 6 | 657 | 708 | 247 |
| b | s2_p | s3_n | 2 | 740 | 740 | 473 |
| b | s2_p | s3_p | 6 | 644 | 695 | 234 |
| ring | s3_n | buf1_n | 2 | 446 | 446 | 314 |
| ring | s3_n | buf1_p | 4 | 520 | 542 | 269 |
| ring | s3_n | s1_n | 3 | 592 | 597 | 312 |
| ring | s3_n | s1_p | 4 | 683 | 695 | 315 |
| ring | s3_p | buf1_n | 2 | 415 | 415 | 283 |
| ring | s3_p | buf1_p | 4 | 489 | 511 | 238 |
| ring | s3_p | s1_n | 3 | 561 | 566 | 281 |
| ring | s3_p | s1_p | 4 | 652 | 664 | 284 |

The tied column is the part shared by all fingers of a load, which is what the driver sees in series with the whole node. The li gate links across the channel were 0.17 um wide in the first layout and are 0.34 um now. With the narrow links (`perf/trials/gate_links_narrow.patch`) the tied resistance is 11 to 45 ohm higher on every path and f0 at ss is 3.295 GHz against 3.313 GHz. These two figures come from a copy of the project with the patch applied (`patch -p1`), `make netlist layout`, `signoff extract signoff/uwb_ring.toml`, `tclsh perf/loss.tcl build/extracted/uwb_ring.spice` and `tclsh bin/kerf paths build/extracted/uwb_ring.spice`.

### Stage 1

Three forms of stage 1 were compared at ss: the tri-state stage as first built, the NAND at the same sizes (header and enable inverter removed), and the NAND resized (the hand sizes). The tri-state figures come from the landed commit e30cdbe and the NAND figures from copies of this project, with `signoff sim signoff/uwb_ring.toml tune`, `tune --schematic`, `release --corner ss` (with and without `--schematic`) and `off`. The least tuning ratio is taken over the five corners. With both header and footer removed (an upper bound with no off state) f0_max at ss was 4.03 GHz on the schematic of the first block.

| stage 1 | f0_max at ss (GHz) schematic / extracted | least tuning ratio schematic / extracted | first OUT crossing at ss, VCTRL 0 V / VDD, schematic (ns) | same, extracted (ns) | off current tt / ff 85 C, extracted (nA) |
| --- | --- | --- | --- | --- | --- |
| tri-state, first sizes | 3.68 / 2.96 | 1.203 / 1.206 (sf) | 0.306 / 0.285 | 0.374 / 0.350 | 0.12 / 21.1 |
| NAND, first sizes | 3.85 / 3.09 | 1.194 / 1.197 (sf) | 0.307 / 0.289 | 0.374 / 0.351 | 0.12 / 21.1 |
| NAND, resized (hand sizes) | 4.17 / 3.31 | 1.174 / 1.183 (sf) | 0.282 / 0.265 | 0.345 / 0.325 | 2.0 / 397 |

The NAND keeps the start-up and off figures of the tri-state stage and gains 4.5% of f0_max. The resized block's higher off current comes from `s2_p` at L = 0.15 um. `tests/offstate.test` runs `tests/cases/burst_stop.sp` on the schematic at tt: bursts stopped at six phases, 1/6 of the measured period apart, at both ends of the tuning range, all end with `a`, `b`, `ring` and OUT within 8.3 mV of their rails and within 1.2 mV of each other (`make test` prints the levels).

With the reset drain opened, the NAND no longer shows the fault in the start of the bursts. `tclsh perf/start_spread.tcl` runs seven bursts on the schematic with and without the reset device's drain, at tt and ss and both ends of the range. With the drain opened, the spread of the first crossing is 0.7 to 9.1 ps against 30 ps and the latest first crossing 206 to 280 ps, but `a` is left at 0.93 to 1.55 V before the enable edge, 340 to 819 mV under VDD. The off bench therefore prints the largest drop of `a` below VDD (`a_drop_mv`), and a goal holds it at 50 mV or less. As drawn, `a` is 43 mV under VDD at ss after the 2 ns gaps of that deck, because the 0.5 um reset device alone pulls `a` up after a stop with `ring` high, so the spread there is still 0.2 ps. That deck takes the spread over bursts 2 to 7 only. The signoff burst bench takes burst 1 as well, which starts from the operating point, and on the extracted layout it catches the opened drain (see "Planted faults").

### Feedback

`tclsh perf/sweep.tcl feedback -devices {fb1 fb2 fb3} -factors {0.5 1 2 4} -views {schematic extracted}` builds each point in its own copy and runs `signoff sim signoff/uwb_ring.toml tune` on the schematic and the extracted layout. The feedback PMOS alone is scaled, and the switches stay at 5 um (PMOS) and 0.5 um (NMOS). The least values are over the five corners, with their corner.

| feedback PMOS (um) | f0_max at ss (GHz) schematic / extracted | least tuning ratio schematic / extracted | least ring Vpp (V) schematic / extracted | least OUT swing (V) schematic / extracted |
| --- | --- | --- | --- | --- |
| 2.5 (0.5x) | 4.16 / 3.27 | 1.130 / 1.134 (sf) | 1.56 / 1.51 (ss) | 1.07 / 1.40 |
| 5 (hand sizes) | 4.17 / 3.31 | 1.174 / 1.183 (sf) | 1.48 / 1.43 (ss) | 0.87 / 1.33 |
| 10 (2x) | 3.91 / 3.13 | 1.170 / 1.205 (sf) | 1.41 / 1.36 (ss) | 0.80 / 1.29 |
| 20 (4x, the feedback_pmos_4x fault) | 3.39 / 2.72 | 1.081 (sf) / 1.153 (ss) | 1.34 (ss) / 1.28 (fs) | 1.03 / 1.46 |

At half the width the tuning ratio misses 1.15, and from twice the width f0_max loses its margin. Four times the width lowers the least ring Vpp only to 1.28 V on the extracted block, against the 0.9 V floor, and fails f0_max at 2.72 GHz.

### Attempts

Each attempt below names the run that gave its figure. The sizes points are in `perf/attempts.points`, run with `tclsh perf/sweep.tcl attempts -points perf/attempts.points -views {schematic extracted}`, each an edit of the hand sizes. The layout trials are patches in `perf/trials/`, measured as described under "Where the loss goes".

| attempt | change | f0_max at ss, extracted (GHz) | other effect |
| --- | --- | --- | --- |
| 1 | First layout reworked for resistance (earlier work, first sizes) | 2.77 | |
| 2 | Ring stages 1.3 times wider (earlier work, first sizes) | 2.95 | area 421 um2 |
| 3 | Ring stages 1.6 times wider (earlier work, first sizes) | 3.00 | tuning ratio 1.162 at sf |
| 4 | NAND stage 1 at the first sizes | 3.09 | see "Stage 1" |
| 5 | Committed block, with `s2_p` at L = 0.18 um (point stage2_pmos_long) | 3.16 | |
| 6 | Gate contacts at both ends of the ring and buffer-input fingers (`gate_contacts_both_ends.patch`) | 3.16 | ring-node wiring 2.3 to 3.4 fF higher, 2 errors in Magic's full rules |
| 7 | The kit's metal1 over every ring drain column (`drain_metal.patch`) | 3.24 | |
| 8 | Twice the fingers on the ring and buffer-input devices (point narrow_fingers) | 3.11 | schematic 3.94 GHz, the kit's models give less drive at narrow fingers |
| 9 | Half the fingers (point wide_fingers) | 2.99 | schematic 4.36 GHz, more gate resistance |
| 10 | Smaller buffer, 5/1.7 and 14/7 um (point small_buffer) | 3.38 | OUT swing 0.92 V at sf, 0.72 V on the schematic |
| 11 | Switch PMOS 3.5 um (point small_switch) | 3.37 | tuning ratio 1.157 at sf |
| hand sizes | NAND stage 1, `s2_p` at L = 0.15 um, stage-1 stack and PMOS resized, li gate links 0.34 um (point as_drawn) | 3.31 | |

Attempts 10 and 11 reach higher frequencies but leave under 3% of margin on OUT swing or the tuning ratio, so the hand sizes kept 7% on f0_max, 3% on the tuning ratio at sf and 47% on OUT swing.

## RC corners

The specification's ss corner has high resistors and capacitors and its ff corner low ones, in the wiring as in the kit's devices. signoff extracts the layout once, at Magic's nominal R and C, and its `res` and `cap` corner switches only the kit's resistor and capacitor model sections. The ring has no kit resistor or capacitor, so every row of the sign-off run holds nominal wiring at every corner, and the ss figures above are optimistic. The project extracts the block at each corner's own wiring and holds its figures with rows of its own.

### Corner extractions

`make extract` runs `kerf extract`, which runs `layout/extract.tcl` in Magic on `build/gds/uwb_ring.gds` at the style that each corner's `res` and `cap` name: hrhc at ss, lrlc at ff, and the tech file's nominal style at tt, sf and fs, which name neither. A corner that names only one of `res` and `cap` has no style in the tech file, and `kerf extract` stops there. Each style gets two Magic runs in `build/extract/STYLE/` with signoff's settings: a lumped run (`extract no resistance`, coupling on, `cthresh 0`) and a resistive run (`extresist` with threshold 0). The script reads the style back from the `.ext` file, so a style that Magic did not take stops the run.

Magic's resistive netlist holds each net's whole capacitance on the net's pieces, and the coupling between labelled nets again, so it counts coupling twice: 108.3 fF against 71.9 fF in the lumped run at the nominal style. `kerf extract` therefore writes `build/extract/STYLE/uwb_ring.spice` with the resistive run's devices and resistors and every capacitance of the lumped run, each split into four equal parts at quantile points of both of its nets. A net's pieces are weighted by the capacitance that the resistive run gives each of them, and part k joins the piece of each net where the k-th quantile falls. Nodes that then carry no device, capacitor or port are taken out by star-mesh steps, which are exact. You could instead keep the resistive netlist and scale its piece capacitances down, but the coupling between named nets would still sit at the label of each net rather than along it. Eight parts in place of four gave f0 at ss 0.03% higher and took 1.4 times as long.

The nominal extraction holds signoff's netlist of the same GDS within 2% in capacitance and 1.5% in f0 at ss (`tests/rc.test`, which runs `signoff run --only pex` for the reference): in the last run the capacitance agreed to +0.00% and f0 was 3.2140 GHz against 3.2175 GHz, -0.11%. Magic's raw resistive netlist fails both checks, +50.6% in capacitance and -3.09% in f0.

### Figures at each style

The table below is `tclsh perf/rc_styles.tcl -jobs 6` on the committed block. It extracts at every style, then runs one point at ss (85 C, 1.71 V, VCTRL = 0 V, 100 fF on OUT, f0 over rises 3 to 7 of `ring`) on the project's extraction and on Magic's raw resistive netlist. Summed R is over the resistive run's resistors; the capacitances are the lumped run's, to VSS and between other nets.

| style | summed R | lumped C to VSS / between nets | f0 at ss, Magic's resistive netlist | f0 at ss, the project's extraction |
| --- | --- | --- | --- | --- |
| nominal | 310.4 kohm | 37.45 / 34.44 fF | 3.118 GHz | 3.214 GHz |
| hrlc | +35.0% | -5.4% / -13.5% | 3.004 GHz (-3.7%) | 3.086 GHz (-4.0%) |
| lrhc | -31.6% | +10.0% / +28.7% | 3.119 GHz (+0.0%) | 3.230 GHz (+0.5%) |
| hrhc | +35.0% | +10.0% / +28.7% | 2.768 GHz (-11.2%) | 2.866 GHz (-10.8%) |
| lrlc | -31.6% | -5.4% / -13.5% | 3.388 GHz (+8.7%) | 3.481 GHz (+8.3%) |

So the block runs at 2.87 GHz at its ss corner's own R and C, 7.6% under f0_max. The high style raises the coupling between nets (+28.7%) more than the capacitance to VSS (+10.0%).

### Where the corner loss goes

At the hrhc style the block runs at 2.866 GHz, 10.8% under the nominal style (see "Figures at each style"). Magic's netlist does not say in which layer a resistor lies, so `perf/loss_layers.tcl` changes one group of layers in the extraction itself. It copies the kit's tech file and magicrc into a temporary folder outside the project, sets the group's `resist` or `contact` lines in the style's variant section (`variants (hrhc),(hrlc)` for hrhc), extracts the GDS with the project's corner extraction through the edited copy, and runs `perf/f0_ss.sp` on the result, the same point at ss as in "Figures at each style". Each group runs at two settings. At 1 mohm the row gives what the group costs in all, and at the values of the nominal style's section it gives what the corner's rise of that group costs. The nominal-values rows keep the hrhc capacitance.

You run it on a GDS with `tclsh perf/loss_layers.tcl GDS ?-style hrhc? ?-tables {layers nets}? ?-jobs 2?`. It writes the extractions, decks and logs under `build/loss_layers/`, in a folder named after the GDS and the style (`uwb_ring-hrhc` for the block at hrhc), and prints both tables in Markdown, with each change taken against the unchanged style. The kit files go to a folder under `$TMPDIR` (or `/tmp`), which must lie outside the project and which the script removes after the extractions. A group line that is missing from the section, written twice, or whose value is not a number stops the script before any extraction, because the row would otherwise measure the unchanged style. The script exits 1 when any row fails. At the nominal style the layer table has the 1 mohm column only.

| resistors changed | tech-file lines | f0 at 1 mohm (GHz) | change | f0 at nominal values (GHz) | change |
| --- | --- | --- | --- | --- | --- |
| none (hrhc) | | 2.866 | | | |
| none (nominal style, R and C) | | 3.214 | +12.2% | | |
| diffusion contacts | `ndc,nsc`, `ndic,ndilvtc,nndic`, `pdc,psc`, `pdic,pdilvtc,pdihvtc` | 3.184 | +11.1% | 2.947 | +2.9% |
| pdiff contacts | `pdc,psc`, `pdic,pdilvtc,pdihvtc` | 3.030 | +5.7% | 2.908 | +1.5% |
| ndiff contacts | `ndc,nsc`, `ndic,ndilvtc,nndic` | 3.001 | +4.7% | 2.904 | +1.3% |
| li | `(allli)/locali` | 2.940 | +2.6% | 2.880 | +0.5% |
| diffusion sheet | `(*ndiff,nsd)/active`, `(*pdiff,*psd)/active` | 2.929 | +2.2% | 2.871 | +0.2% |
| mcon | `mcon` | 2.921 | +1.9% | 2.897 | +1.1% |
| poly | `(allpolynonres)/active` | 2.921 | +1.9% | 2.873 | +0.3% |
| vias | `m2c`, `m3c` | 2.910 | +1.5% | 2.894 | +1.0% |
| poly contacts | `pc,xpc` | 2.900 | +1.2% | 2.878 | +0.4% |
| met1 and met2 | `(allm1)/metal1`, `(allm2)/metal2` | 2.899 | +1.2% | 2.870 | +0.2% |
| wells | `(pwell,isosub)/well`, `(nwell)/well` | 2.868 | +0.1% | 2.866 | 0.0% |

The diffusion contacts cost the most. With them at 1 mohm the block reaches 3.18 GHz at ss, over the 3.1 GHz limit, and their rise from the nominal to the hrhc values alone costs 2.9%. The pdiff contacts weigh a little more than the ndiff ones, at three times their resistance per contact. mcon and the vias come next at the corner, because their hrhc values are 2.5 (mcon) and 3.3 (`m2c`) times the nominal ones, while li, poly and the diffusion sheet rise by 10% to 33%. The pwell line has the same value in both sections, so the wells row at nominal values moves the nwell only.

The second table shorts resistors by node in the unchanged extraction at 0.001 ohm, first in the groups of `perf/loss.tcl` and then one net at a time. Magic labels only `a`, `ring` and the ports, so the script first names the other nets from the topology in `variants/inverter_pmos.tcl`. A finger whose nets fit the topology's devices in one way only names its unlabelled nets (the net on the drains of the `s2_*` fingers is `b`), and the fingers are swept until every net is named. A finger that fits no device, a net left with two candidate names, or two nets that take the same name make the net table a failed row. The column "Magic's name" gives the net's name in the extracted netlist. The nominal columns come from the same table at the nominal style, whose changes are taken against the unchanged nominal style.

| resistors shorted | Magic's name | count | f0 at hrhc (GHz) | change | f0 at nominal (GHz) | change |
| --- | --- | --- | --- | --- | --- | --- |
| none | | 0 | 2.866 | | 3.214 | |
| ring nets (`a`, `b`, `ring`), all | | 182 | 3.157 | +10.2% | 3.441 | +7.1% |
| ring nets, touching a gate terminal | | 68 | 2.975 | +3.8% | 3.318 | +3.2% |
| ring nets, touching a drain or source | | 85 | 3.015 | +5.2% | 3.321 | +3.3% |
| supply nets, all | | 3032 | 3.130 | +9.2% | 3.443 | +7.1% |
| supply nets, touching a drain or source | | 219 | 3.115 | +8.7% | 3.428 | +6.6% |
| supply nets, touching a bulk terminal | | 584 | 2.888 | +0.8% | 3.236 | +0.7% |
| every other net | | 216 | 2.933 | +2.3% | 3.264 | +1.6% |
| `VDD` | label | 1527 | 3.000 | +4.7% | 3.331 | +3.6% |
| `VSS` | label | 1505 | 2.984 | +4.1% | 3.318 | +3.2% |
| `b` | a_2826_482 | 60 | 2.965 | +3.5% | 3.293 | +2.4% |
| `ring` | label | 73 | 2.954 | +3.1% | 3.284 | +2.2% |
| `a` | label | 49 | 2.947 | +2.8% | 3.281 | +2.1% |
| `s1_bot` | a_1078_162 | 13 | 2.913 | +1.7% | 3.250 | +1.1% |
| `f2` | a_2737_1014 | 7 | 2.873 | +0.3% | 3.220 | +0.2% |
| `f3` | a_3943_1014 | 10 | 2.873 | +0.3% | 3.220 | +0.2% |
| `f1` | a_2118_482 | 7 | 2.869 | +0.1% | 3.217 | +0.1% |
| `buf` | a_5434_254 | 71 | 2.869 | +0.1% | 3.216 | +0.1% |
| `EN`, `OUT`, `VCTRL`, `dly1`, `dly2`, `en_dly`, `en_dly_b`, each | | 5 to 29 | 2.863 to 2.866 | -0.1% to 0.0% | 3.212 to 3.214 | -0.1% to 0.0% |

The supplies and the ring nodes lose more at hrhc than at the nominal style. The supply loss lies in the connections to the sources and not in the well and substrate taps. Shorting the supply resistors on a drain or source terminal gives 8.7% at hrhc, and shorting those on a bulk terminal 0.8%. Of the nets that Magic leaves unlabelled, `b` weighs the most, ahead of `ring` and `a`. `s1_bot`, between `s1_n` and the footer, costs 1.7%, and the feedback nets and `buf` 0.1% to 0.3% each.

In both tables the groups overlap in effect, so the rows do not add up. A contact and the sheet beside it lie in series on one path, a net's resistors are in both a group row and its own row, and a path that is shorted leaves more of the delay to the others.

The figures come from the block of commit 1d8fac8 (`make layout`), with `tclsh perf/loss_layers.tcl build/gds/uwb_ring.gds` for the layer table and the hrhc columns (49 runs, 7 minutes with two at once) and `tclsh perf/loss_layers.tcl build/gds/uwb_ring.gds -style nominal -tables nets` for the nominal columns.

On the committed block the same script (`tclsh perf/loss_layers.tcl build/gds/uwb_ring.gds -jobs 5`, layer table and hrhc net table, 51 runs in 3 minutes) gives the figures below against 3.206 GHz unchanged and 3.564 GHz at the nominal style, so the corner now costs 10.0% where it cost 10.8%. The diffusion contacts still cost the most, a little less than before (9.8% at 1 mohm), because the reworked layout joins the feedback devices and the stage-1 stack in diffusion. The ring nodes' own resistors cost 10.9%, of which the gate side weighs 5.3% and the drain side 3.3%, and `s1_bot` 1.3% where it cost 1.7%.

| resistors changed | f0 at 1 mohm (GHz) | change | f0 at nominal values (GHz) | change |
| --- | --- | --- | --- | --- |
| none (hrhc) | 3.206 | | | |
| diffusion contacts | 3.520 | +9.8% | 3.288 | +2.5% |
| pdiff contacts | 3.376 | +5.3% | 3.253 | +1.4% |
| ndiff contacts | 3.331 | +3.9% | 3.240 | +1.0% |
| li | 3.293 | +2.7% | 3.223 | +0.5% |
| diffusion sheet | 3.285 | +2.4% | 3.214 | +0.2% |
| poly | 3.284 | +2.4% | 3.217 | +0.3% |
| mcon | 3.254 | +1.5% | 3.238 | +1.0% |
| poly contacts | 3.252 | +1.4% | 3.224 | +0.5% |
| vias | 3.246 | +1.2% | 3.232 | +0.8% |
| met1 and met2 | 3.245 | +1.2% | 3.211 | +0.2% |
| wells | 3.208 | +0.0% | 3.206 | 0.0% |

| resistors shorted at hrhc | f0 (GHz) | change |
| --- | --- | --- |
| ring nets, all | 3.557 | +10.9% |
| ring nets, touching a gate terminal | 3.378 | +5.3% |
| ring nets, touching a drain or source | 3.312 | +3.3% |
| supply nets, all | 3.477 | +8.4% |
| supply nets, touching a drain or source | 3.463 | +8.0% |
| `VDD`, `VSS` | 3.357, 3.315 | +4.7%, +3.4% |
| `b`, `ring`, `a` | 3.319, 3.314, 3.309 | +3.5%, +3.3%, +3.2% |
| `s1_bot` | 3.248 | +1.3% |
| `f1`, `f2`, `f3`, `buf`, `buf2`, `buf3`, each | 3.206 to 3.210 | 0.0% to +0.1% |

### Ring-node wiring

With the working sizes of the four-stage buffer (ring scale 3.356 um), the layout was reworked for the capacitance of the ring nodes, and f0 at ss rose from 2.983 to 3.160 GHz at hrhc and from 3.335 to 3.508 GHz at the nominal style. The feedback devices put the ring node on their shared middle column, so each ring node carries less drain junction. Each feedback PMOS meets its switch PMOS on the feedback net, two contact columns 0.36 um apart with the diffusion and li joined, and the footer meets `s1_n` on `s1_bot` in the same way. The reset PMOS and the switch NMOS sit right beside the stage whose output they share. The edge bars run along the diffusion edges, where they no longer lie over the gate contact bars of their own stage, and the gate links of `s1` and `s2` cross at the end of their gate bars nearer the driver. The block was then 33.55 by 8.95 um. Double cuts, metal1 over the drain columns, wider gate links, taller channels and a source column for every finger all measured no faster, because the metal that each adds near a ring node costs more than the resistance that it saves. The note "Layout trials for the ring nodes" in `perf/trials/` lists every trial with its figures, and `tclsh perf/rc_styles.tcl -jobs 2` gives 3.160 GHz at hrhc and 3.507 GHz at the nominal style on the built block.

### The wiring bench and its rows

The `wiring` bench of `signoff/uwb_ring.toml` is a command, `kerf wiring`, that signoff runs at every corner. It runs `benches/tune.sp` and `benches/burst.sp` unchanged, with signoff's header for the corner, on `build/extract/STYLE/uwb_ring.spice`, one run at a time, and prints their figures. Before it runs, it checks that the nominal extraction holds the same devices as signoff's netlist of the run and its capacitance within 2%, so an extraction of another layout stops the bench. The rows f0_max_wiring, tuning_ratio_wiring, vpp_floor_wiring, out_swing_wiring, first_crossing_wiring and start_repeat_wiring hold its figures at the limits of the specification's rows. `make signoff` runs `make extract` first.

Every wiring row is met. signoff itself still judges its own rows on nominal wiring at every corner, so the wiring rows are what hold the ss and ff corners' R and C; no pending row stands for that gap, because nothing fails under it. The winner's datasheet lists the wiring rows after the extracted table. The table below sets the block of commit 1d8fac8, as in the clean-clone sign-off run before this work and `signoff sim signoff/uwb_ring.toml wiring --out build/loss/wiring` on the same block, against the committed block in `signoff run signoff/uwb_ring.toml` on this commit. Each margin is the figure's distance from its limit, in percent of the limit.

| row | corner | before: nominal / corner wiring | before: margin nominal / corner | now: nominal / corner wiring | now: margin nominal / corner |
| --- | --- | --- | --- | --- | --- |
| f0_max | ss | 3.218 / 2.866 GHz | +3.8% / -7.6% | 3.551 / 3.206 GHz | +14.6% / +3.4% |
| f0_max | ff | 4.908 / 5.417 GHz | +58.3% / +74.7% | 5.361 / 5.922 GHz | +72.9% / +91.0% |
| tuning_ratio | sf | 1.173 / 1.173 | +2.0% / +2.0% | 1.168 / 1.169 | +1.6% / +1.7% |
| tuning_ratio | ss | 1.213 / 1.218 | +5.5% / +6.0% | 1.208 / 1.215 | +5.1% / +5.7% |
| tuning_ratio | ff | 1.204 / 1.197 | +4.7% / +4.1% | 1.199 / 1.197 | +4.3% / +4.1% |
| vpp_floor | ss | 1.453 / 1.434 V | +61.4% / +59.3% | 1.435 / 1.416 V | +59.5% / +57.3% |
| vpp_floor | ff | 1.586 / 1.609 V | +76.2% / +78.8% | 1.569 / 1.591 V | +74.3% / +76.8% |
| out_swing | ss | 1.489 / 1.506 V | +65.5% / +67.3% | 1.241 / 1.261 V | +37.9% / +40.1% |
| out_swing | ff | 1.626 / 1.626 V | +80.7% / +80.7% | 1.322 / 1.294 V | +46.9% / +43.8% |
| first_crossing | ss | 0.341 / 0.381 ns | +31.9% / +23.8% | 0.429 / 0.476 ns | +14.1% / +4.9% |
| first_crossing | ff | 0.221 / 0.199 ns | +55.8% / +60.2% | 0.281 / 0.255 ns | +43.8% / +49.0% |
| start_repeat | ss | 21.2 / 23.4 ps | +29.4% / +21.9% | 21.5 / 23.3 ps | +28.5% / +22.2% |
| start_repeat | ff | 11.1 / 10.2 ps | +62.8% / +66.0% | 11.3 / 10.2 ps | +62.4% / +66.1% |
| burst_energy | tt | 7.77 pJ | +22.3% | 7.91 pJ | +20.9% |
| off_current_ff_hot | ff 85 C | 442 nA | +55.8% | 543 nA | +45.7% |
| f0_mismatch_fast, _slow | tt | 0.0032, 0.0038 | +89%, +87% | 0.0039, 0.0047 | +87%, +84% |

The tuning ratio at sf has the least margin at both wirings, and f0_max at ss and the first crossing at ss on the hrhc wiring follow. The first crossing lost most: OUT's first fall now passes four buffer stages after the ring's first three edges (see "The ss RC corner"). At tt, sf and fs, where both runs hold nominal wiring, the wiring bench and signoff's own run agree within 0.6% on every row.

### The tool's loss at the corners

`kerf loss` reads the extracted tune and burst figures from the wiring bench's logs, so `designs/extraction_loss.tcl` holds the loss at each corner's own wiring, and `make size`, `make size-winner` and `make rank` size against it (the Makefile's `SIZING_LOSS`). `make loss` measures it on the block as built: it runs `make extract`, `signoff sim signoff/uwb_ring.toml tune burst --schematic` and `signoff sim signoff/uwb_ring.toml wiring`, and `kerf loss` on the two. The committed file was written by `make loss` on the committed block before the last `make size`, which moved only `fb3` and `sw3_p` (4.12 to 4.14 um). At ss it gives 4.292 GHz on the schematic against 3.207 GHz on the hrhc wiring, a factor of 1.338, where the block of 1d8fac8 gave 1.403. `make loss-nominal` writes `designs/extraction_loss_nominal.tcl` the same way from signoff's own tune and burst runs, on nominal wiring at every corner, measured on the committed block; no make target reads it, and `perf/specs.tcl` and the tests of `kerf size` on other specifications do.

## The ss RC corner

On the block of commit 1d8fac8 f0_max at ss ran at 2.866 GHz on the ss corner's own wiring, 7.6% under its limit, where signoff's nominal wiring gave 3.218 GHz. "Where the corner loss goes" shows why: the diffusion contacts (pdiff contacts are 840 ohm a cut at hrhc) and the resistance and capacitance that the wiring hangs on the three ring nodes. Sizing alone could not close it. The schematic saturates as the ring loads itself: in runs made during this work and not kept as a script (the tool's equation sizes of a working design with the four-stage buffer on the layout before its rework, extracted at hrhc, and `perf/f0_ss.sp` on each), f0 at ss moved only from 3.001 to 3.035 GHz between scales of 3.3 and 4.8 um while the burst energy on the schematic rose from 8.18 to 10.05 pJ. The block was therefore changed in four places, each first tried as a trial from a block that lacked it.

| lever | trial | f0_max at ss on the hrhc wiring | what else moved | kept |
| --- | --- | --- | --- | --- |
| layout | the reworked ring-node wiring ("Ring-node wiring", `perf/trials/layout.md`) | 2.983 to 3.160 GHz on a working design of scale 3.356 um | nominal 3.335 to 3.508 GHz; 0.84 um narrower | yes |
| layout | source columns of two contact columns (`perf/trials/paired_sources.patch`, from branch trial-pairs) | 2.867 to 2.891 GHz on the block of 1d8fac8; 3.108 against 3.107 GHz on the reworked layout | drain bars longer, block 2.8 um wider | no |
| load on `ring` | the four-stage tapered buffer, against the two-stage buffer of 1d8fac8 (`perf/trials/buffer_two_stage.patch`) and a two-stage tapered one (`perf/trials/buffer_two_stage_tapered.patch`) | four stages 3.207 GHz; two stages 3.073 GHz; two stages tapered 3.078 GHz | first crossing at ss on the hrhc wiring 0.475, 0.374 and 0.362 ns; `kerf size` of the two-stage buffers exits 1, 0.3% short of f0_max at ss with the burst energy 11.4% over (7.41 um), and 2.3% short (4.65 um) | four stages |
| load on `ring` | buffer stage 1's PMOS at L = 0.15 um, against 0.18 um (`perf/trials/buffer_stage1_long.patch`) | 3.207 GHz at 0.15 um; 3.212 GHz at 0.18 um | first crossing at ss on the hrhc wiring 0.475 against 0.491 ns; least OUT swing 1.24 V (ss) against 1.04 V (sf) | 0.15 um |
| stage 1 | seven forms of stage 1 (`perf/trials/stage1.md`) | 2.866 GHz as built; 2.891 GHz with the footer at four times `s1_n` (form 3d); 2.596 to 2.912 GHz over the forms | 3d: tuning ratio at sf 1.176 against 1.173 | footer at four times `s1_n` |
| stage ratio | ring-stage PMOS at 0.85 and 1.2 times, `s2_n` twice and more (`perf/trials/stage_ratio.md`) | 3.207 GHz as drawn; 3.248 GHz with the PMOS at 0.85 times, 3.135 at 1.2 times; 3.234 GHz with `s2_n` twice as wide | 0.85 times: tuning ratio at sf 1.1682 against 1.1681, least OUT swing on the schematic 1.08 against 1.15 V; `s2_n` twice: tuning ratio at sf 1.146, under its limit | no |

The trials of the buffer were made on the committed tool and loss: each patch is applied to a copy of this commit, and `make size-winner` (which exits 1 when the design misses a row, after writing it), `cp designs/inverter_pmos.sizes designs/uwb_ring.sizes`, `make netlist layout extract`, `signoff sim signoff/uwb_ring.toml tune --out build/trial_tune` and `signoff sim signoff/uwb_ring.toml wiring --corner ss --out build/trial_wiring` run in it, so each design is sized by the tool for its own topology. The other rows name their own runs. The trials and the stage-ratio points were taken against the block of the sizing pass before the last, whose `fb3` and `sw3_p` were 4.12 um in place of 4.14 um (3.207 GHz and 0.475 ns at ss on the hrhc wiring, against 3.206 GHz and 0.476 ns for the committed block). The stage-ratio points are edits of the committed sizes in `perf/levers.points`, run by `tclsh perf/sweep.tcl levers -points perf/levers.points -views {schematic extracted wiring} -jobs 2`.

The kept combination is the one with the greatest least margin over the binding rows at their corner wiring. With the four-stage buffer the least margin is the tuning ratio's at sf (+1.6%, as before this work), then f0_max at ss on the hrhc wiring (+3.4%) and the first crossing there (+4.9%). The two-stage tapered buffer keeps the first crossing at 0.38 ns but leaves f0_max at ss on the hrhc wiring short, so its least margin is negative. The four-stage buffer costs two stage delays in the first crossing, which the reworked layout and `buf1_p` at L = 0.15 um bring back under the limit, and 100 nA of off current at ff 85 C.

One more change was tried and not kept: the feedback PMOS at L = 0.15 um (`perf/trials/feedback_pmos_short.patch`, run as the buffer trials were). `kerf size` meets every row with it at a scale of 3.32 um, and f0_max at ss on the hrhc wiring rises to 3.304 GHz (+6.6%), with the first crossing there at 0.476 ns. Its tuning ratio at sf is 1.1666 on signoff's extraction, under the committed 1.1681, so its least margin is the smaller, and the off current at ff 85 C was not measured on it. The feedback path, its length and its switch's width against it, is the subject of the switch work that follows this one, which starts from this result.

The least margins of the kept block and of the trial with `buf1_p` at L = 0.18 um differ by 0.1 point (1.57% against 1.67%, both the tuning ratio at sf), which the refinement's own accept band for that row (0 to 1.2% on the schematic) does not resolve, so the next least margin decided: the first crossing at ss on the hrhc wiring, 5.0% against 1.8%.

The tool follows the change. The buffer's first-stage share, `buffer_input`, is a line of the topology file, and `kerf size` tapers the buffer and sizes its edges at ff, sf and fs (`doc/sizing.md`, "Equations"). The footer's ratio to `s1_n` is the tool's `stack`. `make size` sizes every variant against the loss at each corner's own wiring, and the committed sizes are what it writes.

## Start-up

The switches close on `en_dly_b` (switch PMOS) and `en_dly` (switch NMOS), after the first edge has left the ring. The release bench (`benches/release.sp`) times, from the rising mid-supply crossing of EN, the first falling mid-supply crossing of OUT and the two release edges at both ends of the tuning range. The figures below come from `signoff sim signoff/uwb_ring.toml release` on the extracted block of commit 1d8fac8, with the two-stage buffer, and were not run again on this block, whose first crossing the burst bench gives under "Bursts". Each cell gives the two ends of the tuning range.

| corner | first crossing of OUT (ns) | en_dly_b falls (ns) | en_dly rises (ns) |
| --- | --- | --- | --- |
| tt | 0.259 to 0.274 | 0.327 | 0.429 to 0.431 |
| ss | 0.321 to 0.340 | 0.423 to 0.426 | 0.550 to 0.551 |
| ff | 0.210 to 0.221 | 0.257 to 0.258 | 0.340 to 0.341 |
| sf | 0.262 to 0.274 | 0.368 to 0.369 | 0.482 to 0.483 |
| fs | 0.259 to 0.276 | 0.307 to 0.308 | 0.399 to 0.402 |

At ss the first crossing is 0.340 ns at VCTRL = 0 V and 0.321 ns at VDD. The switch PMOS closes about 30 to 110 ps after the first OUT crossing.

### Bursts

The burst bench (`benches/burst.sp`) holds the rows first_crossing, start_repeat and burst_energy. At each end of the tuning range it first holds EN high for 4 ns and measures the ring period over four periods after the third rising crossing. It then runs seven 2 ns bursts with 2 ns gaps, into 100 fF, and stops each of the first six bursts a sixth of that period later than the previous one, so the bursts after them start from six stop phases. The first burst starts from the operating point with EN low, which is the state after a long gap. For each burst the bench prints OUT's level 20 ps before the enable edge and the delay from the rising mid-supply crossing of EN to the first falling mid-supply crossing of OUT.

| figure | meaning |
| --- | --- |
| t_first_ns | the latest delay over the 14 bursts of both ends |
| start_spread_ps | the largest minus the smallest of those 14 delays |
| energy_pj | supply energy of burst 1, from its enable edge to the next one, at the end that draws more |

The spread is taken over both ends together, so it carries the difference between the start delays at VCTRL = 0 V and at VDD as well as the spread over stop phases. The bench also prints the spread at each end on its own, and it integrates with gear, because on the extracted block at sf the trapezoidal rule stopped with "Timestep too small" at the end of the seventh burst, which voids the run; gear moved the figures at sf by under 0.4 ps and 0.1%. The figures below come from `signoff run signoff/uwb_ring.toml` on the extracted block of the sizes above.

| corner | t_first_ns | start_spread_ps | spread at VCTRL 0 V / VDD (ps) | energy_pj, VCTRL 0 V / VDD |
| --- | --- | --- | --- | --- |
| tt | 0.346 | 15.5 | 2.6 / 1.4 | 7.91 / 7.70 |
| ss | 0.429 | 21.5 | 4.1 / 1.9 | 5.79 / 5.41 |
| ff | 0.281 | 11.3 | 1.6 / 1.0 | 10.36 / 9.48 |
| sf | 0.346 | 13.0 | 2.5 / 1.3 | 7.81 / 7.53 |
| fs | 0.349 | 18.1 | 2.8 / 1.6 | 7.98 / 7.84 |

Every row is met at every corner it names: the first crossing is at most 0.429 ns (ss) against 0.5 ns, the spread at most 21.5 ps (ss) against 30 ps, and the burst energy 7.91 pJ at tt against 10 pJ. OUT rests at exactly the supply before every enable edge at every corner. The energy row holds at tt alone, and at ff the block draws 10.4 pJ a burst.

The energy figure is compared with C VDD^2 per cycle times the cycles in 2 ns. `bin/kerf energy` sums the 100 fF load, the extracted wiring capacitance on every net that switches each cycle, and the gate and junction capacitance of the devices on those nets from the characterisation of the corner. CI runs it on the tt run of `signoff run` and fails outside a ratio of 0.7 to 1.3, a band that a halved or doubled energy falls outside. On the extracted block at tt the sum is 307 fF (100 fF load, 32.6 fF wiring, 88.1 fF gates, 86.0 fF junctions), 8.75 cycles give 8.70 pJ, and the bench's 7.91 pJ is 0.909 of it. The hand figure takes a full swing on every switching net, while at VCTRL = 0 V the ring swings 1.51 V at tt, less than the supply. On the block of commit 1d8fac8, with the two-stage buffer, the same check gave 0.946 at VCTRL = 0 V and 1.09 at VDD, the crowbar current included.

A slow or stopped ring, or an OUT that does not toggle, must fail the start rows and not void the run. The bench therefore counts the rising crossings of `ring` in the 4 ns period run, and the falling crossings of OUT after each enable edge, before it measures them, because ngspice voids a run whose measure finds nothing. With fewer than seven rising crossings it prints "period not found" and runs the bursts without stop phases. A burst whose OUT never falls prints "first fall not found". In either case the bench prints no t_first_ns or start_spread_ps, and signoff reads first_crossing and start_repeat as missed. The burst energy is printed as usual.

A random width draw showed the need. With buffer stage 1's PMOS four times wider (36.96 um in 16 fingers) the extracted block runs at 2.34 GHz at ss with VCTRL = VDD. The period run then lasted 3 ns, and the seventh rising crossing would have come at about 3.02 ns, so the bench ended with `Error: Wrong format in line 'alterparam step='` and signoff marked the rows as errors. With the 4 ns run the bench measures a 428 ps period there and prints a first crossing of 0.316 ns and a spread of 21.5 ps at ss, and the draw fails f0_max (2.85 GHz at ss) and out_swing (0.57 V at fs) instead. These figures come from `signoff run signoff/uwb_ring.toml --only drc,lvs,pex,spec` in a copy of the project with that change, and from the former bench run by hand on the same extracted netlist at ss. A configuration holding the burst bench alone, run with `signoff run --only spec` on the stand-in whose ring rests at VDD as the schematic of `uwb_ring`, marks first_crossing as an error with the former bench and as failed ("no line 't_first_ns = number' was printed") with this one.

`tests/burst.test` runs the bench on the schematic at tt. A tri-state sketch of stage 1 (`tests/cases/burst_sketch_no_reset.sp`) without the reset device starts one burst on the opposite edge and spreads by 313 ps, and with it (`burst_sketch_reset.sp`) by 1.2 ps. The block's netlist spreads by 12.3 ps, most of it the difference between the two ends, and by 22.6 ps with the reset drain opened (`make test` on this commit), so that case is a listed miss in `tests/misses`. `tests/bench.test` checks the bench's arithmetic on stand-in blocks: a delay set by VCTRL gives the latest delay and the spread over both ends, and a 1.8 kohm load gives 7.2 pJ over the 4 ns from one enable edge to the next. It also runs a block whose OUT never crosses mid-supply (`tests/cases/burst_out_stuck.sp`), one whose ring rests at VDD, and rings with six and seven rising crossings in the period run. Each run ends without an ngspice error, and only the last prints the start figures.

## Mismatch

The mc bench (`benches/mc.sp`) runs one mismatch sample at a time and measures f0 at VCTRL = 0 V (f0_fast_ghz) and at VDD (f0_slow_ghz) on the same sample. The rows f0_mismatch_fast and f0_mismatch_slow take sigma over mean of 40 samples with fixed seeds at tt. On the extracted block, `signoff run` gives 0.0039 and 0.0047 against 0.03 (0.0032 and 0.0038 on the block of commit 1d8fac8), and on the sizes before the F10 move it gave 0.0040 and 0.0050, with a second draw of 40 samples outside CI (`signoff sim signoff/uwb_ring.toml mc --seed 2`) of 0.0039 and 0.0046, so one sigma of mismatch moves f0 by about 0.5% at either end, close to the estimate from the kit's mismatch coefficients in the kerf-tune architecture ("Budgets"). `tests/bench.test` checks on stand-in rings that each figure is named by its end of the range and not by the faster ring, in both orders, and that a ring with too few crossings in the run gives no frequency.

## VCTRL pin

The VCTRL pin drives only the gates of the three feedback PMOS, which stay on VCTRL at all times. The vctrl bench (`benches/vctrl.sp`) puts the pin on a 1 pF hold capacitor, as on the charge pump's hold node, and leaves it floating while the block runs three 2 ns bursts with 2 ns gaps. The kick of a burst is the change of the hold node between the points 20 ps before one enable edge and 20 ps before the next. The figures below come from `make vctrl` (`signoff sim signoff/uwb_ring.toml vctrl` at every corner, and at ff with `--at temp=85`) on the extracted block of commit 1d8fac8, and were not run again on this block, whose feedback devices are 6% narrower. Each cell gives VCTRL = 0 V, VDD/2 and VDD.

| corner | kick of burst 1 (mV) | kick of bursts 2 and 3 (mV) |
| --- | --- | --- |
| tt | +0.29, +0.05, -0.18 | -0.011 to 0 |
| ss | +0.16, -0.09, -0.41 | -0.009 to +0.002 |
| ff | +0.33, -0.35, -0.64 | -0.024 to +0.029 |
| sf | +0.21, -0.08, -0.10 | -0.011 to +0.001 |
| fs | +0.33, +0.32, -0.37 | -0.014 to 0 |
| ff, 85 C | +0.24, +0.29, -0.31 | -0.028 to 0 |

The first burst after the operating point kicks the hold node by up to 0.64 mV (ff, VCTRL = VDD), because the inner nets of the feedback paths between each feedback PMOS and its open switch start from their operating-point levels and settle during that burst. Each later burst moves the hold node by at most 0.03 mV, well under the 10 mV of one pump step. With EN low the pin draws under 1 fA at every corner and at ff 85 C (pin_na = 2.2e-7 nA, the solver's residue), because the kit's FET models carry no gate current (`igcmod = 0`, `igbmod = 0`). A stand-in pin in `tests/bench.test` that takes 2 nA per volt and 2 fC a burst gives 3.6 nA and a 2.0 mV kick.

## Charge pump on VCTRL

The tuning charge pump (`kerf size charge_pump`, at schematic level; `doc/sizing.md`, "Charge pump") drives this pin from its hold node, a MIM capacitor of 1.0 pF at ff to 1.27 pF at ss. In the pump bench, with the extracted block bursting on the node, its up and down steps stay within 20% of each other over the whole sweep at every corner: from 0.1 V to 1.7 V at tt, 0.055 V to 1.655 V at ss and 0.145 V to 1.745 V at ff (`signoff sim signoff/uwb_ring.toml pump`, on the commit that wrote this, with the block of that commit). In the sign-off run of this block the largest step is 5.31 mV (ff), read 0.9 ns after its pulse ends. The hold node has not settled then, because the source's inner node goes on moving it for tens of ns, so the step per pulse is larger than this figure. The drift with both inputs idle is at most 0.19 mV/us, 0.27 mV/us at ff 85 C.

The rest of this paragraph is on the block of commit 1d8fac8, and was not worked again for this one. At tt the extracted block ran at 4.003 GHz with VCTRL at 0 V and 3.318 GHz at its slowest (1.2 V), a tuning ratio of 1.207 (the tune run of `signoff run`). The pump's range leaves out VCTRL under 0.1 V and over 1.7 V. f0 at 0.1 V is 3.914 GHz by linear interpolation between the tune points at 0 V and 0.3 V (3.736 GHz), so over the range that the pump reaches f_hi/f_lo is 3.914 / 3.318 = 1.180 at tt, and it spans 0.596 of the block's 0.685 GHz (87%). Above about 1 V the feedback PMOS are off and f0 moves by under 0.3%, so the part over 1.7 V adds nothing to the tuning.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds with the entry's build, and judges by one row, or by a command that must fail and print a given line. The figures come from the faults check of `signoff run signoff/uwb_ring.toml` on the committed sizes.

| fault | patch | build | row | result |
| --- | --- | --- | --- | --- |
| mobility_swap | mu_n and mu_p exchanged in the width-ratio equation | none; its command is `make size-winner` | the command's exit and its line "misses f0_max at ss" | caught: the command exited with 2 and printed "misses f0_max at ss", since `kerf size` of the winner misses f0_max at ss and exits 1 before any netlist is built |
| feedback_pmos_4x | `fb1` to `fb3` four times wider in `designs/uwb_ring.sizes` | `make netlist layout` | vpp_floor | not caught: the least ring Vpp is 1.29 V (ss) |
| feedback_pmos_4x_f0_max | the same patch | `make netlist layout` | f0_max | caught: 2.99 GHz at ss |
| reset_drain_open | the wire from the reset drain to `a` removed from the layout script | `make layout` | start_repeat | caught: 102.1 ps at fs, two corners over 30 ps |
| reset_drain_open_off | the same patch | `make layout` | off_current_tt | caught: 186 nA at tt |
| feedback_resistor_short | the stage-2 resistor of inverter_resistor shorted in its topology | `make netlist`; its command is `tclsh bin/kerf vpp inverter_resistor` | the command's line "ring Vpp under the floor" | not caught: the least ring Vpp is 1.154 V (sf); see `signoff/pending` |

The paragraphs below, up to the attempts, describe the block of commit 1d8fac8. With the reset drain opened, burst 1, which starts with `a` at its operating-point level, is 32 to 40 ps slower at ss and VCTRL = 0 V than the bursts that follow a 2 ns gap, which start with `a` left partly discharged. Bursts 2 to 7 alone spread by 7.7 ps at VCTRL = 0 V and 16.9 ps at VDD. On the same faulted layout the off bench leaves `a` 257 mV under VDD at tt and 897 mV at ff -40 C, and the supply draws 119 nA at tt against the 100 nA of off_current_tt, because stages 2 and 3 then conduct. These figures come from `signoff sim signoff/uwb_ring.toml off` in a copy of the project with the patch applied and `make layout` run. A second entry, reset_drain_open_off, therefore holds off_current_tt. The goal on `a` would catch the fault too, but signoff does not accept a goal as the target of a fault ("'goals' is not a check that can catch a fault").

Four times the feedback width left the least ring Vpp at 1.32 V on that block (1.29 V on this one) against the 0.9 V floor, because each feedback PMOS passes high levels only and its series switch, whose NMOS is 0.5 um, conducts weakly at the low end of the swing. The wider devices add capacitance instead, so f0_max falls from 3.22 to 2.73 GHz at ss, which the second entry catches. The feedback_pmos_4x entry stays uncaught under its row in `signoff/pending`.

Three attempts looked for a design that meets every row of the tune bench and drops below the floor under the fault. Each strengthens the feedback path where the switch limits it, and each was measured clean and with the fault's four-times feedback width, on the extracted layout at all five corners, with `tclsh perf/sweep.tcl fb4x -points perf/feedback_4x.points`. Each figure is the least over the corners, with its corner.

| point | change | f0_max (GHz) | tuning ratio | ring Vpp (V) | OUT swing (V) | clean meets every row | ring Vpp with the fault (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| as drawn | none | 3.22 (ss) | 1.173 (sf) | 1.45 (ss) | 1.49 (ss) | yes | 1.32 (ss) |
| attempt 1 | switch NMOS 2 um (from 0.5 um) | 2.97 (ss) | 1.138 (sf) | 1.38 (ss) | 1.57 (ss) | no: f0_max, tuning ratio | 1.03 (fs) |
| attempt 2 | switch PMOS 1.5 times wider | 3.13 (ss) | 1.200 (sf) | 1.42 (ss) | 1.51 (ss) | yes | 1.20 (fs) |
| attempt 3 | feedback PMOS at L = 0.15 um | 3.29 (ss) | 1.204 (sf) | 1.43 (ss) | 1.45 (ss) | yes | 1.30 (fs) |

No attempt breaks the floor. The strongest path, attempt 1, brings the faulted swing closest at 1.03 V but costs the clean block 8% of f0_max and its tuning ratio, and its layout has 18 errors in Magic's rules where the 2 um single-finger switch NMOS is drawn (`tests/layout.test`: layout-switch-nmos-2u, a listed miss), so its extracted figures are of a layout that fails DRC (on the schematic its clean tuning ratio is 1.128 at sf and its faulted swing 1.04 V). The off current was not measured on any point, and attempt 3 puts a PMOS that sees the full supply with EN low at L = 0.15 um. In every faulted point f0_max falls to 2.72 to 2.78 GHz at ss, so the fault is always caught by the f0_max row and never by the swing floor.

### Width changes that no row catches

A random width draw changes one device of the block and asks whether some row catches it. On the block of commit 1d8fac8, with its two-stage buffer, three such changes passed every row, and this section describes that block; on the committed block the tuning ratio row catches `s2_n` twice as wide (1.146 at sf, `perf/trials/stage_ratio.md`), and the other two changes have no counterpart in the four-stage buffer or were not run again. Each was measured again on the sizes of that commit in a copy of the project with the one device changed in `designs/uwb_ring.sizes` (finger widths kept, finger count scaled), `make netlist layout`, and `signoff run signoff/uwb_ring.toml --only drc,lvs,pex,spec`. DRC and LVS passed on each. The block column is the clean block in the same sign-off run as the rest of this guide. The OUT duty cycle is the share of the last 2 ns of the tune bench's transient at fs and VCTRL = 0 V that OUT spends above mid-supply, from a copy of that run's deck with three extra measures (no bench prints it).

| change | f0_max at ss (GHz) | tuning ratio at sf | least OUT swing (V) | burst energy at tt (pJ) | first crossing at ss (ns) | OUT at fs, VCTRL 0 V: low / high level (V), duty |
| --- | --- | --- | --- | --- | --- | --- |
| none (block) | 3.218 | 1.173 | 1.489 (ss) | 7.77 | 0.341 | 0.21 / 1.72, 57% |
| `buf2_n` x4 (buffer output NMOS, 35.68 um in 16 fingers) | 3.215 | 1.172 | 1.139 (fs) | 8.32 | 0.344 | 0.01 / 1.14, 27% |
| `dly3_n` x0.25 (delay-chain NMOS, 0.5 um) | 3.219 | 1.173 | 1.491 (ss) | 7.80 | 0.340 | not measured |
| `s2_n` x2 (ring stage 2 NMOS, 8.4 um in 4 fingers) | 3.285 | 1.152 | 1.071 (fs) | 7.44 | 0.352 | 0.76 / 1.83, 79% |

The `dly3_n` change is harmless. The smaller NMOS pulls `en_dly_b` low later, so at ss the feedback switches close about 100 ps (PMOS) and 150 ps (NMOS) later after EN rises (`signoff sim signoff/uwb_ring.toml release --corner ss`: 0.524 and 0.702 ns against 0.423 and 0.551 ns). The first crossing does not move, because the ring starts at full gain in either case, and the release still comes before the third rising crossing of `ring`, where the tune bench starts to time the period. Every row's figure moves by under 0.4%, except the mismatch sigma at VDD, a statistic of 40 samples, at 0.0039 against 0.0038. No row should catch it, because the specification sets no limit on the release time.

The `buf2_n` and `s2_n` changes show a weakness of the benches. Both skew OUT: the wide buffer NMOS keeps OUT low for 73% of the period at fs and lets it rise only to 1.14 V, and the strong stage 2 NMOS skews the ring so that OUT stays high for 79% of the period and falls only to 0.76 V. The only figure of OUT that any bench prints is its swing, so the out_swing row sees the skew only once it has cut the swing under 0.9 V, here from 1.49 V to 1.14 and 1.07 V. No row could catch either change as drawn, because the specification sets no limit on OUT's duty cycle or levels, and both designs meet every row that it does set. The `buf2_n` change also costs 0.55 pJ a burst and 26 um2 of area (342.7 against 316.9 um2), within their limits. The `s2_n` change raises f0_max but leaves the tuning ratio at sf 0.2% over its limit, against 2.0% on the block.

## Benches

| bench | deck | what it prints |
| --- | --- | --- |
| tune | `benches/tune.sp` | EN rises at 100 ps; VCTRL from 0 V to VDD in equal steps of at most 0.3 V, one 6 ns transient each. f0 is taken over four periods after the first two rising crossings of `ring`, and only where at least seven rising crossings exist; a point with fewer is printed as stopped. Vpp of `ring` and the swing of OUT are maximum minus minimum over the last 2 ns. Figures: f0_max_ghz, f0_min_ghz, tuning_ratio, vpp_min_v, out_vpp_min_v |
| off | `benches/off.sp` | EN low, DC sweep of VCTRL from 0 V to VDD in 50 mV steps. Figures: supply_na, the largest VDD current, and a_drop_mv, the largest drop of `a` below VDD |
| release | `benches/release.sp` | EN rises at 100 ps, one 1.5 ns transient at each end of the tuning range. Prints the first OUT crossing and the switch release edges from EN (no row) |
| burst | `benches/burst.sp` | a 4 ns period run, then seven 2 ns bursts with 2 ns gaps, the first six stopped a sixth of a period apart, at both ends of the tuning range, with a 5 ps step. Prints OUT's level before each enable edge and each first-fall delay, or "not found". Figures: t_first_ns, start_spread_ps (left out where a period or a first fall is not found), energy_pj (see "Bursts") |
| mc | `benches/mc.sp` | one mismatch sample a run, a 3 ns transient at each end of the tuning range, f0 over four periods after the third rising crossing of `ring`, where at least seven exist, and "none" otherwise. Figures: f0_fast_ghz (VCTRL = 0 V), f0_slow_ghz (VCTRL = VDD) |
| vctrl | `benches/vctrl.sp` | VCTRL on a 1 pF hold capacitor that a switch sets in the operating point and leaves floating 100 ps before three 2 ns bursts, at VCTRL = 0 V, VDD/2 and VDD; then the VCTRL pin current with EN low over VCTRL from 0 V to VDD. Figures: kick_mv, the largest change of the hold node over one burst, and pin_na, the largest pin current (no row) |
| pump | `benches/pump.sp` | the charge pump on the block's VCTRL pin while EN bursts: single up and down pulses at 0.3 V, VDD/2 and VDD - 0.3 V, then 1 us idle, and a sweep of the hold levels. Figures: step_mv, step_up_mv, step_down_mv, droop_mv_per_us, match_low_v, match_high_v (`doc/sizing.md`, "Charge pump") |
| wiring | `bin/kerf wiring` (a command) | the tune and burst benches, unchanged, on the project's extraction at the corner's own wiring (see "RC corners"). Figures: those of the tune and burst benches |
| predict | `bin/kerf predict` (a command) | the equations' frequency at both ends of the tuning range against ngspice on the extracted block, with the tune bench's measures. Figure: error_pct, the larger error of the two ends, for the stretch row prediction_error (`doc/sizing.md`) |

OUT carries 100 fF in every bench. signoff supplies the models, the corner and the cell netlist. The off bench's a_drop_mv reaches the run through the stretch row `a_hold` of `signoff/uwb_ring.toml`, and the goal on `spec.a_hold` gates it. To see the per-point lines, run `signoff sim signoff/uwb_ring.toml tune --corner ss` and read `build/signoff/uwb_ring.sim.tune/spec/tune/ss/run.log`.

The benches are checked in `tests/bench.test` on stand-in cells from `tests/cases/`. The burst, mc and vctrl checks are described with their figures. A stand-in ring of known frequency rising and falling with VCTRL gives the right highest and lowest f0 in both orders, a ring with six rising crossings gives no frequency and one with seven does, a point where the ring stops gives a swing near 0 V, VCTRL reaches 1.71 V in steps of at most 0.3 V, and a missing or broken cell gives no figures. The off bench is checked with stand-in currents and levels of `a` rising and falling with VCTRL, with `a` held at 1.5 V at two supplies, and with a cell that has no node `a`.

The scripts under `perf/` run outside CI: `baseline.tcl` (Nelder-Mead against `kerf size`, `doc/sizing.md`), `sweep.tcl` (size sweeps in their own copies, with three views: `schematic` and `extracted` run the tune bench at every corner on the schematic and on signoff's extraction, and `wiring` runs `make extract` and the wiring bench at ss on the hrhc extraction), `loss.tcl` with `f0_ss.sp` (extraction loss by resistor group), `loss_layers.tcl` with the same deck (loss by layer of the tech file and by net, "Where the corner loss goes"), `rc_styles.tcl` (f0 at ss at each of Magic's extraction styles, "RC corners") and `start_spread.tcl` with `start_spread.sp` (start of seven bursts with and without the reset drain). Their own parsing and reduction are checked in `tests/baseline.test`, `tests/sweep.test`, `tests/loss.test`, `tests/loss_layers.test` and `tests/start_spread.test`, and `kerf paths` in `tests/paths.test`, whose resistances are compared with ngspice runs of the same resistor networks.

## Views

| view | file | written by |
| --- | --- | --- |
| symbol | `xschem/uwb_ring.sym` | `bin/kerf emit uwb_ring` (`make netlist`) |
| LEF abstract | `views/uwb_ring.lef` | a committed copy of `build/lef/uwb_ring.lef`, which `make layout` writes |
| Verilog-A model | `views/uwb_ring.va`, with its tables in `views/uwb_ring_fit.va` | the model by hand; the tables by `bin/kerf model` (`make model-fit`) |
| model as a subcircuit | `views/uwb_ring_model.spice` | by hand: places the compiled model as `uwb_ring`, with the block's ports |

### LEF

`layout/uwb_ring.tcl` writes the LEF with Magic's `lef write -hide` after the GDS. The macro is CLASS BLOCK, 35.47 by 8.99 um, with its origin at the lower left of the bounding box (ORIGIN 0.52 0). Each layer that the block draws, from nwell to met2, is one obstruction outside the pins. `signoff run signoff/uwb_ring.toml` checks the abstract against the layout (`lef`: size, pins on their own nets, all metal covered) and the committed copy against the one that `make layout` has just written (`rebuilt`); a change to the layout that moves the LEF therefore fails sign-off until you copy `build/lef/uwb_ring.lef` to `views/` and commit it.

| pin | direction, use | layer | shape (um, in the cell's coordinates) |
| --- | --- | --- | --- |
| VDD | inout, power | met1 | -0.32 8.40 to -0.12 8.88 |
| VSS | inout, ground | met1 | -0.32 0.00 to -0.12 0.48 |
| EN | input, signal | met1 | -0.52 3.56 to 0.58 3.70 |
| VCTRL | input, analog | met2 | -0.52 8.06 to 12.955 8.20 |
| OUT | output, signal | met1 | 33.81 5.16 to 34.91 5.30 |

Magic writes each pin as the metal tile at its label's lower left corner. The rails' contacts split their met1 into tiles, so the VDD and VSS pins are only the rails' left ends, and the rest of each rail lies under the met1 obstruction: connect the supplies at the left edge. The rails are labelled whole in the layout all the same. In the local sign-off run of the commit that added the views, `lef` passed its three items (0 pieces of metal under no PIN or OBS, 5 pins, 35.41 by 8.92 um, the block's size then) and `rebuilt` found the committed LEF equal to the built one.

### Verilog-A model

The model `uwb_ring` has the block's ports in the block's order. It stands for the extracted block at tt, 1.8 V and 27 C, with OUT into about 100 fF, and it is what you simulate in place of the transistor netlist at system level.

- EN is high above VDD/2. A timer inside the model counts from the enable edge, and the ring starts so that OUT first falls at the extracted block's first-fall delay, a quarter period after it starts.
- f0 and the peak-to-peak swing of OUT follow VCTRL through tables at the tune bench's seven points, 0 V to VDD in 0.3 V steps, linear between points and held beyond the ends. The first-fall delay and the supply current follow f0, between the burst bench's two ends: against f0 they track the ring's speed, which flattens above VDD/2, where a line against VCTRL missed the extracted first fall at VDD/2 by 6.6 ps.
- OUT is driven through 10 ohm from VDD up and to VSS down, never both, so the load's charge comes from VDD as in the block. The rest of the supply current, the core current, is the burst energy less what OUT draws into 100 fF; `kerf model` finds it from two runs of the model with no core current and with 1 mA.
- With EN low, OUT rests at VDD, as the block does, and the supply draws the off bench's highest current. Both supply currents scale with VDD over 1.8 V.
- Not modelled: other corners, temperatures and supplies (f0 does not follow VDD), mismatch and jitter, the current of the VCTRL pin (the model's VCTRL draws none), and the swing's dependence on the load.

To use it in ngspice, compile it with `make model` (openvaf writes `build/model/uwb_ring.osdi`), include `views/uwb_ring_model.spice` in place of the netlist, and load the model at the start of the control section with `pre_osdi build/model/uwb_ring.osdi`, a path from the folder where ngspice runs.

`make model-fit` runs `bin/kerf model`, which reads the tt runs of the tune, burst and off benches of the last `signoff run` in `build/signoff/uwb_ring/spec`, writes `views/uwb_ring_fit.va` and compiles the model. `make model-compare` runs `bin/kerf model --compare`, which runs `benches/model.sp` on the model and on the extracted netlist of that sign-off run (`build/signoff/uwb_ring/netlists/uwb_ring.spice`), with the stimuli of the tune, burst and off benches at VCTRL = 0 V, VDD/2 and VDD, prints the table below and exits 1 when a figure is outside its tolerance. The f0 and first-crossing tolerances, 3% and 20 ps, are those the model was built to; the others are the tool's own. f0 is taken at OUT on both, over four periods after the first two rising crossings. `.ci/run` runs both after sign-off and fails when the fit changes the committed tables.

Agreement at tt, from `make model-compare` after `make signoff` and `make model-fit` on this commit:

| VCTRL (V) | figure | model | extracted | error | tolerance |
|---|---|---|---|---|---|
| 0 | f0 (GHz) | 4.39785 | 4.38677 | +0.25% | 3 % |
| 0 | OUT swing (V) | 1.28426 | 1.28468 | -0.03% | 5 % |
| 0 | first crossing (ps) | 346.733 | 345.403 | +1.3 ps | 20 ps |
| 0 | burst energy (pJ) | 7.90805 | 7.88799 | +0.25% | 5 % |
| 0 | off current (nA) | 2.82113 | 2.82113 | +0.00% | 5 % |
| 0.9 | f0 (GHz) | 3.66457 | 3.66308 | +0.04% | 3 % |
| 0.9 | OUT swing (V) | 1.51796 | 1.51835 | -0.03% | 5 % |
| 0.9 | first crossing (ps) | 332.748 | 331.621 | +1.1 ps | 20 ps |
| 0.9 | burst energy (pJ) | 7.70321 | 7.69003 | +0.17% | 5 % |
| 0.9 | off current (nA) | 2.82113 | 2.81718 | +0.14% | 5 % |
| 1.8 | f0 (GHz) | 3.65844 | 3.65718 | +0.03% | 3 % |
| 1.8 | OUT swing (V) | 1.5199 | 1.52029 | -0.03% | 5 % |
| 1.8 | first crossing (ps) | 332.629 | 331.189 | +1.4 ps | 20 ps |
| 1.8 | burst energy (pJ) | 7.70204 | 7.68209 | +0.26% | 5 % |
| 1.8 | off current (nA) | 2.82113 | 2.81347 | +0.27% | 5 % |

At 0 V and VDD the tables were fitted to signoff's runs of the same stimuli, so the close agreement there mostly shows that the compiled model reproduces its tables. VDD/2 is a table point for f0 and the swing only; its first crossing, energy and off current come from between the ends.
