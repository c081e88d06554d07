# Stage 1 forms

Stage 1 of `uwb_ring` is a NAND of `ring` and EN that drives `a`. Its NMOS `s1_n` sits on `a` above the footer `s1_foot`, and the reset PMOS holds `a` at VDD while EN is low, so the block rests at `a` = 1, `b` = 0, `ring` = 1 and OUT = 1. The forms below keep one off state with OUT resting high, because the first-crossing row counts the first falling edge of OUT. Each of forms 2 to 5 is a patch in this folder on the committed sizes, one change from the committed block, and none was sized again with `kerf size`.

| form | patch | change from the committed block |
| --- | --- | --- |
| 1, NAND as built | none | the reference |
| 2, stack swapped | `stage1_stack_swapped.patch` | `s1_foot` on `a` and `s1_n` on VSS, each at its own width |
| 3a, footer 3 times `s1_n` | `stage1_footer_3x.patch` | `s1_foot` 15.75 um in 7 fingers, `s1_n` kept at 5.25 um |
| 3b, footer 4 times `s1_n` | `stage1_footer_4x.patch` | `s1_foot` 21.06 um in 9 fingers, `s1_n` kept at 5.25 um |
| 3c, kerf::size stack of 3 | `stage1_stack_3.patch` | series width kept at 3.5 um: `s1_n` 4.68 um in 2 fingers, `s1_foot` 14.04 um in 6 |
| 3d, kerf::size stack of 4 | `stage1_stack_4.patch` | series width kept at 3.5 um: `s1_n` 4.38 um in 2 fingers, `s1_foot` 17.5 um in 7 |
| 4, NAND at stage 3 | `stage3_nand.patch` | `ring` = NAND(`b`, EN) with `s3_foot` and the reset PMOS on `ring`, stage 1 a plain inverter |
| 5, NOR at stage 2 | `stage2_nor.patch` | `b` = NOR(`a`, `en_b`) with a PMOS header and an NMOS pull-down on `b`, schematic only |

Forms 3a and 3b widen the footer alone. Forms 3c and 3d are what `kerf size` draws with its `stack` at 3 and 4 in place of 2, which keeps the series width of the stack and narrows `s1_n`. In forms 4 and 5 the stack widths move with the gate. The plain stage 1 takes the equations' 3.5 um, and the stacked devices take 1.5 and 3 times the NMOS width of their stage (form 4) or its PMOS width (form 5). The floorplan places the stage-1 devices by name, so forms 2 and 4 carry small floorplan edits. Form 5 adds an inverter for `en_b` and the header, which the floorplan has no place for, and `make layout` stops on it.

## Running a trial

Apply the patch to a copy of the project and run the steps below in that copy, with X naming the form. signoff starts the runs of a bench's five corners at once, and a prefix of `taskset -c 0,1` on each command keeps them on two cores.

```
patch -p1 < perf/trials/stage3_nand.patch
make characterise netlist layout extract
signoff run signoff/uwb_ring.toml --only drc,lvs,pex
signoff sim signoff/uwb_ring.toml tune --out build/s1_X
signoff sim signoff/uwb_ring.toml tune --schematic --out build/s1_X_sch
signoff sim signoff/uwb_ring.toml release --out build/s1_X_release
signoff sim signoff/uwb_ring.toml release --schematic --out build/s1_X_release_sch
signoff sim signoff/uwb_ring.toml off --out build/s1_X_off
signoff sim signoff/uwb_ring.toml wiring --corner ss --out build/s1_X_wiring
```

The tune, release and off runs without `--schematic` use signoff's extraction at nominal wiring. The wiring run uses the project's hrhc extraction from `make extract`, the ss corner's own wiring. For form 5, run `make characterise netlist` and the tune, release and off benches with `--schematic`.

## Figures

The margin is the least of f0_max at ss over 3.1 GHz and the tuning ratio at sf over 1.15, on signoff's extraction and, in the second figure, with f0_max at ss taken at hrhc. The sf corner names no resistor or capacitor corner, and its own wiring is therefore the nominal one. The least tuning ratio, ring Vpp and OUT swing are over the five corners, with the corner where they fall.

| form | f0_max at ss (GHz), schematic / extracted / hrhc | least tuning ratio, schematic / extracted | least ring Vpp (V), schematic / extracted | least OUT swing (V), schematic / extracted | margin, extracted / hrhc |
| --- | --- | --- | --- | --- | --- |
| 1 | 4.019 / 3.218 / 2.866 | 1.168 (sf) / 1.173 (sf) | 1.49 / 1.45 (ss) | 1.34 (sf) / 1.49 (ss) | +2.02% / -7.56% |
| 2 | 3.548 / 2.903 / 2.596 | 1.175 (sf) / 1.177 (sf) | 1.51 / 1.48 (ss) | 1.59 (ss) / 1.62 (ss) | -6.36% / -16.26% |
| 3a | 4.069 / 3.254 / 2.894 | 1.164 (sf) / 1.169 (sf) | 1.48 / 1.45 (ss) | 1.36 (sf) / 1.49 (ss) | +1.68% / -6.64% |
| 3b | 4.095 / 3.275 / 2.912 | 1.162 (sf) / 1.167 (sf) | 1.48 / 1.45 (ss) | 1.36 (ss) / 1.48 (ss) | +1.52% / -6.06% |
| 3c | 4.058 / 3.260 / 2.903 | 1.169 (sf) / 1.172 (sf) | 1.49 / 1.46 (ss) | 1.30 (sf) / 1.47 (ss) | +1.94% / -6.35% |
| 3d | 4.064 / 3.244 / 2.891 | 1.170 (sf) / 1.176 (sf) | 1.49 / 1.46 (ss) | 1.27 (sf) / 1.45 (ss) | +2.23% / -6.76% |
| 4 | 3.992 / 3.161 / 2.812 | 1.168 (sf) / 1.170 (sf) | 1.52 / 1.48 (ss) | 1.39 (ss) / 1.53 (ss) | +1.73% / -9.30% |
| 5 | 3.813 / not laid out | 1.180 (sf) / not laid out | 1.51 (ss) / not laid out | 1.43 (ss) / not laid out | not laid out |

The first crossing is the release bench's, at ss. The hrhc column is the burst bench of the wiring run at ss, the latest first crossing over its seven bursts at both tuning ends and the spread of those crossings. The off current and the drop of `a` below VDD are the off bench's, the drop being the largest over the five corners. The area is signoff's bounding box, and DRC and LVS are signoff's `drc` and `lvs` checks.

| form | first OUT crossing at ss (ns), VCTRL 0 V / VDD, schematic | same, extracted | hrhc, first crossing (ns) and start spread (ps) | off current (nA), tt / ff 85 C | drop of `a` below VDD (mV) | area (um2) | DRC, LVS |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 0.280 / 0.262 | 0.341 / 0.321 | 0.381, 23.4 | 2.33 / 442 | 0.0010 | 316.9 | pass, pass |
| 2 | 0.281 / 0.264 | 0.340 / 0.320 | 0.380, 21.2 | 2.32 / 442 | 0.0010 | 316.9 | pass, pass |
| 3a | 0.275 / 0.258 | 0.336 / 0.317 | 0.377, 22.6 | 2.33 / 442 | 0.0012 | 326.2 | pass, pass |
| 3b | 0.273 / 0.256 | 0.334 / 0.315 | 0.374, 22.2 | 2.34 / 442 | 0.0014 | 338.2 | pass, pass |
| 3c | 0.277 / 0.260 | 0.338 / 0.318 | 0.378, 23.2 | 2.33 / 442 | 0.0011 | 323.0 | pass, pass |
| 3d | 0.277 / 0.259 | 0.341 / 0.321 | 0.381, 24.3 | 2.33 / 442 | 0.0013 | 333.1 | pass, pass |
| 4 | 0.175 / 0.171 | 0.216 / 0.212 | 0.244, 8.1 | 1.93 / 368 | 1890, `a` rests at 0 V | 318.5 | pass, pass |
| 5 | 0.303 / 0.292 | not laid out | not laid out | 4.38 / 881, schematic | 1890, `a` rests at 0 V | not laid out | not laid out |

On signoff's extraction, form 3d keeps the greatest least margin, 2.23% against 2.02% for the block as built, and the tuning ratio at sf binds it. Forms 3a and 3b gain f0 at ss but lose tuning ratio at sf, and their margin falls. Form 3d gains 0.8% of f0 and raises the ratio at sf by 0.2%. At the ss corner's own wiring every form still misses f0_max, and form 3b comes closest at 2.912 GHz, 6.1% under the limit. The margins of forms 1 and 3 lie within 0.71 percentage points of each other, which is small against the 7.6% that the block lacks at hrhc.

Form 2 loses 9.8% of f0_max at ss on signoff's extraction and 11.7% on the schematic, and it fails the f0_max row there at 2.903 GHz. In that form `a` carries the drain of the 10.5 um footer in place of the 5.25 um `s1_n`, and `s1_n` discharges `a` through the footer.

Form 4 is 1.8% slower at ss than the block as built on signoff's extraction and 1.9% slower at hrhc. Its first crossing at ss comes 109 to 124 ps earlier, because EN releases `ring` through the footer directly, while in form 1 the first edge passes `a` and `b` first, and its start spread at hrhc is 8 ps against 23 ps. Its off current at ff 85 C is 368 against 442 nA, the ratio of 9.04 to 10.85 um, because `s1_p` sees the whole supply with EN low in place of `s2_p`.

## Off state of forms 4 and 5

In form 4 the reset device holds `ring`, and the block rests at `ring` = 1, `a` = 0, `b` = 1 and OUT = 1. The off bench still measures `a`, and its `a_hold` row fails on this form at every corner with a drop of 1710 to 1890 mV, the full supply. Its tt, ss and ff 85 C decks from the off run (`build/s1_X_off/spec/off/CORNER/run.sp`), with `xdut.a` replaced by `xdut.ring` and run with `ngspice -b` in copies of their folders, give a largest drop of `ring` below VDD of 0.0003, 0.0013 and 0.027 mV over VCTRL. The supply current of those decks is the off bench's, 1.92 to 1.93 nA at tt and 364 to 368 nA at ff 85 C over the whole VCTRL sweep. No DC path remains at any VCTRL, because the open transmission gates still cut every feedback path.

`tests/cases/burst_stop.sp` was run on the schematic netlist of each form at tt, with the kit's tt models, 27 C and 1.8 V, as `tests/offstate.test` writes the deck, and with `ngspice -b`. It stops six bursts a sixth of a period apart at both ends of the tuning range and prints the levels 2.5 ns later. `tests/offstate.test` judges them against the rails of forms 1 to 3 only. The levels of every form were therefore compared with the rails of that form, within 50 mV of the rail and 10 mV of each other, as that test requires.

| form | rails at rest (`a`, `b`, `ring`, OUT) | stops | farthest level from its rail (mV) | largest spread over the stops (mV) |
| --- | --- | --- | --- | --- |
| 1 | VDD, VSS, VDD, VDD | 12 | 5.0 | 0.77 |
| 2 | VDD, VSS, VDD, VDD | 12 | 2.9 | 0.60 |
| 3a | VDD, VSS, VDD, VDD | 12 | 6.4 | 0.72 |
| 3b | VDD, VSS, VDD, VDD | 12 | 7.9 | 0.97 |
| 3c | VDD, VSS, VDD, VDD | 12 | 5.6 | 0.73 |
| 3d | VDD, VSS, VDD, VDD | 12 | 6.4 | 0.77 |
| 4 | VSS, VDD, VDD, VDD | 12 | 13.3 | 2.92 |
| 5 | VSS, VSS, VDD, VDD | 12 | 2.3 | 0.51 |

Every form reaches one off state from every stop phase. In form 4 `ring` is the farthest node, 13.3 mV under VDD after 2.5 ns. After a stop with `ring` low and `b` high, only the 0.5 um reset device pulls `ring` up, and it charges `s3_bot` through `s3_n` as well. With EN held low, the off bench's DC level of `ring` is within 0.03 mV of VDD.

Form 5 is 5.1% slower at ss than the block on the schematic, even with its header at L = 0.15 um, and with that header the block draws 881 nA at ff 85 C against the 1000 nA row. At the block's ratio of extracted to schematic f0 at ss (0.80), an estimate and not a run, it would reach about 3.05 GHz on nominal wiring, under 3.1 GHz. It was not laid out for that reason.

## Not run

No whole `signoff run` was made on the trials, and the lock, lef, rebuilt, goal and fault checks were not run on them. Every laid-out form but form 2 writes a LEF that differs from `views/uwb_ring.lef` (compared with `cmp`), and `rebuilt` would fail on it until that LEF were copied to `views/`. The mc, vctrl and pump benches were not run, and the burst bench ran only at ss in the wiring run. Forms 2 to 5 were not sized again, and their scale and feedback fraction are the committed block's. The `reset_drain_open` fault patch does not apply on top of form 4, whose reset drain lands on `ring`.
