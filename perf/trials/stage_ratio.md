# Ring stage width ratios

The sizing equations draw the PMOS of each ring stage at mu_n/mu_p times its NMOS, so the width ratio of stages 2 and 3 follows from the effective mobilities alone (2.58 in the committed sizes) and the refinement never moves it. The points below change that ratio on the committed `designs/uwb_ring.sizes` (ring width scale 3.722 um) and measure what it does to f0_max at ss, the tuning ratio and the OUT swing. Each point is one edit of the sizes file and was not sized again with `kerf size`.

| point | change from the committed sizes | widths (um) and fingers |
| --- | --- | --- |
| as_drawn | none | `s1_p` 8.84 in 4, `s2_p` 9.64 in 4, `s3_p` 11.1 in 5, `s2_n` 3.74 in 2, `s3_n` 4.3 in 2 |
| ring_pmos_0.85 | every ring-stage PMOS 0.85 times as wide | `s1_p` 7.52 in 4, `s2_p` 8.2 in 4, `s3_p` 9.44 in 4 |
| ring_pmos_1.2 | every ring-stage PMOS 1.2 times as wide | `s1_p` 10.6 in 5, `s2_p` 11.55 in 5, `s3_p` 13.32 in 6 |
| s2_n_x2 | stage 2 NMOS twice as wide | `s2_n` 7.48 in 4 |
| s2_p_x2 | stage 2 PMOS twice as wide | `s2_p` 19.28 in 8 |
| s3_n_x1.5 | stage 3 NMOS 1.5 times as wide | `s3_n` 6.45 in 3 |

The finger count is scaled with the width and raised where a finger would pass 2.5 um, and every finger stays on the 0.01 um grid of `kerf size`. The total widths are therefore within 0.2% of their factor (`s2_p` at 1.198 in ring_pmos_1.2, for example). The points are in `perf/levers.points`.

## Running the sweep

You run every point from the project's root with the command below. It copies the project once a point, builds each copy with `make netlist layout`, and runs three views in it: the tune bench at every corner on the schematic and on signoff's extraction, then `make extract` and `signoff sim signoff/uwb_ring.toml wiring --corner ss`, which runs the tune and burst benches on the project's hrhc extraction, the ss corner's own wiring. The six points took 39 minutes with two at once, under a prefix of `taskset -c 6,7`.

```
tclsh perf/sweep.tcl levers -points perf/levers.points -views {schematic extracted wiring} -jobs 2
```

The table and each view's values file are written under `build/sweep/levers/`. DRC and LVS were checked afterwards in each point's copy with `signoff run signoff/uwb_ring.toml --only drc,lvs,pex`.

## Figures

The least tuning ratio and OUT swing are over the five corners, with the corner where they fall. The first crossing is the burst bench's latest over both tuning ends in the wiring run at ss.

| point | f0_max at ss (GHz), schematic / extracted / hrhc | change at hrhc | least tuning ratio, schematic / extracted | least OUT swing (V), schematic / extracted | first crossing at ss, hrhc (ns) |
| --- | --- | --- | --- | --- | --- |
| as_drawn | 4.292 / 3.552 / 3.207 | | 1.167 (sf) / 1.168 (sf) | 1.15 (ss) / 1.24 (ss) | 0.475 |
| ring_pmos_0.85 | 4.304 / 3.591 / 3.248 | +1.3% | 1.166 (sf) / 1.168 (sf) | 1.08 (fs) / 1.21 (ss) | 0.473 |
| ring_pmos_1.2 | 4.219 / 3.474 / 3.135 | -2.2% | 1.164 (sf) / 1.166 (sf) | 1.16 (ss) / 1.22 (ss) | 0.482 |
| s2_n_x2 | 4.368 / 3.592 / 3.234 | +0.9% | 1.143 (sf) / 1.146 (sf) | 0.93 (ss) / 0.97 (ss) | 0.486 |
| s2_p_x2 | 4.040 / 3.347 / 3.015 | -6.0% | 1.168 (sf) / 1.169 (sf) | 1.01 (ff) / 1.22 (ss) | 0.468 |
| s3_n_x1.5 | 4.361 / 3.601 / 3.235 | +0.9% | 1.153 (sf) / 1.154 (sf) | 0.95 (fs) / 1.11 (ss) | 0.461 |

The margin below is the lesser of f0_max at ss on the hrhc wiring over 3.1 GHz and the tuning ratio at sf on signoff's extraction over 1.15. The sf corner names no resistor or capacitor corner, so its own wiring is the nominal one that signoff extracts. The area is signoff's bounding box.

| point | f0_max at ss, hrhc, over 3.1 GHz | tuning ratio at sf, extracted | over 1.15 | margin | least ring Vpp (V), extracted | area (um2) | DRC, LVS |
| --- | --- | --- | --- | --- | --- | --- | --- |
| as_drawn | +3.44% | 1.1681 | +1.57% | +1.57% | 1.44 (ss) | 319.9 | pass, pass |
| ring_pmos_0.85 | +4.78% | 1.1682 | +1.59% | +1.59% | 1.41 (ss) | 313.9 | pass, pass |
| ring_pmos_1.2 | +1.14% | 1.1657 | +1.37% | +1.14% | 1.47 (ss) | 328.9 | pass, pass |
| s2_n_x2 | +4.32% | 1.1460 | -0.35% | -0.35% | 1.46 (ss) | 319.9 | pass, pass |
| s2_p_x2 | -2.74% | 1.1688 | +1.63% | -2.74% | 1.47 (ss) | 337.3 | pass, pass |
| s3_n_x1.5 | +4.34% | 1.1538 | +0.33% | +0.33% | 1.48 (ss) | 319.9 | pass, pass |

ring_pmos_0.85 gives the greatest least margin, +1.59% against +1.57% for the block as drawn, and no other point beats the block. The tuning ratio at sf binds both, and it moves by only 0.0001 between them, so the gain is in name only. The narrower PMOS gain 1.3% of f0_max at ss on the hrhc wiring, where the block already has 3.4% in hand, and they lower the least OUT swing on the schematic from 1.15 V (ss) to 1.08 V (fs). Every PMOS 1.2 times as wide loses 2.2% of f0_max at hrhc and 0.0024 of the ratio at sf.

The NMOS changes run faster but skew the ring. Twice the `s2_n` width gains 0.9% at hrhc, but the tuning ratio at sf falls to 1.146, under the 1.15 row, and OUT swings only 0.97 V at ss on signoff's extraction. On this block the tuning_ratio row therefore catches the change that passed every row on an earlier block (the block's user guide, "Width changes that no row catches"). `s3_n` 1.5 times as wide gains as much, 0.9%, and leaves a margin of 0.33% on the ratio with 0.95 V of OUT swing at fs on the schematic. Twice the `s2_p` width costs 6.0% at hrhc and misses f0_max there at 3.015 GHz, although it still meets 3.1 GHz on signoff's extraction (3.347 GHz).

The first crossing at ss on the hrhc wiring lies between 0.461 ns (s3_n_x1.5) and 0.486 ns (s2_n_x2) on every point, against the 0.5 ns of the first_crossing row.

## Not run

No whole `signoff run` was made on the points, and the lock, lef, rebuilt, goal and fault checks were not run on them. The burst bench ran only at ss in the wiring run, and the off, release, mc, vctrl and pump benches were not run, so neither the off current at ff 85 C, which the wider `s2_p` of ring_pmos_1.2 and s2_p_x2 can raise, nor the start spread at the other corners was measured. The wiring bench ran at ss alone, so the ff corner's lrlc wiring was not measured. The OUT duty cycle, which the skewed points change, is printed by no bench and was not measured.
