# Layout trials for the ring nodes

These trials cut the wiring loss of the ring nodes `a`, `b` and `ring` in the layout, with the sizes of `designs/uwb_ring.sizes` unchanged. At the start (commit c6958f3) the block ran at 2.983 GHz at ss on its hrhc extraction, under the 3.1 GHz of f0_max, and after the kept changes it runs at 3.160 GHz. Each change was measured on its own, on top of the changes kept before it, and kept only when f0 rose on the hrhc extraction and did not fall on the nominal one.

## How a row is measured

Every row is one layout, built with `make layout`, which also prints its size and its error count in Magic's full rules. It is extracted with `bin/kerf extract --style hrhc` and `bin/kerf extract --style nominal`, and `perf/f0_ss.sp` is run with ngspice on each `build/extract/STYLE/uwb_ring.spice`. The deck gets the ss section of the kit's models, 85 C and a 1.71 V supply after its title line, as the perf scripts put them in (`perf/common.tcl`), with VCTRL at 0 V and 100 fF on OUT. The last column names the layout: a commit of branch trial-parasitics, or a patch of this folder applied with `patch -p1` to a copy of the named commit. The area is the bounding box in um.

## What was kept

| change | hrhc f0 (GHz) | nominal f0 (GHz) | area | kept | layout |
| --- | --- | --- | --- | --- | --- |
| none (start) | 2.983 | 3.335 | 34.39 x 8.95 | | commit c6958f3 |
| `sw1_p` puts `a` on its shared middle column and `f1` on its edges | 2.994 | 3.353 | 34.39 x 8.95 | yes | c6958f3 with `sw1_p` as in 46c55f4 |
| the same for `fb2` (`a`) | 3.022 | 3.384 | 34.39 x 8.95 | yes | c6958f3 with `sw1_p` and `fb2` as in 46c55f4 |
| the same for `fb3` (`b`) | 3.049 | 3.416 | 34.39 x 8.95 | yes | commit 46c55f4 |
| edge bars along the diffusion edges, off the gate contact bars; `s1_bot` metal1 at 60% so that they pass | 3.090 | 3.449 | 34.39 x 8.95 | yes | commit 9976964 |
| gate links of `s1` and `s2` at the end of their gate bars nearer the driver | 3.095 | 3.455 | 34.39 x 8.95 | yes | commit 37b278d |
| each feedback PMOS meets its switch PMOS on the feedback net, two columns 0.36 um apart | 3.107 | 3.465 | 33.76 x 8.95 | yes | commit 50b5856 |
| P edge bars over the diffusion's end, N edge bars across its edge | 3.127 | 3.478 | 33.76 x 8.95 | yes | commit 2f09ef8 |
| `reset` right beside `s1_p` | 3.129 | 3.480 | 33.76 x 8.95 | yes | commit 77267ee |
| the kit's metal1 over 80% of the VSS source columns, from 70% | 3.131 | 3.481 | 33.76 x 8.95 | yes | commit 5c2ab54 |
| the footer puts `s1_bot` on its edges and meets `s1_n` there | 3.154 | 3.500 | 33.55 x 8.95 | yes | commit aa46513 |
| the switch NMOS right beside the stage whose output they share | 3.160 | 3.508 | 33.55 x 8.95 | yes | commit a2f3178 |

On the kept layout, `tclsh perf/rc_styles.tcl -jobs 2` gives 3.160 GHz at hrhc and 3.507 GHz at the nominal style from its own runs. Moved one at a time on aa46513, the switch NMOS of `a`, `b` and `ring` gave 3.155, 3.159 and 3.154 GHz at hrhc and 3.502, 3.506 and 3.500 GHz nominal, none of them slower.

The first three rows move drain diffusion off the ring nodes. A two-finger device shares its middle column between both fingers, so a ring node there carries about half the junction of a node on the two edge columns, and the feedback nets take the edges instead. The edge bars ran over the gate contact bars of their own stage, which coupled each stage's output to its input.

## What was not kept

| change | hrhc f0 (GHz) | nominal f0 (GHz) | area | kept | layout |
| --- | --- | --- | --- | --- | --- |
| channel tracks at a 0.50 um pitch | 2.987 | 3.341 | 34.39 x 9.35 | no, 0.1% for 0.40 um of height | c6958f3, the track pitch edited as in `track_pitch_100.patch` |
| the same, on the kept layout | 3.146 | 3.495 | 33.55 x 9.35 | no | `track_pitch_100.patch` on aa46513 |
| outer tracks 0.20 um farther from the edge bars | 3.143 | 3.493 | 33.55 x 9.35 | no | `track_gap.patch` on aa46513 |
| outer tracks 0.10 um nearer the edge bars | 3.155 | 3.501 | 33.55 x 8.75 | no, 2 errors in Magic's full rules | `channel_short.patch` on aa46513 |
| track levels in the opposite order | 3.138 | 3.485 | 33.55 x 8.95 | no | `tracks_mirrored.patch` on aa46513 |
| ring track on the middle level | 3.127 | 3.474 | 33.55 x 8.95 | no | `ring_track_middle.patch` on aa46513 |
| edge bars 0.58 um from the diffusion, beyond the gate contact bars | 2.939 | 3.300 | 34.39 x 9.55 | no | c6958f3, the edge bars moved as in `edge_bars_below_gate_bars.patch` |
| the same, on the kept layout | 3.054 | 3.423 | 33.55 x 9.55 | no | `edge_bars_below_gate_bars.patch` on aa46513 |
| both edge bars over the diffusion's end | 3.093 | 3.448 | 33.76 x 8.95 | no | 50b5856, P bars 0.07 um and N bars 0.07 um inside the diffusion |
| N edge bars 0.04 um further over the diffusion than kept | 3.092 | 3.447 | 33.76 x 8.95 | no | 50b5856, P bars as kept, N bars centred 0.02 um inside the diffusion |
| supply metal1 over 50%, 60%, 85% of the source columns | 2.975, 2.980, 2.980 | 3.330, 3.333, 3.332 | 34.39 x 8.95 | no | c6958f3, `draw::metal_columns` edited |
| supply metal1 over 100% of the source columns | 2.966 | 3.317 | 34.39 x 8.95 | no, 70 errors in Magic's full rules | c6958f3, `draw::metal_columns` edited |
| supply metal1 over 60% of the source columns | 3.149 | 3.497 | 33.55 x 8.95 | no | `source_metal_60.patch` on aa46513 |
| VSS metal1 over 85% or 90% of its columns | 3.130, 3.128 | 3.480, 3.479 | 33.76 x 8.95 | no, 6 and 8 errors in Magic's full rules | 77267ee, `draw::metal_columns` edited |
| `s1_bot` metal1 over 40% of its columns | 3.152 | 3.498 | 33.55 x 8.95 | no | `s1_bot_metal_40.patch` on aa46513 |
| the kit's metal1 over 30% of every ring drain column, from the channel side | 2.972 | 3.324 | 34.39 x 8.95 | no | c6958f3, as in `drain_metal_channel_side.patch` |
| the same, on the kept layout | 3.136 | 3.481 | 33.55 x 8.95 | no | `drain_metal_channel_side.patch` on aa46513 |
| a second via1 at edge bar landings, at track landings, and a second mcon on gate links | 2.979 | 3.325 | 34.39 x 8.95 | no | c6958f3, as in `double_cuts.patch` |
| the second mcon on gate links alone | 2.984 | 3.335 | 34.39 x 8.95 | no | c6958f3, the link part of `double_cuts.patch` |
| all double cuts, on the kept layout | 3.144 | 3.479 | 33.55 x 8.95 | no, 6 errors in Magic's full rules | `double_cuts.patch` on aa46513 |
| li gate links 0.23 um wide | 3.082 | 3.442 | 34.39 x 8.95 | no | 9976964, link width and li separation edited |
| li gate links 0.50 um wide | 3.153 | 3.499 | 33.55 x 8.95 | no | `gate_links_wide.patch` on aa46513 |
| gate link of `s3` at the left end of its gate bars as well | 3.151 | 3.498 | 33.55 x 8.95 | no | `link_sides_s3.patch` on aa46513 |
| `reset` right of `s1_p` | 3.072 | 3.430 | 35.40 x 8.95 | no, 2 errors in Magic's full rules | `reset_right_of_s1.patch` on 37b278d |
| each feedback PMOS and its switch sharing one column | 3.117 | 3.475 | 32.68 x 8.95 | no, 6 errors in Magic's full rules | 37b278d, `route::abut` with no gap |
| switch PMOS gates toward the channel, on an en_dly_b track | 3.134 | 3.486 | 33.55 x 8.95 | no | `switch_gates_in_channel.patch` on aa46513 |
| a source contact column for every finger (branch trial-pairs) | 3.101 | 3.450 | 35.97 x 8.95 | no, left for later | 9976964 with the change of `paired_sources.patch` |
| the same, after the feedback devices met | 3.108 | 3.464 | 35.34 x 8.95 | no | `paired_sources.patch` on 50b5856 |

The loss is mostly capacitance now, so a change that adds metal near a ring node loses more than its resistance gains. That is why the double cuts, the drain metal and the paired source columns do not pay on this layout. The paired columns gained 0.38% at hrhc on 9976964, but their wider devices lengthen the tracks, and once the feedback devices met they gained nothing.

The patches `drain_metal.patch`, `gate_contacts_both_ends.patch` and `gate_links_narrow.patch` are older trials, made on earlier layouts of the block, and none of them applies to the kept layout. Of the new patches, `reset_right_of_s1.patch` and `paired_sources.patch` apply to the commits named in their first lines, and the others to the kept layout.

## Figures of the kept layout

The table compares the start with the kept layout in the benches of `signoff/uwb_ring.toml`. The tune rows come from `signoff sim signoff/uwb_ring.toml tune --out build/par_tune`, on signoff's nominal extraction at every corner, and give the least value over the corners with its corner. The wiring rows come from `make extract` and then `signoff sim signoff/uwb_ring.toml wiring --corner ss --out build/par_wiring`, the tune and burst benches on the project's hrhc extraction. Both ran with `taskset -c 6,7`, and the start was run the same way in a copy of commit c6958f3.

| figure | limit | start (c6958f3) | kept (a2f3178) |
| --- | --- | --- | --- |
| tune: f0_max (GHz) | at least 3.1 | 3.331 (ss) | 3.498 (ss) |
| tune: least tuning ratio | at least 1.15 | 1.1666 (sf) | 1.1660 (sf) |
| tune: least ring Vpp (V) | at least 0.9 | 1.443 (ss) | 1.433 (ss) |
| tune: least OUT swing (V) | at least 0.9 | 1.204 (tt) | 1.122 (sf) |
| wiring at ss: f0_max (GHz) | at least 3.1 | 2.983 | 3.160 |
| wiring at ss: tuning ratio | at least 1.15 | 1.2201 | 1.2188 |
| wiring at ss: ring Vpp, OUT swing (V) | at least 0.9 | 1.425, 1.242 | 1.414, 1.167 |
| wiring at ss: first crossing (ns) | at most 0.5 | 0.511 | 0.497 |
| wiring at ss: start spread (ps) | at most 30 | 23.6 | 23.7 |

The first crossing at ss on hrhc wiring now meets its row, by 0.6%, and f0_max on hrhc wiring by 1.9%. The OUT swing falls with the faster ring but stays about 25% over its floor, and the tuning ratio at sf keeps 1.4% over its limit.
