# Sizing with kerf size

`kerf size` sizes a ring variant from delay equations and then trims two scalars in a few ngspice transients on the schematic. The equations set every device ratio, and the refinement moves only the feedback fraction and the ring width scale. You run it through `make size`, which sizes the five variants of the reference (plain, inverter_pmos, inverter_resistor, buffer_resistor and buffer_pmos) and copies the variant named in `designs/winner` to `designs/uwb_ring.sizes`. The schematic, the netlist and the layout of the block are built from that file, so the signed-off block is the tool's output.

## Running it

| command | what it does |
| --- | --- |
| `make characterise` | runs `bin/kerf characterise --corner all`, one ngspice process a corner, into `build/char/CORNER.tcl` |
| `make size` | characterises, then runs `bin/kerf size` for every variant and copies the winner's sizes to `designs/uwb_ring.sizes` |
| `make size-winner` | the same for the winner alone (the command of the mobility_swap fault) |
| `bin/kerf size VARIANT --refine 0` | the equation design alone, with no transient |
| `bin/kerf loss --schematic RUN --extracted RUN --netlist FILE --design TEXT` | writes `designs/extraction_loss.tcl` from the tune and burst benches on the schematic and the wiring bench on the corner extractions, with the scale of `designs/uwb_ring.sizes` |
| `tclsh perf/specs.tcl` | sizes inverter_pmos and inverter_resistor on edited limits files and runs the tune bench at every corner on each design (see "Other specifications") |

`kerf size` prints its targets, the equation design, one line a simulated point with the slack of every row and the running transient count, one line a check at every corner, the feedback window and any warning, and ends with a line that says whether the design meets every row (see "Refinement"). A design that misses a row is still written, and the tool exits 1. A missing corner, a garbled limits, loss or cache file, or an ngspice failure ends it with a message and exit status 1 too, and writes nothing. Each run keeps its decks and logs under `build/size/VARIANT/`, or the folder that `--work` names. kerf marks the folders that it makes with a `.kerf-work` file and empties only those: it refuses a folder that holds other files and no marker, and leaves it as it was.

## Characterisation

`kerf characterise` loads the kit's models once for a corner and measures one 2 um finger of nfet_01v8 and pfet_01v8 at L = 0.15 and 0.18 um, with the source and drain geometry that xschem writes. Corners come from `signoff/uwb_ring.limits.toml`. Every figure is per micron of width.

| figure | how it is measured | nfet, L = 0.15 um, at ss | pfet, L = 0.15 um, at ss |
| --- | --- | --- | --- |
| `ieff` | mean of Id at (Vgs = VDD, Vds = VDD/2) and (Vgs = VDD/2, Vds = VDD) | 170 uA/um | 62.5 uA/um |
| `ih` | Id at Vgs = VDD, Vds = VDD/2 | 309 uA/um | 111 uA/um |
| `vth` | linear extrapolation at the largest gm, Vds = 50 mV | 0.70 V | 0.68 V |
| `cg` | gate capacitance at 1 GHz, mean over Vgs = 0, VDD/2 and VDD, drain at VDD/2 | 1.12 fF/um | 0.93 fF/um |
| `cgd` | gate-drain overlap capacitance, channel off | 0.24 fF/um | 0.08 fF/um |
| `cd` | drain capacitance, channel off, drain at VDD/2 | 0.78 fF/um | 0.52 fF/um |
| `mu` | effective mobility that gives `ieff` in the square law, 2 L ieff / (C_inv (VDD - Vth)^2) | 50.4 cm2/Vs | 19.5 cm2/Vs |

The same run measures res_high_po bodies of 0.35, 0.69 and 1.41 um at L = 1 and 4 um with half the supply across them, and keeps the resistance per micron of length (`rlen`), the fixed part of the two heads (`rend`) and the body capacitance to the substrate in the same two parts. At ss, with the high resistor corner, the 0.35 um body gives 1133 ohm/um and 1069 ohm. `tests/variants.test` (variants-resistor-hand) compares the characterised resistance of a 0.35 by 4 um body at tt with the kit's formula, 590 ohm plus 1112 ohm/um, within 10%.

Every deck of `kerf characterise`, `kerf size`, `kerf rank` and `kerf datasheet` runs in the kit's HSPICE compatibility mode (`set ngbehavior=hsa` in the run folder's `.spiceinit`, as the kit's spinit and signoff set it), and loads a corner as signoff does: the files of the kit's combined library for the process, with the resistor and capacitor corners that the limits file names (high at ss, low at ff, typical elsewhere). The library's own section for a process, such as `.lib sky130.lib.spice ss`, holds typical resistors at every corner. Until the ranking was built, the tool loaded that section without the compatibility mode, so the resistor variants were sized with typical resistors at ss, and every figure was 0.04% to 0.3% off signoff's run of the same deck. Every variant was sized again (the figures below); the block's widths moved by under 1% (F9 and F10 of the design review).

The triode mobility (`mu_lin`, 121 and 35 cm2/Vs) is cached as well, for the record. Its ratio of 3.4 would make every PMOS wider than the drive currents need, so the equations use `mu`. The figures above are from `make size` on this commit (`build/char/ss.tcl`).

Two tests tie the figures to ngspice. `tests/characterise.test` (char-run-tt-second-path) compares the cached `ih` of both devices at tt with a separate operating point of a 4 um device, within 3%. `tests/equations.test` (equations-inverter-hand, equations-inverter-ngspice) computes tp of a 2/5 um inverter into 20 fF at tt by hand from the cache (45.3 ps falling, 56.0 ps rising), takes the same figures from the equations, and runs that inverter in ngspice (34.1 ps falling, 36.6 ps rising). The bound there is a factor of 1.6, tight enough to catch a factor of 2 or swapped edges.

## Equations

The period is T = 6 tp, where tp is the mean of the three stage delays and each stage delay is the mean of its two edges, tp = C_node V / (2 I), with V the supply, or twice the excursion to mid-supply where the feedback shortens the swing. I is `ieff` times the pull-up width or the series pull-down width (stage 1 drives through `s1_n` and `s1_foot` in series). C_node sums, over every device terminal on the node:

- gates, as C_in = C_gs + C_gd (1 + |A_v|), with the gain taken as the swing ratio of the stage that the gate drives;
- drains and sources, at `cd`;
- the feedback path, whose inner net moves with the node through its closed switch;
- the wiring estimate, which is zero against the schematic and the mean extracted node capacitance in the predict bench.

Every PMOS is sized at Wp/Wn = (mu_n/mu_p) (Lp/Ln), which is mu_n/mu_p at equal lengths and keeps the drive of a longer PMOS. The ring stages take the ss figures, which give 2.58. The buffer takes the figures of the corner that each of its edges is sized at. Stage 1 drives through `s1_n` and a footer four times as wide (the tool's `stack`, chosen from the stage-1 forms of `perf/trials/stage1.md`), and the footer is drawn in fingers of `s1_n`'s width so that the layout can join the two on `s1_bot`.

With VCTRL at 0 V each feedback path has the conductance G_f of the feedback PMOS in series with its switch, each taken as 2 I / VDD (the switch at `ieff`, because it sees a moving node). At its peak a node is held off the rail by G_f / (G + G_f) of the supply through the path from its own input, because the next node is then crossing mid-supply. While it switches, its input path fights it with G_f VDD / 2 and the path to the next output helps it by as much, so the swing is what changes. With VCTRL at VDD the feedback PMOS are off and add only their capacitance.

The design point has two scalars. The ring width scale is the NMOS width of stage 2, and stages 1 and 3 are sized to the same delay. The feedback fraction sets each feedback PMOS, and the switch PMOS with it, to that fraction of the width of the stage that it feeds. The switch NMOS, the reset device and the delay chain are fixed in the topology file.

The buffer is sized with VCTRL at 0 V, where OUT has the least time. A two-stage buffer is sized at ff: each stage must reach mid-supply within a quarter of the equations' period there, into 100 fF for stage 2 and into the Miller-loaded input of stage 2 for stage 1. A topology that sets `buffer_input`, as inverter_pmos does with 0.2, tapers its buffer instead. Its first stage's input is that share of the capacitance that the ring node carries without the buffer, its output stage is sized into 100 fF, and the stages between grow by one ratio. Each stage's NMOS is the widest that its edge needs within half the period at ff, sf and fs, and its PMOS likewise with each corner's width ratio, because at a skewed corner the slow device loses the edge first: a four-stage buffer sized at ff alone never swung OUT at fs, and left OUT's first fall 0.6 ns late at sf. No buffer NMOS is under 1.2 um, since the kit's narrow devices drive less per micron than the characterised ones (a first stage of 0.91 um never pulled `buf` under 0.58 V at fs). The share and the half period were chosen with `tclsh perf/buffer_taper.tcl`, which sizes the variant at several shares and budgets at one scale and runs the tune and burst benches on the schematic at every corner; its table is under "Results".

The equations set the fraction where the worst tuning ratio of sf and ff meets its target, on the rising side of the ratio's peak. They set the scale to the least one at which they meet f0_max at ss, but to no more than where the capacitance of the last ring node, without the buffer, is four times the buffer's input capacitance. The ring loads itself, so f0 rises slowly with the scale, and without that bound an equation error of a few percent asks for a very wide ring: solved from f0_max alone, the first equations asked for a 16 um stage-2 NMOS (F5 in the design review table). The plain ring's scale comes from f0_max and that of the other two-stage variants from the bound. A tapered buffer keeps its input a fixed share of the ring node, so neither bound applies to inverter_pmos. What keeps it from a tiny ring is the wiring: every f0 that the equations predict or ngspice measures is referred to the scale at which the loss file was measured. Under that scale the factor is the equations' f0 at ss without the loss file's wiring capacitance on each ring node over f0 with it, at the loss's scale and at the point's, so a narrower ring is judged slower than the loss alone says. Over it the factor is 1, because the fixed wiring resistance then drives more gate: on the hrhc extraction the loss at ss moved only from 1.407 to 1.410 between scales of 3.3 and 4.8 um of a working design, where the capacitance alone would have lowered it by 4%. Where the equations cannot bring a tapered design to f0_max at any scale, it starts from the loss's scale, where the block was measured, and no tapered design starts under half that scale: with f0_max at 2.6 GHz the equations asked for 1.19 um, where they put the tuning ratio at sf 6% high, and the refinement ran out of transients 0.1% short of it.

## Refinement

The targets are the specification's limits scaled by the schematic-to-extracted ratio of each figure at each corner, from the loss file (`--loss`, by default `designs/extraction_loss.tcl`, which `make size` passes too; see "Extraction loss"), with a margin of 2% on f0_max and 1% on the tuning ratio. For f0_max that raises the limit by the extraction loss. For the OUT swing the extracted block swings more than the schematic, so its schematic target is lower than the limit (F4 in the design review table).

| row | binding points | target on the schematic |
| --- | --- | --- |
| f0_max | ss, VCTRL = 0 V | 4.232 GHz |
| tuning_ratio | sf and ff, VCTRL = 0 V and VDD | 1.159 (sf), 1.163 (ff) |
| vpp_floor | fs, VCTRL = 0 V | 0.936 V |
| out_swing | ff and fs, VCTRL = 0 V | 0.798 V (ff), 0.832 V (fs) |

The targets above are those of inverter_pmos against the committed loss, as `make size` prints them.

Every point simulates its binding points together (six transients for inverter_pmos, three for plain), one ngspice process a corner, with the tune bench's measures. The feedback fraction is refined first, against the tuning ratio, and the scale second, against f0_max, since a change of scale keeps the fraction and so the ratio. A row is accepted when its slack lies between 0 and 1.2% (tuning ratio) or 0 and 5% (f0_max). Each round gives each scalar one step, and the rounds go on until every row with a lever is accepted or the transients run out. While another row with a lever is missed, f0_max waits even when it is met by more than its band, because a narrower ring can only cost the row that is short. The fraction never waits: trimming it for a tuning ratio over its band gains f0.

A scalar takes at most three steps from the equations' slope or from a secant. A secant is taken only between two measured points on either side of the aim, because the ratio peaks with the feedback width and a secant across the peak or past the measured points can step to a negative width. Every step stays within 25% of the value it steps from. A step that is clamped to that band, or that leaves more than half of its gap to the aim, is an equation error, and from then on the scalar follows the corrected equations. Once both scalars do, they move together, one point a round: the fraction at the last scale and the scale at the new fraction.

The corrected equations multiply each figure that the equations predict, at each corner and end, by the measured over predicted figure of the points measured along the scalar (at the other scalar's value), taken linearly between those points and held past the outermost one. A per-corner factor was chosen because most of the equations' error changes slowly with the scalars (what they leave out, such as the buffer's Miller load and the fixed devices), while their shape carries how f0 flattens as the ring loads itself and where the ratio peaks. Where the error does change fast, as for the tuning ratio at small scales, the corrected steps undershoot and take more of them (the f0_2.6 case below took four). With one point measured, the corrected equations pass through it, and a step from them is a Newton step along the equations' own curve. A secant between bracketing points is still taken over them. `tests/refine.test` (refine-correction-factor) runs a stand-in ring 20% slower than its equations: the corrected steps land within 0.5% of the scale where the stand-in meets its aim.

A row looks out of reach when the corrected equations stay under its target over the whole range of its scalar (0.5 to 30 um of scale, or a fraction of 0.01 to 1.5) at the other scalar's value, or when the last step of at least 10% moved its slack by less than 0.1 points towards the aim. The scalar then stops, and `kerf size` prints a line with the target, the loss factor, the best point and the figures that show it.

The chosen point, the smallest measured point that meets every row or else the least short one, is then checked at every corner of the limits file. The check runs the binding-point deck at each corner and end that the point lacks, the burst bench at every corner (first_crossing and start_repeat, and burst_energy at tt) and the off bench at tt and at ff 85 C, each row at the corners and temperature of its own line in the limits file. A tune row missed at a corner that the binding points lack adds that corner to them, and the refinement goes on, up to three checks. The check's transients count against the budget of 40, and a step is taken only while the check still fits. The burst and off runs are counted apart as bench runs. The check judges the tune rows against the same raised targets. Each burst row is judged at each of its corners against its limit times the schematic-to-extracted ratio of its figure at that corner in the loss file, with no margin, as for the Vpp floor and the OUT swing. On the extracted block the bursts start later and their starts spread more than on the schematic (DR25 in the design review table), so these limits are tighter than the specification's: a first crossing at ss of 0.35 ns on the schematic and 0.49 ns on the wiring gives a limit of 0.5 ns times 0.35/0.49, or 0.357 ns. The energy limit at tt is raised instead, because the extracted block takes less energy a burst. The off rows keep the specification's limits, because the off current does not depend on the wiring. `kerf size` prints the scaled limits before the refinement, and each check line gives the figure of a burst or off row beside the limit that it was judged against. The mismatch rows are not checked.

`kerf size` exits 0 only when the written point meets every row that the variant can meet at every corner that its check ran. A variant without a tuning PMOS is not sized against the tuning ratio, and says so. Otherwise the tool writes the best point and ends with one line, `kerf size: VARIANT misses ROW at CORNER by X%`, naming the worst corner of each missed row, and exits 1. A burst or off row adds its figure and limit, as in `first_crossing at ss by 3.6% (0.37 ns against 0.3571 ns)`. `make size` stops when the winner misses; another variant's miss is printed and left to the ranking. The loss file names the scale that it was measured at, and a design under half or over twice that scale says so in a warning and in its last line, because the loss of a much smaller or larger ring differs (see "Other specifications").

## Results

The figures below come from `make size` on this commit, with the committed loss file. The Nelder-Mead columns are those of `tclsh perf/baseline.tcl --jobs 2` on an earlier block (the two-stage buffer, the loss on nominal wiring, before the tool's decks took the kit's compatibility mode), which ran `kerf size` and tcllib's Nelder-Mead on the same targets and benches from a neutral start (scale 3 um, fraction 0.5, simplex step 30%) until the first point inside every band. It was not run again on this block, so the two columns are of different designs.

| variant | equations: scale, fraction | equations' f0_max slack at ss | simulated slack at the equation point | refined: scale, fraction | transients | Nelder-Mead transients (earlier block) |
| --- | --- | --- | --- | --- | --- | --- |
| inverter_pmos | 3.722 um, 0.324 | -2.6% | f0_max -0.7%, tuning ratio +2.7% | 3.722 um, 0.268 | 16 | 90 |
| plain | 4.381 um | 0.0% | f0_max -0.2% | 5.065 um | 13 | 3 |

For inverter_pmos, the equations put f0_max at ss 2.6% under its target at any scale, so the tapered design started from the loss's scale, 3.722 um. One fraction step, from 0.324 to 0.268, took the tuning ratio at sf from +2.7% to +0.6% and f0_max from -0.7% to +1.4%, inside both bands, and the scale took no step. The check at every corner took four more transients and seven bench runs and met every row, the burst rows against their limits scaled by the loss: the first crossing at ss 0.355 ns against 0.374 ns (+5.0%), the start spread at ss 18.0 ps against 23.1 ps and the burst energy at tt 8.82 pJ against 11.2 pJ on the schematic. The feedback window at that scale runs from under 0.268 (tuning ratio) to 0.305 (f0_max).

The plain ring has no tuning, so it is sized against f0_max, Vpp and OUT swing alone and cannot meet the tuning ratio. Its equation point was 0.2% short of f0_max at ss, and one scale step met it at 5.065 um, where its burst energy at tt is 10.45 pJ on the schematic against a scaled limit of 11.2 pJ.

The taper of inverter_pmos's buffer comes from `tclsh perf/buffer_taper.tcl -shares "0.15 0.2 0.3" -budgets "0.4 0.5 0.6"`, run on this commit at the committed scale and fraction, which sizes the variant at each input share and edge budget and runs the tune and burst benches on the schematic at every corner:

| input share | edge budget | buffer stage 1, P / N (um) | later stages, N (um) | f0_max at ss (GHz) | least tuning ratio | least OUT swing (V) | burst energy at tt (pJ) | latest first crossing (ns) | largest start spread (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.4 | 3.14 / 1.2 | 2.04, 3.22, 6.96 | 4.332 | 1.167 (sf) | 1.215 (fs) | 9.29 | 0.358 (ss) | 17.2 (ss) |
| 0.2 | 0.4 | 3.84 / 1.47 | 2.47, 3.54, 6.96 | 4.292 | 1.167 (sf) | 1.338 (ss) | 9.67 | 0.352 (ss) | 18.0 (ss) |
| 0.3 | 0.4 | 5.73 / 2.2 | 3.22, 4.04, 6.96 | 4.187 | 1.166 (sf) | 1.429 (ss) | 10.44 | 0.345 (ss) | 18.2 (ss) |
| 0.15 | 0.5 | 3.14 / 1.2 | 1.88, 2.74, 5.43 | 4.331 | 1.167 (sf) | 1.080 (ss) | 8.5 | 0.361 (ss) | 16.7 (ss) |
| 0.2 | 0.5 | 3.84 / 1.47 | 2.27, 3, 5.43 | 4.291 | 1.167 (sf) | 1.147 (ss) | 8.84 | 0.355 (ss) | 18.0 (ss) |
| 0.3 | 0.5 | 5.73 / 2.2 | 2.98, 3.42, 5.43 | 4.185 | 1.166 (sf) | 1.218 (ff) | 9.48 | 0.350 (ss) | 18.5 (ss) |
| 0.15 | 0.6 | 3.14 / 1.2 | 1.76, 2.39, 4.44 | 4.331 | 1.167 (sf) | 0.961 (ff) | 7.94 | 0.364 (ss) | 15.2 (ss) |
| 0.2 | 0.6 | 3.84 / 1.47 | 2.13, 2.64, 4.44 | 4.29 | 1.167 (sf) | 0.984 (ff) | 8.24 | 0.359 (ss) | 17.5 (ss) |
| 0.3 | 0.6 | 5.73 / 2.2 | 2.78, 3, 4.44 | 4.184 | 1.166 (sf) | 1.050 (ff) | 8.79 | 0.353 (ss) | 18.4 (ss) |

The committed share of 0.2 and half period were chosen on an earlier pass of the design, where a share of 0.15 gave a first stage of 0.91 um that never swung OUT at fs, before the 1.2 um floor. On this block a share of 0.15 puts the first stage on that floor and would gain 0.9% of f0_max at ss on the schematic, at 1.08 V of least OUT swing against 1.15 V; a budget of 0.6 saves 0.6 pJ a burst and takes the least OUT swing to 0.98 V; 0.4 costs 0.8 pJ.

## Resistor and buffer variants

The feedback element of the other three variants is a res_high_po body or a PMOS, and every path has a series transmission gate that opens while EN is low, released by the same delayed copy of EN as in inverter_pmos.

| variant | feedback | rows it is sized against | scalar refined first |
| --- | --- | --- | --- |
| inverter_resistor | one resistor across each ring inverter | f0_max, Vpp, OUT swing | the resistor, against Vpp |
| buffer_resistor | one resistor across buffer stage 1 | f0_max, Vpp, OUT swing | the resistor, against Vpp |
| buffer_pmos | one PMOS across buffer stage 1, gate on VCTRL | f0_max, tuning ratio, Vpp, OUT swing | the PMOS width, against the tuning ratio |

A resistor conducts at both ends of the tuning range, with a conductance of 1/R, R = R_end + R_len L from the characterisation. The fraction of a resistor variant is its conductance in mS per micron of a reference NMOS width: the scale in the ring, so that the three resistors are equal, and buffer stage 1's NMOS across the buffer. The equations take the narrowest body that reaches R at a length of at least 0.5 um. The switch of a resistor conducts twice the resistor, half through each device, so that the resistor sets the path. The stage widths are set to equal delays with every feedback path off, because a resistor that stays in shrinks a stage's swing as the stage narrows, and the equal-delay loop would then narrow that stage without end.

A path across buffer stage 1 holds the ring node off the rail, as a path across a ring inverter does, because the buffer reaches its rail while the ring node peaks. It also lowers the swing of `buf`, so the buffer input seen by the ring, C_in = C_gs + C_gd (1 + |A_v|) with A_v the swing of `buf` over that of `ring`, is Miller loaded by a smaller gain. The equations count no help from that path while the ring node switches. With that help counted, as for a path across a ring inverter, they put buffer_pmos at a 1.3 um scale that ngspice found 12% slow at ss.

A resistor variant aims its Vpp slack at +60% (accepted from +50% to +70%) at fs. OUT collapses long before the ring's Vpp reaches its floor: `tclsh perf/resistor_aim.tcl` gave, for inverter_resistor at a 2.5 um scale and a fraction of 0.1, a ring Vpp of 0.97 V at ss with an OUT swing of 0.37 V. At a fraction of 0.05 the same ring swung 1.46 V and OUT 1.33 V.

The figures below are from the output of `kerf size` for each variant, run as `make size` runs it on the commit that built the ranking, with the resistor corners of the limits file and the kit's compatibility mode.

| variant | equations: scale, fraction | equations predict | simulated at the equation point | refined: scale, fraction | refined slacks | transients |
| --- | --- | --- | --- | --- | --- | --- |
| inverter_resistor | 2.060 um, 0.088 | f0_max 0.0%, Vpp +60.1% | f0_max +2.2%, Vpp +28.7%, OUT +42.9% | 2.060 um, 0.066 (R = 5.53 um of 0.35 um body, 7.33 kOhm at ss) | f0_max +3.0% (ss), Vpp +54.5% (fs), OUT +82.0% (fs) | 13 |
| buffer_resistor | 2.101 um, 0.051 | f0_max 0.0%, Vpp +59.2% | f0_max -0.4%, Vpp +90.0%, OUT +81.6% | 2.101 um, 0.064 (R = 2.81 um of 0.35 um body, 4.25 kOhm at ss) | f0_max +0.4% (ss), Vpp +87.5% (fs), OUT +72.7% (fs) | 31 |
| buffer_pmos | 1.337 um, 0.836 | f0_max 0.0%, tuning ratio +2.5%, Vpp -22.8% | f0_max -13.9%, tuning ratio -11.8%, Vpp +70.7%, OUT -0.1% | 1.337 um, 0.836 (8.96 um feedback PMOS) | f0_max -13.9% (ss), tuning ratio -11.8% (sf), Vpp +70.7% (fs), OUT -0.1% (fs) | 40 |

The fraction of inverter_resistor took one step, clamped to 75% of the equations' value and reported as an equation error, and that step landed in the Vpp band. The Vpp of buffer_resistor barely moves with its resistor, so each of its fraction steps asked for more than 25% and was clamped. After the first clamp the fraction follows the corrected equations, which took it from 0.064 to 0.180 in six more steps before the Vpp slack at fs came into its band (+68.3%), while the OUT swing fell to 1.3% under its target at ff. The point written is still the first step's (2.101 um, 0.064), the smallest that meets every row, as before the corrected steps were built, when the refinement stopped after its second clamp.

buffer_pmos does not meet its rows. Its equations put the tuning ratio's peak under its target, at the largest fraction tried, and the refinement found the ratio near 1.02 at sf at every point it ran, against a target of 1.156. The buffer feedback tunes the ring by about 3% at tt (the trend test below), because it acts on one ring node through the buffer input alone. The reference ("Comparison of Feedback Influence on Ring Oscillator Performance for IR-UWB Pulse Generator", Section 4.3) also reports a narrower range for buffer feedback than for PMOS feedback in each inverter. Each scale and fraction step of buffer_pmos asked for more than 25% and was clamped, and the corrected equations put its tuning ratio out of reach (at most -7.1% of the target for any fraction up to 1.5). `kerf size` writes the least short point, the equations' own, and exits 1, so `make size` prints its miss and goes on; the item stands in `signoff/pending`.

## Ranking and datasheets

`kerf rank` (`make rank`) simulates every variant's committed sizes file at schematic level at all five corners, at both ends of the tuning range, with the binding-point decks of `kerf size`, and judges f0_max, the tuning ratio, the Vpp floor and the OUT swing against the same raised targets at every corner. It also runs the burst bench at tt and the off bench at ff 85 C. The order puts the variants that meet every binding row first, then the greater least margin (the figure over its target, less 1, printed to 0.1%), then the lower burst energy at tt (to 0.01 pJ), then the name. It writes `doc/ranking.md`, with each variant's worst corner, figure and margin of every row, its sizing transients, its feedback window and the reason for its place, and writes the first place to `designs/winner`. `make size` copies that variant's sizes to `designs/uwb_ring.sizes`. The ranking needs the sizing record that `kerf size` writes at the end of each sizes file (scale, fraction, transients and feedback window).

On this commit the ranking puts inverter_pmos first, the one variant that meets every binding row at every corner, with a least margin of +0.9% (tuning ratio at sf). The three variants without a tuning PMOS miss the tuning ratio by 13.5% and follow in order of burst energy. buffer_pmos comes last, missing f0_max by 13.9% at ss (`doc/ranking.md`).

`tests/rank.test` holds the order's cases and a hand comparison: the ranking's f0 of inverter_pmos at ss with VCTRL at 0 V against `signoff sim signoff/uwb_ring.toml tune --corner ss --schematic` on the netlist of `make netlist`. In the run that wrote this, both gave 4.0195 GHz. The other end of the range is 17% lower, and the test's 1% bound would catch a swapped end.

`kerf datasheet VARIANT` (`make datasheets`) runs every row of the limits file that the tune, burst and off benches measure, at the row's corners, on the variant's schematic netlist. It writes the CACE characterisation file `datasheets/VARIANT.yaml`, with its templates in `datasheets/templates/`, and runs it with CACE 2.13 from `build/cace` (`make cace` installs it from PyPI). CACE takes only xschem testbenches as templates, so each bench deck is wrapped whole in one text block of a schematic. Each figure line of the deck also writes the figure to the data file that CACE reads. The page `doc/datasheets/VARIANT.md` gives every row's figure, limit and margin at each corner, and two plots drawn by gnuplot: f0 and the ring's Vpp against VCTRL at tt, ss and ff, or against the feedback resistance (0.5 to 4 times the sized one) for the resistor variants. Each f0 plot draws the f0_max limit (3.1 GHz) as a dashed line, and each Vpp plot the 0.9 V floor of vpp_floor, both read from the limits file. Note that the f0_max row holds the highest f0 of the range, so only the left end of each curve must clear the line. The winner's page sets the extracted figures of the last `signoff run` beside the schematic ones, and its plots draw the extracted block's tune points at tt, ss and ff as filled points in the colour of their corner, read from the tune logs of that run (`build/signoff/uwb_ring/spec/tune/CORNER/run.log`).

Where `build/cace/bin/cace` is missing, `kerf datasheet` says so on its first line and runs the same decks with plain ngspice, and the page names the fallback. A cace that is installed but cannot start is not a fallback case: `make cace` stops with cace's last error line, and `make datasheets` does not run. `kerf datasheet VARIANT --plain 1` asks for the fallback. `tests/datasheet.test` (datasheet-cace-plain) runs both on inverter_pmos at tt and compares all nine figures to 0.01%; in the run that wrote this they were equal in every digit. datasheet-signoff-ss compares the plain decks' tune figures of inverter_pmos at ss with `signoff sim signoff/uwb_ring.toml tune --corner ss --schematic`, to 0.1%: f0_max 4.0195 GHz, tuning ratio 1.2066, ring Vpp 1.4855 V and OUT swing 1.3373 V on both, to signoff's printed digits.

## Trend tests

`tests/trends.test` runs each netlist from `make netlist` at tt. It sweeps VCTRL over 0, 0.3 and 0.6 V for inverter_pmos and buffer_pmos, and the length of every feedback resistor over 1, 2 and 4 times its sized value for inverter_resistor and buffer_resistor. f0 is the ring's and Vpp is that of `ring`, or of `buf` for the buffer variants. Every step must raise f0 and lower Vpp as VCTRL or R falls, by more than the resolution of the measure: 0.05% of f0 and 0.5 mV of Vpp, set over the largest change that `tclsh perf/trend_resolution.tcl` found between a 2 ps and a 1 ps step (0.024% and 0.35 mV). `tests/trend.test` tests the check itself on own figures. The last run of the trend tests gave, with the resistor variants as sized with the resistor corners of the limits file:

| variant | sweep | f0 (GHz) | Vpp (V) |
| --- | --- | --- | --- |
| inverter_pmos | VCTRL 0.6, 0.3, 0 V | 4.488, 4.833, 5.162 | 1.715, 1.636, 1.568 |
| buffer_pmos | VCTRL 0.6, 0.3, 0 V | 4.221, 4.286, 4.354 | 1.392, 1.245, 1.125 |
| inverter_resistor | R times 4, 2, 1 | 4.262, 4.702, 5.177 | 1.658, 1.563, 1.419 |
| buffer_resistor | R times 4, 2, 1 | 4.902, 4.974, 5.044 | 1.519, 1.465, 1.398 |

Every variant reproduces the reference's trends on the kit's models.

## The resistor-short fault

`tests/faults/feedback_resistor_short.patch` shorts the feedback resistor of ring stage 2 in the inverter_resistor topology, so its switch joins `a` straight to `b`. Its fault entry rebuilds the netlists and runs `tclsh bin/kerf vpp inverter_resistor`. On the clean variant, as sized with the resistor corners of the limits file, that check gave a least Vpp of 1.334 V (ss). With the patch applied to a copy it gave 0.757 V at sf, so it printed "ring Vpp under the floor" and exited 1 (runs of `tclsh bin/kerf vpp inverter_resistor` on the commit that built the ranking).

## The signed-off block

`signoff run signoff/uwb_ring.toml` on the block built from these sizes gives the figures below on the RC-extracted layout. The hand sizes are those of the block before `kerf size`, and the middle column is the block of commit 1d8fac8, with the two-stage buffer and the loss on nominal wiring, each from the run in the block's user guide.

| row | limit | hand sizes | kerf size, 1d8fac8 | kerf size, this block |
| --- | --- | --- | --- | --- |
| f0_max, worst (ss) | at least 3.1 GHz | 3.31 GHz | 3.22 GHz | 3.55 GHz |
| f0_max_wiring, worst (ss) | at least 3.1 GHz | not measured | 2.87 GHz | 3.21 GHz |
| tuning_ratio, worst (sf) | at least 1.15 | 1.183 | 1.173 | 1.168 |
| vpp_floor, worst (ss) | at least 0.9 V | 1.43 V | 1.45 V | 1.44 V |
| out_swing, worst (ss) | at least 0.9 V | 1.33 V | 1.49 V | 1.24 V |
| off_current_tt | at most 100 nA | 2.0 nA | 2.3 nA | 2.8 nA |
| off_current_ff_hot | at most 1000 nA | 397 nA | 442 nA | 543 nA |
| ring_area (stretch) | at most 400 um2 | 360 um2 | 316 um2 | 320 um2 |
| prediction_error (stretch) | at most 15% | not measured | 9.6% (fs) | 9.4% (fs) |

The mobility_swap fault (`tests/faults/mobility_swap.patch`) exchanges mu_n and mu_p in the width-ratio equation, so every ring and buffer PMOS comes out narrower than its NMOS. Until the sizing checked its own design at every corner, its build sized the winner again and signoff counted the fault as caught by the f0_max row of the block (the swapped ring gave 2.0 GHz at ff and too few crossings to measure at ss). Now `kerf size` refuses it: its fault entry runs `make size-winner` on the patched copy, and the winner misses f0_max at ss and exits 1 before any netlist is built (the faults check of the sign-off run of this block: the command exited with 2 and printed "misses f0_max at ss").

## Prediction error

The `predict` bench runs `bin/kerf predict` at each corner on the extracted netlist. It computes the equations' frequency at both ends of the tuning range with the wiring estimate of the loss file (6.2 fF a node) and runs both ends in ngspice with the tune bench's measures. The error is the larger of the two. The table is from the sign-off run of this block; at ss with VCTRL at 0 V its ngspice figure is 3.5513 GHz, and the tune bench in the same run gives 3.5513 GHz too, so the two decks measure alike.

| corner | VCTRL = 0 V: equations / ngspice (GHz) | VCTRL = VDD: equations / ngspice (GHz) | error |
| --- | --- | --- | --- |
| tt | 4.525 / 4.399 | 3.853 / 3.659 | 5.3% |
| ss | 3.603 / 3.551 | 3.038 / 2.942 | 3.2% |
| ff | 5.571 / 5.361 | 4.739 / 4.474 | 5.9% |
| sf | 4.161 / 4.224 | 3.612 / 3.618 | 1.5% |
| fs | 4.788 / 4.499 | 4.002 / 3.659 | 9.4% |

The equations carry no wire or contact resistance, which cost 16.8% of f0_max at ss on the hand-sized block (the block's user guide), so they read high against the extracted block. Against the schematic they read low (f0_max at ss by 3.8% at the equation point above). The two errors partly cancel, so the prediction is closer to the extracted block than either error alone.

## Extraction loss

A loss file records a schematic and an extracted run of the tune and burst benches on one design. For each corner it holds f0, the ring Vpp and the OUT swing at both ends of the tuning range, and the first crossing, the start spread and the burst energy of the burst bench. `kerf size` refuses a file without the burst figures, and `kerf loss` refuses a burst log whose first crossing was not found, because no loss can be taken from a ring that did not start. There are two files.

`designs/extraction_loss.tcl` holds the loss at each corner's own wiring: `kerf loss` takes the extracted figures from the wiring bench, which runs the tune and burst benches on the project's extraction at the corner's Magic style (the block's user guide, "RC corners"). `make size`, `make size-winner` and `make rank` read it, and so does `kerf size` unless `--loss` names another. It was measured by `make loss` on the block that the sizing pass before the last gave (scale 3.722 um, fraction 0.267), and `make size` on it moved only `fb3` and `sw3_p` (4.12 to 4.14 um). At ss the schematic runs 1.338 times as fast as the hrhc wiring. On the block of commit 1d8fac8 it ran 1.403 times as fast, and `kerf size` against that loss found f0_max at ss out of reach; the block's user guide, "The ss RC corner", says what changed. Every variant takes the same loss, measured on the winner's block.

`designs/extraction_loss_nominal.tcl` holds the loss on signoff's netlist, which has nominal wiring at every corner, measured by `make loss-nominal` on the same block. At ss the schematic runs 1.208 times as fast there. No make target reads it; `perf/specs.tcl` and the tests of `kerf size` on other specifications do.

Each loss file holds a `scale` line, the ring width scale of the design that it was measured on. `kerf loss` takes it from the sizing record of `designs/uwb_ring.sizes` (`--sizes`), and the two committed files had theirs added from the note that names their design.

To measure the loss of a new design, run `make loss` (or `make loss-nominal` for signoff's netlist) after `make netlist layout`, and `make size` again. `make loss` runs `make extract`, `signoff sim signoff/uwb_ring.toml tune burst --schematic --out build/loss/schematic` and `signoff sim signoff/uwb_ring.toml wiring --out build/loss/wiring`, then `bin/kerf loss --schematic build/loss/schematic --extracted build/loss/wiring --netlist build/loss/wiring/netlists/uwb_ring.spice --design TEXT`. The wiring bench runs the burst bench beside the tune bench, so its run holds both. CI never writes the loss.


## Other specifications

`tclsh perf/specs.tcl -jobs 4` sizes inverter_pmos and inverter_resistor on eight limits files, the committed one and seven with the f0_max or tuning-ratio limit changed, against the loss that `make size` reads. It then runs the tune bench at every corner and the burst bench at tt on each written design, and judges the tune figures against the same schematic targets. The table below is from that run on this commit (`build/specs/table.md`). For every design the tune bench found the same tune rows met or missed as `kerf size` did; the burst energy and the off current are judged by `kerf size` alone. inverter_resistor has no tuning lever, so the tuning-ratio cases leave its rows unchanged.

| limits changed | variant | kerf size | transients | scale, fraction | tune bench at every corner | burst energy at tt |
| --- | --- | --- | --- | --- | --- | --- |
| none | inverter_pmos | meets every row | 16 | 3.722 um, 0.268 | meets | 8.84 pJ |
| none | inverter_resistor | meets every row | 13 | 3.490 um, 0.056 | meets | 8.79 pJ |
| f0_max 2.2 GHz | inverter_pmos | exit 1: first crossing at ss 1.4% over its scaled limit (0.379 against 0.374 ns) | 40 | 1.861 um, 0.319 | meets | 6.26 pJ |
| f0_max 2.2 GHz | inverter_resistor | meets every row | 19 | 1.279 um, 0.056 | meets | 5.70 pJ |
| f0_max 2.6 GHz | inverter_pmos | exit 1: first crossing at ss 1.4% over its scaled limit | 28 | 1.861 um, 0.319 | meets | 6.26 pJ |
| f0_max 2.6 GHz | inverter_resistor | meets every row | 13 | 1.905 um, 0.065 | meets | 6.60 pJ |
| f0_max 3.4 GHz | inverter_pmos | exit 1: f0_max at ss 7.4% short (out of reach) | 22 | 4.652 um, 0.268 | misses f0_max at ss | 9.94 pJ |
| f0_max 3.4 GHz | inverter_resistor | exit 1: burst energy at tt 15.6% over its scaled limit | 10 | 7.476 um, 0.064 | meets | 12.95 pJ |
| f0_max 3.8 GHz | inverter_pmos | exit 1: f0_max at ss 17.2% short (out of reach) | 22 | 4.652 um, 0.268 | misses f0_max at ss | 9.94 pJ |
| f0_max 3.8 GHz | inverter_resistor | exit 1: f0_max at ss 4.5% short (out of reach), burst energy 78.6% over, off current at ff 85 C 45.1% over | 13 | 14.080 um, 0.060 | misses f0_max at ss | 20.00 pJ |
| tuning ratio 1.25 | inverter_pmos | exit 1: f0_max at ss 8.6% short (out of reach), tuning ratio at sf 1.2% short, first crossing 2.5% over, start_repeat 47.7% over | 40 | 3.722 um, 0.513 | misses f0_max and the tuning ratio | 8.79 pJ |
| tuning ratio 1.35 | inverter_pmos | exit 1: f0_max at ss 14.9% short (out of reach), tuning ratio at sf 6.5% short, first crossing 6.7% over, start_repeat 86.5% over | 40 | 3.722 um, 0.668 | misses f0_max and the tuning ratio | 8.67 pJ |
| f0_max 3.3 GHz, tuning ratio 1.2 | inverter_pmos | exit 1: f0_max at ss 10.8% short (out of reach), start_repeat 24.5% over | 16 | 4.652 um, 0.424 | misses f0_max at ss | 9.73 pJ |
| f0_max 3.3 GHz, tuning ratio 1.2 | inverter_resistor | exit 1: burst energy at tt 2.0% over its scaled limit | 13 | 5.514 um, 0.051 | meets | 11.42 pJ |

The table is from `tclsh perf/specs.tcl -jobs 3` on this commit, against the loss at each corner's own wiring, which `make size` reads; the burst rows are judged against their limits scaled by that loss. inverter_resistor has no tuning lever, so the tuning-ratio cases leave its rows unchanged and are not repeated.

Two weaknesses show. With an easier f0_max limit, inverter_pmos comes out at half the loss's scale with 29% less burst energy, but its first crossing at ss is 1.4% over its scaled limit: the four-stage buffer adds two stage delays to OUT's first edge, a narrow ring starts late, and the tool has no lever for the first crossing (the scale step answers f0_max alone). The same specifications met every row with the two-stage buffer. And every harder specification is out of reach for inverter_pmos, as before, now because the loss at each corner's own wiring raises the f0_max target further: at 3.4 GHz it needs 4.65 GHz on the schematic at ss. None of these misses has been shown to be a true absence of a design, only that the refinement found none within 40 transients.

The paragraphs below are from the run of this script before this work, on the two-stage buffer against the loss on nominal wiring.

The f0_max 2.6 GHz design of inverter_pmos was laid out by `layout/uwb_ring.tcl` in a copy of the project, with the edited limits file in place of the committed one and f0_max_wiring set to the same 2.6 GHz, and run through `make netlist layout extract` and `signoff run signoff/uwb_ring.toml --only drc,lvs,spec`. DRC and LVS pass, and 17 of the 18 spec rows pass. f0_max_wiring fails at ss, 2.36 GHz against 2.6 GHz, because the design was sized against the loss on nominal wiring, as the committed block was.

| figure at ss | tool on the schematic | predicted after extraction (schematic over the loss factor 1.249) | extracted, nominal wiring | extracted, hrhc wiring |
| --- | --- | --- | --- | --- |
| f0_max | 3.379 GHz | 2.705 GHz | 2.612 GHz | 2.360 GHz |
| start_repeat | 24.4 ps | (no loss figure) | 27.88 ps | 29.99 ps |

The extraction kept 77.3% of the schematic f0 at ss on this 1.71 um ring, against the 80.1% of the loss file measured at 4.19 um, so the design lands 3.4% under the tool's prediction and only 0.5% over the limit. `kerf size` warned on this design that it lies under half the loss file's scale. The least tuning ratio was 1.165 at sf and the burst energy 5.61 pJ at tt, against 7.77 pJ on the committed block.

## Limits of the equations

- The scale is a weak lever. A 25% scale step moved f0_max at ss by 3.5% on the schematic, so a scale step of more than a few percent of f0 is clamped and reported as an equation error (F5).
- On the hand sizes, the equations gave f0 at VCTRL = VDD from 0.3% over to 10% under the schematic over the five corners, most under at sf, and the rise of the tuning ratio above 1 from 13% to 25% under it.
- The equations do not predict the OUT swing. It is checked in the refinement only.
- Where the buffer input dominates the ring's last node, the equations err most: for inverter_pmos with the two-stage buffer, f0 at ss was 18% slower than they said at a 67% share (0.5 um) and the tuning ratio at sf 6.9% lower at 60%. The equations' scale of a tunable variant with an untapered buffer is therefore no less than where the buffer makes up half of that node. At a 60% floor the f0_2.2 and f0_2.6 cases of `perf/specs.tcl` ran out of transients with the tuning ratio about 3% short; at 50% both met every row. The tapered buffer of inverter_pmos keeps its share at a sixth of the node, so the floor does not apply to it.
- The loss is a ratio measured on one block at one scale. Under that scale the equations refer f0 by the wiring capacitance of the loss file; over it they take the loss as it is, which on the block held within 0.2% from 3.3 to 4.8 um at hrhc. The refinement itself runs on the schematic, so a design far from the loss's scale lands where the loss of its own layout puts it, and `make loss` then `make size` are run again until the sizes stop moving (two passes for the committed block).
- The tool judges the burst rows against limits scaled by the loss, but it has no lever for them: a first crossing that misses at the scaled limit is reported, and the buffer's stage count, which sets most of it, is the topology's.
- The out-of-reach test along one scalar holds the other at its value. For f0_max that means the feedback fraction of the last point, so a ring whose tuning ratio has margin could reach a little more f0 at a smaller fraction than the line says.

## Charge pump

`kerf size charge_pump` (`make size-pump`, which `make size` runs last) sizes the tuning charge pump, `variants/charge_pump.tcl`, at schematic level. The pump is no ring variant: `kerf rank` and `kerf datasheet` leave it out, so its figures are here and in the block's guide and not in `doc/ranking.md` or the datasheets. Its layout is for the next release.

### Circuit

UP switches a PMOS source onto the hold node and DN an NMOS source off it; the hold node is a `sky130_fd_pr__cap_mim_m3_1` to VSS and is the VCTRL output. A `res_high_po` from VDD into a diode NMOS sets the reference current; an NMOS copy feeds a diode PMOS, and each source is a quarter of its reference (`ratio 4`), with an always-on copy of its switch in each reference branch so that the switch's drop is matched. Each switch sits between its source and the rail (source switching), so an open switch leaks and injects onto the node between it and its source, not onto the hold node; sources and switches are drawn at L = 1 um. The price is that a source keeps pulling for a moment after its switch opens, which the step equation counts. An inverter makes UP's low-active drive for the PMOS switch.

### Equations

| quantity | equation | source of the figures |
| --- | --- | --- |
| step of one pulse | (I t + q) / C | t = 2 ns, the length of one EN burst, so one timing generator makes both; C from the kit's MIM figures |
| hold capacitance | C = ca (side + dw)^2, at least 1 pF, at least the leakage over the aimed droop, and at least the inner node's charge over half the aimed step | ca and dw from the kit's `parameters_cap_{nom,low,high}.spice` at the corner's cap corner (2.0 fF/um^2 and 0.15 um nominal) |
| inner-node charge q | C_n Vov x / (1 + x), x = t_r gm / C_n, gm = 2 I / Vov, C_n = 2/3 W L Cox + Cd (W_source + W_switch) | square law with the characterised mobility and Cox; t_r = 0.9 ns, when the bench reads the step |
| switch injection | W L Cox (VDD - Vth) / 2 | printed only: with source switching it lands on the inner node |
| droop | leakage / C | leakage from an ngspice DC run at ff 85 C, hold forced at 0.3 V, VDD/2 and VDD - 0.3 V, both inputs idle, with the block's netlist on the node |
| bias resistor | R = (VDD - V_gate) / (4 I) | V_gate read in the pump's own bias branch in a DC run at ff |

The aims are half of each row's limit: a 5 mV step and 0.5 mV/us. The step corner is ff (fast devices, low resistor, low capacitor), where the step is largest. A 1 pF floor sets C: the ring's VCTRL pin kicks the node by up to 0.64 mV on a 1 pF node in its first burst (see the block's guide, "VCTRL pin"), and a smaller node would bring that near a step.

### Refinement

The bias resistor is the one scalar. Each step runs three 23 ns transients at ff, one for each hold level, with the same pulses and reading times as the pump bench and EN low, and takes the largest step of up and down over the levels; an up step that lowers the node or a down step that raises it is an error. A step between 4.5 and 5.5 mV is accepted. Otherwise the next resistance follows the equations' slope (step falls as 1/R), or a secant between two measured points on either side of the aim, within 25% of the equations' value, for at most three steps. `kerf size` prints every step and the count of runs and transients, and writes the record (pulse, C, R, step, corner, transients) at the end of `designs/charge_pump.sizes`.

`make size-pump` on the commit that wrote this printed:

| figure | value |
| --- | --- |
| hold capacitor | 23.65 um square, 1.000 pF at ff (1.13 pF nominal) |
| reference gate at ff | 0.743 V |
| source currents at the equations' R (168.5 kOhm), ff | up 1.700 uA, down 1.762 uA, against 1.702 uA from the equations |
| inner-node charge | up 1.60 fC, down 1.03 fC |
| switch injection onto the inner nodes | up_sw 4.38 fC, dn_sw 2.82 fC |
| worst hold leakage, ff 85 C | 3.6 pA, 0.0036 mV/us on 1 pF |
| equations' step at ff | 5.00 mV |
| step run 1 (R 168.5 kOhm) | up 5.357 mV, down 5.683 mV |
| step run 2 (R 188.7 kOhm) | up 5.033 mV, down 5.321 mV: accepted |
| transients | 6 (2 runs of 3) |

### Pump bench

`benches/pump.sp` is the bench named pump in `signoff/uwb_ring.toml`, on cell `charge_pump`. The pump drives the block's VCTRL pin (the block's netlist, extracted in `signoff run`). A switch presets the hold node and opens at 100 ps. At 0.3 V, VDD/2 and VDD - 0.3 V the ring bursts twice, UP pulses for 2 ns at 10 ns, the ring bursts again, DN pulses at 20 ns, and both inputs then idle with EN low to 1.1 us. Each step is read from 0.1 ns before its pulse to 0.9 ns after it. The hold node has not settled then, because the source's inner node goes on moving it for tens of ns, so the step per pulse is larger than these figures. A burst pulls the hold node down by about 1 mV and lets it back within about 3 ns (schematic, tt), so each pulse starts 3.8 ns after the last burst. The drift is the change of the node from 100 ns to 1.1 us. A sweep of the same stimulus from VDD/2 outward in 0.2 V steps, up to 0.05 V from either rail, gives the hold range where the smaller of the up and down steps is at least 80% of the larger. A step of the wrong sense is printed as it is, negative, so the row fails.

The figures below come from `signoff sim signoff/uwb_ring.toml pump` on the committed sizes with the block's extracted netlist (the same bench as `signoff run`), in the run of the commit that wrote this.

| corner | largest up (mV) | largest down (mV) | step_mv | droop_mv_per_us | matched range (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 3.81 | 4.03 | 4.03 | 0.148 | 0.1 to 1.7 |
| ss | 2.91 | 3.10 | 3.10 | 0.252 | 0.055 to 1.655 |
| ff | 4.98 | 5.31 | 5.31 | 0.166 | 0.145 to 1.745 |
| sf | 3.77 | 4.14 | 4.14 | 0.177 | 0.1 to 1.7 |
| fs | 3.94 | 3.91 | 3.94 | 0.229 | 0.1 to 1.7 |
| ff, 85 C | 5.62 | 5.34 | 5.62 | 0.264 | 0.145 to 1.745 |

pump_step (10 mV) and hold_droop (1 mV/us) are met at every corner, and the project's row hold_droop_ff_hot at ff 85 C; signoff prints them "met on the schematic", as the pump has no layout yet. Every sweep point matched, so the matched range is the whole sweep at every corner.

The drift is not the leakage. The DC leakage at ff 85 C is 3.6 pA, 0.004 mV/us; the bench's 0.05 to 0.26 mV/us is the slow, subthreshold end of the inner nodes' discharge after the last pulse, which the equations do not model.

### Tests

`tests/pump.test` checks the step, current and droop equations by hand (2.5 uA for 2 ns on 1 pF is 5 mV), the kit's MIM figures and a garbled or missing parameters file, the side for 1 pF, the capacitance rule at its 1 pF floor and with 1 nA of leakage (2 pF, a 33.47 um side at ff), the bias resistance, the picks of the largest step and leakage with unequal values in both orders, the step-run reader on a good, a missing, a garbled and an ngspice-error log, and rows just past 10 mV and 1 mV/us. The pump bench runs on stand-in cells (`tests/cases/pump_*.spice`): an ideal pump of 1.8 uA for 2 ns on 1 pF reads 3.6 mV both ways, one of twice the current 7.2 mV, and one with UP and DN swapped -3.6 mV. pump-equation-against-run compares the committed pump's steps at ff with (I t + q) / C from its measured source currents, within 25%: the up step is 11% over the equation, the down step 28% over, a listed miss. The equation gives the down source's inner node about 1.0 fC, about half of the 2 fC that the run shows.
