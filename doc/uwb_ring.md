# uwb_ring

`uwb_ring` is the switched three-stage ring oscillator of the IR-UWB pulse generator, with its enable logic and a two-stage output buffer, in the inverter_pmos variant. A PMOS across each ring inverter, with its gate on VCTRL, tunes the frequency: at VCTRL = 0 V the feedback is strongest, the swing is smallest and the ring runs fastest. Every device is a `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` drawn by the project, and the block is laid out whole.

## Ports

| port | direction | function |
| --- | --- | --- |
| VDD | supply | 1.8 V nominal |
| VSS | supply | ground and substrate tie |
| EN | input | burst enable, active high |
| VCTRL | input | tuning voltage, 0 V to VDD, from the charge pump hold node |
| OUT | output | buffer output, rated for 100 fF |

## Circuit

The ring nodes are `a`, `b` and `ring`. Stage 1 is a tri-state inverter from `ring` to `a`, with a PMOS header on `enb` and an NMOS footer on EN. Stages 2 and 3 are plain inverters, and `ring` drives stage 1 and the buffer. Each ring inverter has a feedback path made of a PMOS with its gate on VCTRL (`fb1` to `fb3`) in series with a transmission gate (`sw1` to `sw3`). The transmission gates close on `en_dly` and `en_dly_b`, a copy of EN delayed by four inverters (`dly1` to `dly4`), so the first edge after EN rises runs at full gain. The feedback gates stay on VCTRL at all times, so no gate charge is dumped onto the pump hold node at each burst.

With EN low, stage 1 drives nothing and the reset PMOS (gate on EN) holds `a` at VDD, so the block rests in one state: `a` = 1, `b` = 0, `ring` = 1 and OUT = 1. The open transmission gates cut every feedback path, so no DC path remains at any VCTRL. The buffer has no enable device, because `ring` = 1 already holds buffer stage 1 low and OUT high.

Every PMOS that sees the full supply in the off state is drawn at L = 0.18 um (`s2_p`, `buf1_p`, the feedback PMOS and the switch PMOS), to keep the off current low at ff 85 C.

The topology is in `variants/inverter_pmos.tcl` and the sizes in `designs/uwb_ring.sizes`. `make netlist` writes `xschem/uwb_ring.sch` and `xschem/uwb_ring.sym` with `bin/kerf emit` and netlists them with xschem into `build/netlist/uwb_ring.spice`. The schematic draws one instance a finger (`s1_head_f1` to `s1_head_f10`, for example), because ngspice bins the kit models on the whole W of a multi-finger instance and a bin picked that way fails its parameter check at ff 85 C. `make layout` draws the block from the same sizes file with `layout/uwb_ring.tcl`.

## Sizes

The sizes below are the committed `designs/uwb_ring.sizes`, written by hand until `kerf size` writes the file. Widths are totals over the fingers.

| devices | W (um) | L (um) | fingers |
| --- | --- | --- | --- |
| stage 1 header, input PMOS (`s1_head`, `s1_p`) | 26, 13 | 0.15 | 10, 5 |
| stage 1 input NMOS, footer (`s1_n`, `s1_foot`) | 5.2, 10.4 | 0.15 | 2, 4 |
| stage 2 (`s2_p`, `s2_n`) | 9.75, 3.9 | 0.18, 0.15 | 4, 2 |
| stage 3 (`s3_p`, `s3_n`) | 14.6, 5.85 | 0.15 | 6, 2 |
| feedback PMOS (`fb1` to `fb3`) | 5 each | 0.18 | 3 |
| switch PMOS, NMOS (`sw1_p` to `sw3_p`, `sw1_n` to `sw3_n`) | 5, 0.5 | 0.18, 0.15 | 3, 1 |
| reset PMOS (`reset`) | 0.5 | 0.15 | 1 |
| buffer stage 1 (`buf1_p`, `buf1_n`) | 7.5, 2.5 | 0.18, 0.15 | 4, 2 |
| buffer stage 2 (`buf2_p`, `buf2_n`) | 20, 10 | 0.15 | 10, 5 |
| enable inverter (`en_p`, `en_n`) | 2, 1 | 0.18, 0.15 | 1 |
| delay stages 1 and 2 (`dly1`, `dly2`) | 0.42 | 0.18, 0.15 | 1 |
| delay stage 3 (`dly3_p`, `dly3_n`), drives the switch PMOS gates | 4, 2 | 0.18, 0.15 | 2, 1 |
| delay stage 4 (`dly4_p`, `dly4_n`) | 1, 0.5 | 0.18, 0.15 | 1 |

The switch PMOS is ten times wider than the switch NMOS. The feedback PMOS conducts only near the top of the swing, where the switch PMOS conducts too, so a wide switch NMOS adds capacitance to the ring nodes and little conductance. Buffer stage 1 has a PMOS-to-NMOS ratio of 3, which centres its threshold in the reduced ring swing at VCTRL = 0 V so that OUT keeps its swing at the fast end.

## Hand calculation

The period is T = 6 tp, and each edge takes tp = C_node VDD / (2 I_eff) at ss (85 C, 1.71 V). I_eff is the mean of the drain current at (Vgs = VDD, Vds = VDD/2) and at (Vgs = VDD/2, Vds = VDD). The per-micron inputs come from `make hand`, which runs `benches/hand/ieff.sp` at ss:

| input | value |
| --- | --- |
| I_eff, nfet_01v8, L = 0.15 um | 163 uA/um |
| I_eff, pfet_01v8, L = 0.15 um | 66 uA/um |
| I_eff, pfet_01v8, L = 0.18 um | 51 uA/um |
| gate capacitance, nfet, on | 1.31 fF/um |
| gate capacitance, pfet, on (mean of both lengths) | 1.22 fF/um |
| drain capacitance, nfet, off | 0.79 fF/um |
| drain capacitance, pfet, off (mean of both lengths) | 0.54 fF/um |

The calculation is taken at VCTRL = VDD, where the feedback PMOS is off and the feedback paths only load the nodes. C_node sums the drains on the node (own stage, both switch devices and, through the closed switch, the feedback PMOS drain and the other switch side), the feedback PMOS source of the next path, the gates of the next stage (and of buffer stage 1 on `ring`) and 5 fF of wiring. Stage 1 drives through its series pair, so its drive width is the series combination, 3.47 um of NMOS and 8.67 um of PMOS.

| node | drains (fF) | gates (fF) | C_node (fF) | pull-down (uA) | pull-up (uA) | tpHL (ps) | tpLH (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| a | 23.0 | 17.0 | 45.0 | 566 | 574 | 68.0 | 67.1 |
| b | 20.0 | 25.5 | 50.4 | 637 | 497 | 67.7 | 86.7 |
| ring | 24.1 | 35.1 | 64.2 | 955 | 967 | 57.5 | 56.8 |

The six edges add up to T = 404 ps, so tp = 67 ps and f0 = 2.48 GHz at VCTRL = VDD with the wiring estimate. Without it, T = 364 ps and f0 = 2.74 GHz, against 2.96 GHz from the schematic at ss and VCTRL = VDD (`signoff sim signoff/uwb_ring.toml tune --schematic --corner ss`). The calculation reads 7% low. It sets the scale of the ring only. The feedback and switch widths, the buffer ratio and the stage ratios were chosen by schematic runs of the tune bench at all five corners, and the last ring scale by the extracted runs below.

## Figures

The figures below come from `signoff run signoff/uwb_ring.toml` on the extracted block (Magic extraction with wire and contact resistance, `parasitics = "rc"`) and from `signoff sim signoff/uwb_ring.toml tune --schematic` and `off --schematic` on the xschem netlist, both on the sizes above. Corners are those of the specification.

| corner | f0_max (GHz) schematic / extracted | tuning ratio schematic / extracted | ring Vpp min (V) schematic / extracted | OUT swing min (V) schematic / extracted |
| --- | --- | --- | --- | --- |
| tt | 4.72 / 3.65 | 1.240 / 1.243 | 1.57 / 1.50 | 1.44 / 1.56 |
| ss | 3.68 / 2.96 | 1.246 / 1.250 | 1.49 / 1.43 | 1.40 / 1.51 |
| ff | 6.06 / 4.49 | 1.233 / 1.236 | 1.64 / 1.56 | 1.47 / 1.64 |
| sf | 4.51 / 3.48 | 1.203 / 1.206 | 1.57 / 1.52 | 1.39 / 1.58 |
| fs | 4.86 / 3.76 | 1.270 / 1.274 | 1.54 / 1.47 | 1.38 / 1.54 |

| row | limit | schematic | extracted |
| --- | --- | --- | --- |
| off_current_tt (tt) | 100 nA | 0.12 nA | 0.12 nA |
| off_current_ff_hot (ff, 85 C) | 1000 nA | 21.1 nA | 21.1 nA |

Extraction costs 19.8% of f0_max at ss (3.68 GHz to 2.96 GHz), so the f0_max row is missed at ss and stands in `signoff/pending`. The same layout extracted with capacitance only (`parasitics = "c"`, a copy of the configuration under build/) gives 3.52 GHz at ss, a loss of 4.5%. The rest of the loss is resistance: about 585 ohm per p+ diffusion contact and 185 ohm per n+ contact in the kit's extraction rules, and 400 to 800 ohm of poly and contact at each ring gate. All other rows of the tune and off benches are met at every corner. The ring area is 415 um2 against the 400 um2 stretch goal.

### Attempts on f0_max

| attempt | change | f0_max at ss, extracted |
| --- | --- | --- |
| 1 | Layout reworked for resistance: metal1 straps with the kit's contacts on every supply column, rails doubled in metal2, control lines moved off the ring channel, ring drains kept in li because a full strap cost more in capacitance than it saved | 2.63 GHz to 2.77 GHz, schematic 3.44 GHz |
| 2 | Ring stages 1.3 times wider at the same feedback and buffer (the committed ring sizes) | 2.95 GHz, schematic 3.69 GHz, area 421 um2 |
| 3 | Ring stages 1.6 times wider than in attempt 1 | 3.00 GHz, schematic 3.80 GHz, tuning ratio 1.162 at sf, area 431 um2 |

After attempt 2 the delay stages 1 and 2 were shortened from L = 0.5 um to the minimum lengths, which moved the switch release at ss from 1.18 ns to 0.43 ns after EN on the extracted block (see Start-up below) and gave the figures in the tables (2.96 GHz at ss, area 415 um2). Attempt 3 gained 2% of frequency and gave up most of the tuning-ratio margin at sf, so attempt 2 is committed. In attempt 1, a diagnostic extraction with wire and poly resistance set near zero and only the diffusion contacts left gave 2.93 GHz, so wiring alone cannot close the gap. The sizing tool's refinement is the next step. The row is not yet shown out of reach, because the feedback and buffer sizes have not been refined against the extracted block.

## Start-up

The switches close on `en_dly_b` (switch PMOS) and `en_dly` (switch NMOS), after the first edge has left the ring. The release bench (`benches/release.sp`) times, from the rising mid-supply crossing of EN, the first falling mid-supply crossing of OUT and the two release edges at both ends of the tuning range. The figures below come from `signoff sim signoff/uwb_ring.toml release` on the extracted block, and with `--schematic` on the schematic.

| corner | first crossing of OUT, VCTRL 0 V / VDD (ns), extracted | en_dly_b falls (ns), extracted | en_dly rises (ns), extracted | first crossing at VCTRL 0 V (ns), schematic |
| --- | --- | --- | --- | --- |
| tt | 0.302 / 0.285 | 0.34 | 0.45 | 0.240 |
| ss | 0.374 / 0.350 | 0.43 | 0.57 | 0.306 |
| ff | 0.242 / 0.229 | 0.27 | 0.35 | 0.185 |
| sf | 0.307 / 0.291 | 0.37 | 0.50 | 0.244 |
| fs | 0.302 / 0.281 | 0.32 | 0.41 | 0.239 |

The switch PMOS closes 14 to 64 ps after the first OUT crossing on the extracted block. Delay stages 1 and 2 were first drawn with L = 0.5 um, which put the release 1.18 ns after EN on the extracted block at ss, more than half of a 2 ns burst spent at a frequency the feedback does not set. In a schematic trial of the same measurement with a far shorter delay (the switch PMOS gate falling 0.17 ns after EN at ss), the first crossing moved by less than 5 ps, so this block does not rely on the release for start-up speed. The burst bench, which holds the first crossing over bursts stopped at every phase, is not built yet.

## Benches

| bench | deck | what it prints |
| --- | --- | --- |
| tune | `benches/tune.sp` | EN rises at 100 ps; VCTRL from 0 V to VDD in equal steps of at most 0.3 V, one 6 ns transient each. f0 is taken over four periods after the first two rising crossings of `ring`, and only where at least seven rising crossings exist; a point with fewer is printed as stopped. Vpp of `ring` and the swing of OUT are maximum minus minimum over the last 2 ns. Figures: f0_max_ghz, f0_min_ghz, tuning_ratio, vpp_min_v, out_vpp_min_v |
| off | `benches/off.sp` | EN low, DC sweep of VCTRL from 0 V to VDD in 50 mV steps. Figure: supply_na, the largest VDD current |
| release | `benches/release.sp` | EN rises at 100 ps, one 1.5 ns transient at each end of the tuning range. Prints the first OUT crossing and the switch release edges from EN (no row) |

OUT carries 100 fF in both benches. signoff supplies the models, the corner and the cell netlist. To see the per-point lines, run `signoff sim signoff/uwb_ring.toml tune --corner ss` and read `build/signoff/uwb_ring.sim.tune/spec/tune/ss/run.log`.

The benches are checked in `tests/bench.test` on stand-in cells from `tests/cases/`. A stand-in ring of known frequency rising and falling with VCTRL gives the right highest and lowest f0 in both orders, a ring with six rising crossings gives no frequency and one with seven does, a point where the ring stops gives a swing near 0 V, VCTRL reaches 1.71 V in steps of at most 0.3 V, and a missing or broken cell gives no figures. The off bench is checked with stand-in currents rising and falling with VCTRL.
