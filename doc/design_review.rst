Design review of uwb_ring and kerf-tune
=======================================

Findings DR1 to DR10 come from the design review of the plan, held before design work began, DR11 to DR16 from its review after the first block, and DR17, DR21 and DR23 from its review after the ranking, the views and the pump. Each worked its finding as a concrete failing case. Rows F1 to F4 are findings of the f0_max work on the block, F5 to F8 of the sizing work, F9 and F10 of the ranking and datasheet work, F11 and F12 of the repairs that followed DR23, and F13 to F20 of the work on the ss corner's wiring, F16 and F17 from an independent review of its buffer change, held from the request and the plan with a schematic model of the reviewer's own, and F21 from a review of the block's user guide. This table keeps the result for the project: the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Not yet built" marks a cover that a later part of the work brings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A buffer with an enable footer leaves buffer stage 1 floating while EN is low, so OUT rests at 0 or 1 by the stop phase of the previous burst and the off current rises at ff 85 C.
     - high
     - The buffer of ``uwb_ring`` has no enable device (``buf1_p``, ``buf1_n``, ``buf2_p``, ``buf2_n`` in ``variants/inverter_pmos.tcl``). With EN low, ``ring`` rests at 1, which holds buffer stage 1 low and OUT high.
     - Off bench at tt and at ff 85 C on the extracted block (rows off_current_tt and off_current_ff_hot). Burst bench on the block (start_repeat, OUT at the supply before every enable edge at every corner). The buffer variants in the ranking (``doc/ranking.md``: start_repeat at tt and the off current at ff 85 C beside the order) and in their datasheets, which run the burst bench at every corner and the off bench at ff 85 C on the schematic: start_repeat at most 1.3 ps for buffer_resistor and 27.7 ps (ss) for buffer_pmos against 30 ps, and 231 and 154 nA at ff 85 C against 1000 nA (``doc/datasheets/buffer_resistor.md``, ``doc/datasheets/buffer_pmos.md``).
   * - DR2
     - inverter_pmos sized at tt alone misses the tuning ratio at sf and ff or the Vpp floor at fs, because the feedback width window is narrow.
     - high
     - The refine step of ``kerf size`` simulates the binding points together at every step (f0_max at ss, the tuning ratio at sf and ff at both ends of the range, the Vpp floor at fs and the OUT swing at ff and fs with VCTRL at 0 V), and moves the feedback fraction against the worst tuning ratio of sf and ff. The switch PMOS is sized with the feedback PMOS, as part of the feedback size.
     - ``tests/size.test``: size-slacks-sf-worse, size-slacks-ff-worse, size-refine-linear, size-refine-three-steps, size-refine-budget. Rows tuning_ratio and vpp_floor on the extracted block (1.173 and 1.45 V at worst, figures in the sizing report).
   * - DR3
     - The planted mobility swap changes ``designs/inverter_pmos.sizes`` while the layout reads a hand-written ``designs/uwb_ring.sizes``, so the fault never reaches the block.
     - high
     - ``make size`` runs ``kerf size`` for every variant and copies the sizes of the variant named in ``designs/winner`` to ``designs/uwb_ring.sizes``, which the schematic, the netlist and the layout all read. CI runs ``make size`` before it builds them.
     - [[fault]] mobility_swap, whose command is ``make size-winner``: the sizing's check at every corner finds f0_max at ss missed and ``kerf size`` exits 1 (DR21); until that check was built its build went on through ``make netlist layout`` and signoff caught it as a failing f0_max row. ``tests/size.test``: size-mobility-swap.
   * - DR4
     - Switching the feedback gates between VDD and VCTRL dumps charge onto the pump hold capacitor at every burst, and an off transmission gate leaks into VCTRL.
     - high
     - The gates of ``fb1`` to ``fb3`` stay on VCTRL at all times. Each feedback path has a series transmission gate (``sw1`` to ``sw3``) driven by a delayed copy of EN (``en_dly``, ``en_dly_b``).
     - Schematic and LVS of the block show the gate wiring. The vctrl bench (``make vctrl``, figures in the block's user guide): each burst after the first moves a floating 1 pF hold node by at most 0.03 mV, the first by up to 0.64 mV, and the pin draws under 1 fA with EN low at every corner and at ff 85 C.
   * - DR5
     - A fault that stops the ring leaves a crossing-based swing window empty, so signoff voids the run instead of failing a row.
     - medium
     - The tune bench takes Vpp and OUT swing as maximum minus minimum over the last 2 ns of each transient, measures frequency only where at least seven rising crossings exist, and lists its frequency figures under ``may_fail``.
     - ``tests/bench.test``: tune-stopped-point, tune-six-rises, tune-seven-rises. [[fault]] feedback_pmos_4x_f0_max fails the f0_max row with every run of the tune bench completed. [[fault]] feedback_resistor_short runs ``kerf vpp inverter_resistor``, which takes Vpp the same way and prints its ``says`` text for a collapsed or stopped ring (0.542 V at sf with the short).
   * - DR6
     - With the reset drain opened, a first crossing taken in either direction spreads by less than the start_repeat limit, so the fault is missed.
     - high
     - The burst bench (``benches/burst.sp``) takes the first falling mid-supply crossing of OUT after each rising crossing of EN, over seven bursts at both ends of the tuning range. The first six bursts are stopped 1/6 of the period apart, with the period measured in the same run, and the first burst starts from the operating point, the state after a long gap. OUT's level is printed before each enable edge. start_spread_ps is the largest minus the smallest delay over the 14 bursts.
     - [[fault]] reset_drain_open against spec:start_repeat, caught: on the extracted layout with the reset drain opened the spread is 40.9 ps at ss, because burst 1, which starts with ``a`` at its operating-point level, is 32 to 40 ps slower than the bursts after a 2 ns gap. The clean block spreads by 21.1 ps at worst (ss). At schematic level at tt the opened drain spreads by only 16.9 ps (``tests/burst.test``: burst-block-reset-open, a listed miss), and a tri-state sketch without the reset device by 313 ps.
   * - DR7
     - A bench probing the ring node finds a different name on the extracted block and under a layout fault, so one of the two runs is voided.
     - medium
     - The ring output net is named ``ring`` in the topology, the schematic and the netlist, and is labelled ``ring`` on metal in the top cell of the layout. The tune bench probes ``v(xdut.ring)``.
     - The tune bench on the extracted block in ``signoff run``. The burst bench probes ``v(xdut.ring)`` on the extracted layout with the reset drain opened, in the reset_drain_open fault run.
   * - DR8
     - At ff -40 C with VCTRL at 0 V the ring swings but OUT never crosses mid-supply into 100 fF, while every ring row passes.
     - high
     - ``kerf size`` sizes the buffer at ff with VCTRL at 0 V, each stage within a quarter of the equations' period there, and sets each PMOS at mu_n/mu_p times the length ratio (2.86 for buffer stage 1, whose PMOS is at 0.18 um), which centres its threshold in the reduced ring swing. The refine step checks the OUT swing at ff and fs.
     - Row out_swing (``tune.out_vpp_min_v``) at every corner on the extracted block.
   * - DR9
     - pfet_01v8 at L = 0.15 um leaks about 120 nA at W = 4 um at ff 85 C, and a whole-block model drew up to 1,145 nA against 1,000 nA.
     - medium
     - The PMOS of buffer stage 1 (``buf1_p``), the feedback devices, the switches and the delay chain are drawn at L = 0.18 um. Ring stage 2 (``s2_p``) is drawn at L = 0.15 um since the f0_max work (F1), with the off current measured at ff 85 C.
     - Row off_current_ff_hot on the extracted block (442 nA against 1000 nA). ``kerf size`` runs the off bench at ff 85 C on every point that it writes (DR21).
   * - DR10
     - With an unbounded refine, the mobility-swapped ring is scaled back up until it passes f0_max, so the fault is missed.
     - medium
     - A refine step never moves a scalar more than 25% from the equations' value. A step that asks for more is clamped to the band edge and reported as an equation error, and a step that would land on a measured point ends the scalar.
     - ``tests/size.test``: size-next-inside-band, size-next-over-band, size-next-inside-band-low, size-next-under-band, size-mobility-swap (the patched tool writes s2_p narrower than s2_n). [[fault]] mobility_swap: ``kerf size`` of the winner misses f0_max at ss by about 49% on the schematic and exits 1 (on the extracted block, before the check was built, the swapped ring stopped at ss).
   * - DR11
     - f0_max at ss after RC extraction was 2.96 GHz against 3.1 GHz, and no feedback size closed it.
     - high
     - Stage 1 is a NAND of ``ring`` and EN: the PMOS header and the enable inverter are removed and the reset PMOS is the NAND's EN pull-up. Ring stage 2 PMOS at L = 0.15 um (F1), a stronger stage-1 NMOS stack, a narrower stage-1 PMOS and li gate links twice as wide. f0_max at ss is 3.31 GHz on the extracted block. The layout changes for resistance that were tried and dropped are F2 and F3.
     - Row f0_max on the extracted block (``signoff run``). Stage-1 comparison, loss breakdown and feedback table in the block's user guide (``perf/loss.tcl``, ``perf/sweep.tcl``).
   * - DR12
     - feedback_pmos_4x on the landed sizes lowered the least ring Vpp only from 1.43 to 1.30 V against the 0.9 V floor.
     - high
     - None in the block, because a design is never made weaker to show a fault. The entry feedback_pmos_4x (``tests/faults/feedback_pmos_4x.patch``, build ``make netlist layout``) stays against spec:vpp_floor, uncaught and listed in ``signoff/pending`` with the measured least Vpp, and three attempts to find a design that meets every binding row and drops below the floor under the fault are recorded in the block's user guide (a 2 um switch NMOS, a switch PMOS 1.5 times wider, the feedback PMOS at L = 0.15 um, giving 1.03, 1.20 and 1.30 V with the fault, and the first misses f0_max and the tuning ratio clean). The second entry feedback_pmos_4x_f0_max holds f0_max, which passes on the clean block.
     - [[fault]] feedback_pmos_4x (uncaught: least ring Vpp 1.32 V at ss on the extracted layout) and feedback_pmos_4x_f0_max (caught: 2.73 GHz at ss).
   * - DR13
     - With a NAND stage 1 and the reset drain opened, ``a`` settles below VDD with EN low while the supply current stays small, so no off row catches it.
     - high
     - ``a`` is labelled on metal in the top cell of the layout. The off bench prints the largest drop of ``a`` below VDD over the tuning range (``a_drop_mv``), a stretch row ``a_hold`` carries it into the run, and a [[goal]] holds ``spec.a_hold`` at 50 mV or less. The schematic run of DR6 left ``a`` 340 to 819 mV under VDD with the drain opened.
     - Goal ``spec.a_hold`` in ``signoff run`` (0.0010 mV at worst on the extracted block). ``tests/bench.test``: off-a-drop-rising, off-a-drop-falling, off-a-floating, off-a-drop-ss-supply, off-no-a. ``tests/offstate.test``: six stop phases end in one off state. [[fault]] reset_drain_open against spec:start_repeat (caught, DR6) and reset_drain_open_off against spec:off_current_tt. On the extracted layout with the drain opened, ``a`` sits 257 mV under VDD at tt and 897 mV at ff -40 C, and the supply draws 119 nA at tt, so the off row catches the fault as well. signoff does not accept a goal as the target of a fault, so the goal on ``a`` has no entry of its own.
   * - DR14
     - A fault entered against a row that already fails is no catch.
     - high
     - Each entry that the acceptance names keeps its row: feedback_pmos_4x against spec:vpp_floor and reset_drain_open against spec:start_repeat. The second entries name rows that pass on the clean block: feedback_pmos_4x_f0_max against spec:f0_max (3.22 GHz at ss clean) and reset_drain_open_off against spec:off_current_tt (2.3 nA clean). f0_max passes on the clean block, so the mobility_swap entry against it counts too.
     - signoff faults check: mobility_swap, feedback_pmos_4x_f0_max, reset_drain_open and reset_drain_open_off caught, feedback_pmos_4x listed in ``signoff/pending``.
   * - DR15
     - A refine step that mixes schematic and extracted points, or steps the feedback after the scale, moves the sizes the wrong way.
     - medium
     - Every refine step simulates the schematic against targets raised by the committed extraction loss (written by ``kerf loss`` from a schematic and an extracted run of the tune bench; ``make size`` reads ``designs/extraction_loss_nominal.tcl``, see DR17). The feedback fraction is refined first and the ring width scale last. A secant is taken only between two measured points on either side of the aim, and any other step follows the equations' slope inside the band. The winner is extracted after sizing by ``signoff run``, and the loss is written for the next sizing outside CI. The mobility_swap build sizes the winner alone. CI prints each fault's build and command times.
     - ``tests/size.test``: size-next-secant, size-next-both-under, size-next-both-over, size-next-closest-bracket, size-targets-f0, size-targets-ratio. ``tests/fault_times.test``. CI step times.
   * - DR16
     - The feedback window was printed with the wrong switch width, and the window that binds was empty on the first ring.
     - medium
     - The committed sweep scales the feedback PMOS alone and states the switch width it holds, and prints f0_max at ss after extraction beside the least tuning ratio. ``kerf size`` prints the feedback window from its measured points at the equations' scale, with the lower edge from the tuning ratio and the upper edge from f0_max against its raised target, and states that the switch PMOS equals the feedback PMOS. The sizes file records that window, and ``kerf rank`` prints it for each tunable variant with the feedback and switch PMOS widths in um, and judges the tuning ratio and f0_max after the loss at every corner.
     - ``perf/sweep.tcl`` (feedback table in the block's user guide). ``kerf size`` output in the sizing report. Ranking report ``doc/ranking.md``, from ``make rank``; ``tests/rank.test``.
   * - DR17
     - signoff extracts the layout once, at Magic's nominal R and C, and its ``res`` and ``cap`` corner switch only the kit's resistor and capacitor models, so every corner ran on nominal wiring and f0_max at ss read 3.22 GHz. On the project's extraction at the hrhc style, which the ss corner's high resistors and capacitors name, the block runs at 2.87 GHz at ss. A corner extraction taken straight from Magic's resistive netlist counts coupling twice: at the nominal style it holds 50.6% more capacitance than signoff's netlist and runs 3.09% slower at ss.
     - high
     - ``kerf extract`` (``layout/extract.tcl``, ``make extract``) extracts the block at the style of each corner's res and cap (hrhc at ss, lrlc at ff, nominal elsewhere) with signoff's settings, and writes one netlist with the resistive run's resistors and every capacitance of the lumped run placed on the pieces of its nets, so coupling counts once. The wiring bench of ``signoff/uwb_ring.toml`` (``kerf wiring``) runs the tune and burst benches on it at every corner, after checking its nominal extraction against signoff's netlist of the run (same devices, capacitance within 2%), and six project rows hold its figures at the binding limits. The block was then changed for the ss corner (the block's user guide, "The ss RC corner"): the layout reworked for the ring nodes' wiring, a four-stage tapered output buffer and a stage-1 footer of four times ``s1_n``. f0_max_wiring is met at ss (3.206 GHz on the hrhc wiring), and ``make size``, ``make size-winner`` and ``make rank`` size against the loss at each corner's own wiring, which ``make loss`` measures.
     - ``tests/rc.test``: rc-styles-limits, rc-styles-both-orders, rc-merge-counts-once, rc-merge-swapped-pieces, rc-extract-magic-fails, rc-extract-magic-silent, rc-wiring-missing-extraction, rc-nominal-capacitance, rc-nominal-f0, rc-raw-capacitance-fails, rc-raw-f0-fails, rc-loss-wiring-logs, rc-loss-tune-logs, rc-size-out-of-reach. ``tests/datasheet.test``: datasheet-command-winner-wiring. The wiring rows in ``signoff run``, the before-and-after margin table in the block's user guide, "RC corners", and the trials in "The ss RC corner".
   * - DR21
     - ``kerf size`` on edited limits files: six of eight designs missed a row against the tool's own targets or a binding row that it did not check, and every run exited 0. With an easier f0_max limit each scalar took one clamped step and stopped with 22 of 40 transients left; a design at a smaller scale met the swing rows at fs and ff but not at sf; burst energy and start_repeat were never checked; ``--work`` deleted a folder with another file in it. Laid out, the designs kept 74% of f0 at ss at 1.34 um against 80% at the committed scale.
     - high
     - The refinement (``lib/kerf/refine.tcl``) corrects the equations by the measured over predicted figure of each corner after a clamped or far-off step and steps again while transients remain, one step of each scalar a round, both together once both follow the corrected equations. f0_max met by more than its band waits while another row is missed. The equations' scale of a tunable variant is no less than where the buffer makes up half of the ring's last node. The chosen point is checked at every corner with the burst and off benches, a tune row missed at a new corner adds it, and ``kerf size`` exits 1 with one line naming each missed row, and says when a row looks out of reach with the figures that show it. The loss file names its scale, and a design outside half to twice it says so. ``--work`` refuses a non-empty folder without kerf's marker. The mobility_swap fault is now refused by ``make size-winner``. ``perf/specs.tcl`` sized inverter_pmos and inverter_resistor on eight limits files; every design that the tool wrote as met also met the tune bench at every corner. The f0_max 2.6 GHz design of inverter_pmos (1.71 um), laid out and run through signoff with its limits, passed DRC, LVS and 17 of 18 spec rows, with f0_max at ss 2.612 GHz against a predicted 2.705 GHz (77.3% kept, against 80.1% in the loss file); it misses f0_max_wiring at ss, as the committed block does.
     - ``tests/refine.test``: refine-correction-factor, refine-check-adds-corner, refine-check-bench-miss, refine-reach-ceiling, refine-reach-stall, refine-claim-foreign, refine-size-work-foreign. ``tests/size.test``: size-spec-lower-f0, size-spec-out-of-reach. The specification table in ``doc/sizing.md``, "Other specifications".
   * - F1
     - With L = 0.18 um on ring stage 2 PMOS (the DR9 fix), f0_max at ss on the extracted block is 3.16 GHz at the committed sizes, against 3.31 GHz with L = 0.15 um (point stage2_pmos_long of ``perf/attempts.points``).
     - medium
     - ``s2_p`` is drawn at L = 0.15 um. It is the only ring PMOS that sees the full supply with EN low, and the off current at ff 85 C is 397 nA with it against the 1000 nA limit (21 nA before). Every other exposed PMOS stays at L = 0.18 um.
     - Row off_current_ff_hot on the extracted block.
   * - F2
     - Gate contacts at both ends of the ring fingers, tied by a far li bar and an li wire past each device, cut the mean driver-to-gate resistance by about 30% but added 2.3 to 3.4 fF of wiring to each ring node, so f0 at ss fell from 3.31 to 3.16 GHz on the extracted block, and Magic's full rules found 2 errors (``perf/trials/gate_contacts_both_ends.patch``).
     - low
     - Not kept. The ring fingers keep one gate contact row, facing the channel.
     - Attempts table in the block's user guide.
   * - F3
     - Narrower ring fingers (twice the fingers) cut the gate resistance, but the kit's models give less drive per micron at narrow fingers, so f0_max at ss fell by 5.5% on the schematic and 6.1% on the extracted block (point narrow_fingers of ``perf/attempts.points``).
     - low
     - Not kept. The finger widths stay at 1.9 to 2.9 um.
     - Attempts table in the block's user guide.
   * - F4
     - The schematic runs about 25% faster than the extracted block, so at fs the schematic OUT swing is 0.87 V against 0.9 V while the extracted block swings 1.33 V at worst.
     - medium
     - None in the block, because the row is judged on the extracted block. ``kerf size`` judges the OUT swing on the schematic against the limit scaled by the measured schematic-to-extracted swing ratio of each corner, so it does not size the buffer for a frequency that the layout never reaches.
     - Row out_swing on the extracted block. ``tests/size.test``: size-targets-f0, size-targets-ratio.
   * - F5
     - The ring loads itself, so its width scale barely moves f0: with the scale solved from the f0_max target, the equations asked for a 16 um stage-2 NMOS, and on the schematic a 25% scale step moved f0_max at ss by 3.5%.
     - medium
     - The equations take the least scale that meets f0_max in their own figures, bounded by the buffer load (the last ring node carries four times the buffer input), and the refine step trims it within the 25% band. A scale step that asks for more is clamped and reported as an equation error, as the committed sizing of inverter_pmos reports once.
     - ``kerf size`` output in the sizing report. ``tests/size.test``: size-next-over-band, size-next-under-band.
   * - F6
     - The first equations read 9 to 18% low at VCTRL = VDD on the hand sizes, with the gate-drain capacitance at its triode value in the Miller term, and sized buffer stage 1 at mu_n/mu_p with a 0.18 um PMOS, which left 0.65 V of OUT swing at ff on the schematic.
     - medium
     - The Miller term takes the overlap capacitance, measured with the channel off, and the width ratio takes the length ratio as well. The equations now read from 0.3% high to 10% low at VCTRL = VDD on the hand sizes.
     - ``tests/equations.test``: equations-width-ratio-longer-pmos, equations-inverter-hand, equations-inverter-ngspice. Prediction error on the extracted block in the sizing report.
   * - F7
     - With a feedback resistor in, a narrower stage swings less, so the equations gave it a shorter delay and the equal-delay loop narrowed stage 1 of inverter_resistor towards zero width (0.2 V of swing after seven passes at a 4 um scale).
     - medium
     - The stage widths are set to equal delays with every feedback path off, and each resistor is sized from the scale, so the three resistors are equal. A point where the equations still stop the ring or lose a finite width counts as a full miss in the search.
     - ``kerf size inverter_resistor`` output in the sizing report. ``tests/equations.test``: equations-ring-unknown-end.
   * - F8
     - The equations give a node's resting level, which the resistor rings never reach in half a period: at a Vpp slack aim of +20% they gave inverter_resistor a 0.97 um scale at which ngspice found the ring 26% slow and its Vpp 63% under target at fs. OUT also collapses before the ring's Vpp reaches its floor (0.37 V of OUT for 0.97 V of ring Vpp at ss).
     - medium
     - A resistor variant aims its Vpp 60% over the floor's target, where the equations and ngspice agree within a few percent, and the refinement trims the resistor against Vpp. The chosen aim and the sweep behind it are in the sizing report (``perf/resistor_aim.tcl``).
     - ``kerf size`` of inverter_resistor and buffer_resistor meets every row it is sized against on the schematic. ``tests/variants.test``: variants-buffer-miller, a listed miss.
   * - F9
     - The tool's decks loaded the kit's library section for each process, which holds typical resistors and capacitors at every corner, while the limits file and signoff take high ones at ss and low ones at ff. The resistor variants were sized against resistors of the wrong corner.
     - medium
     - Every deck of the tool loads a corner through ``kerf::corners::model_lines``, with the resistor and capacitor corners that the limits file names, as signoff does. The resistor variants were sized again; the transistor-only variants did not change.
     - ``tests/characterise.test``: char-model-lines-ss, char-model-lines-tt, char-model-lines-mixed, char-corners-bad-res. ``tests/datasheet.test``: datasheet-signoff-ss.
   * - F10
     - The tool ran ngspice without the kit's HSPICE compatibility mode, which the kit's spinit and signoff set. The same deck of the block at ss then gave f0 0.04%, the tuning ratio 0.06% and the OUT swing 0.3% apart from signoff's run.
     - low
     - Every run folder's ``.spiceinit`` sets ``ngbehavior=hsa`` and ``ng_nomodcheck`` as the kit's spinit does, with one thread a run, and so does the CACE characterisation file. Every variant was sized again, and the block's widths moved by under 1%.
     - ``tests/datasheet.test``: datasheet-signoff-ss. ``tests/rank.test``: rank-hand-signoff.
   * - DR23
     - On a fresh machine whose python3 has no tkinter, CACE 2.13 stops at start-up with "No module named 'tkinter'", because it loads matplotlib's TkAgg backend. The install step of ``.ci/run`` checked ``python3 -m venv`` but not tkinter, so it passed only where python3-tk was already present, and ``make`` stopped at the datasheets.
     - medium
     - The install step, ``bin/install-packages``, which ``make``, ``make test`` and ``.ci/run`` call first, checks ``import tkinter`` and installs python3-tk, and checks the tcllib packages and the DejaVu font of the plots as well. It checks again after the install and stops with the names still missing, since python3-tk serves only Debian's own python3. ``make test`` also characterises the devices first, which its tests of the equations read. ``make cace`` runs ``cace --version`` and, where it fails, prints cace's last error line and exits 1, so no datasheet runs on a broken CACE. A CACE that does not install at all still falls back to plain ngspice decks.
     - ``tests/packages.test``: packages-present, packages-no-gnuplot, packages-no-tkinter, packages-no-tcllib. ``tests/cace.test``: cace-starts, cace-no-tkinter, cace-silent-failure. ``make cace`` on a venv of Debian's python3 3.13 without tkinter printed ``cannot start: ModuleNotFoundError: No module named 'tkinter'`` and exited non-zero.
   * - F11
     - In a random width draw (buffer stage 1 PMOS four times wider) the burst bench at ss measured no period at VCTRL = VDD, because the seventh rising crossing of ``ring`` came at about 3.02 ns, after the 3 ns period run, and ended with ``Error: Wrong format in line 'alterparam step='``. signoff voided the run instead of failing first_crossing and start_repeat. A first fall of OUT that never comes voided the run the same way.
     - medium
     - The burst bench counts the rising crossings of ``ring`` over a 4 ns period run (3 ns before) and the falling crossings of OUT after each enable edge before it measures them. Without a period, or without a first fall, it says "not found", runs the bursts without stop phases and prints no t_first_ns or start_spread_ps, which signoff reads as missed rows. The burst energy is still printed. The mc bench counts its crossings the same way. ``kerf rank`` and ``kerf datasheet`` read a start figure not found as an infinite delay, and the CACE template starts those figures at inf, so no reader takes a missing first crossing as met.
     - ``tests/bench.test``: burst-out-stuck, burst-ring-stopped, burst-six-rises, burst-seven-rises, mc-too-few-rises-said. ``tests/datasheet.test``: datasheet-figures-not-found, datasheet-figures-found-and-not, datasheet-template-unfound, datasheet-cace-inf-first. ``tests/energy.test``: energy-log-period-not-found. ``tests/rank.test``: rank-read-not-found, rank-read-missing. The same draw, signed off with ``--only drc,lvs,pex,spec`` in a copy, now gives its burst figures at every corner and fails f0_max and out_swing (the block's user guide, "Bursts").
   * - F12
     - The tune bench and the size step counted crossings as the mean of a 0/1 vector times its length and compared the count with 7. For 392 of the lengths from 8 to 5,000 points, 7/N times N is just under 7 in double precision, so a ring with exactly seven rising crossings could be read as stopped.
     - low
     - Every crossing count is rounded to a whole number before it is compared.
     - ``tests/bench.test``: tune-seven-rises, burst-seven-rises.
   * - F13
     - A four-stage buffer sized like the two-stage one, each edge within a share of the period at ff alone, left its first stage at 0.51 um: at fs with VCTRL at 0 V OUT swung 0.004 V on the extracted block, and at sf with the feedback PMOS at 0.15 um the first fall of burst 1 came 0.87 ns after EN, 0.56 ns after the others. Each stage sat at its edge budget, and at a skewed corner the slow device lost the edge. A first stage of 0.91 um never pulled ``buf`` under 0.58 V at fs.
     - high
     - A topology that sets ``buffer_input`` tapers its buffer: the first stage takes that share of the capacitance that its ring node carries without it (0.2 for the block), the stages grow by one ratio to the output stage, each stage's NMOS is the widest that its edge needs at ff, sf and fs within half the period, and its PMOS likewise. No buffer NMOS is under 1.2 um. The share and the budget were chosen with ``perf/buffer_taper.tcl``.
     - ``tests/taper.test``: taper-first-stage, taper-geometric, taper-share-doubled, taper-least-width, taper-output-from-load, taper-budget-binds, taper-untapered, taper-two-stages, taper-bad-share, taper-stage-impossible. Rows out_swing, first_crossing and start_repeat on the extracted block and the corner wiring.
   * - F14
     - Two more buffer stages delay the first fall of OUT: on the layout before its rework the four-stage buffer put the first crossing at ss on the hrhc wiring at 0.511 ns, against 0.5 ns, where the two-stage buffer gave 0.381 ns.
     - high
     - The reworked layout and ``buf1_p`` at L = 0.15 um, which launches OUT's first edge, bring it to 0.476 ns, at a cost of about 100 nA of off current at ff 85 C (543 nA against 1000 nA). The buffer count stays even, so OUT still rests high and the first-crossing bench measures a falling edge. A two-stage tapered buffer kept the first crossing at 0.378 ns but reached only 2.884 GHz at ss on the hrhc wiring.
     - Rows first_crossing and first_crossing_wiring (0.429 and 0.476 ns at ss). The buffer trials in ``perf/trials/`` and the block's user guide, "The ss RC corner".
   * - F15
     - With a tapered buffer, its share of the ring's last node no longer changes with the scale, so neither bound of the equations' scale applied, and ``kerf size`` of inverter_pmos started at 0.6 um, where the ring nodes' wiring weighs more than the devices and the loss measured at 4 um does not hold.
     - high
     - The equations refer every f0 to the loss's scale: under it, by the equations' f0 without the loss file's wiring capacitance over f0 with it, at ss. A tapered design that the equations cannot bring to f0_max starts from the loss's scale, and none starts under half of it.
     - ``tests/taper.test``: referral-none, referral-at-loss-scale, referral-both-sides, referral-hand, refer-f0-only. ``tests/size.test``: size-refine-linear-taper, size-spec-lower-f0.
   * - F16
     - The referral's factor takes the wiring as capacitance only, so it tells a wider ring that it loses less, while the fixed wiring resistance then drives more gate. In the reviewer's model with the plan's split of the loss it overstated f0 by 5 to 20% at 1.5 to 2 times the loss's scale, and on the block's hrhc extraction the loss at ss moved only from 1.407 to 1.410 between 3.3 and 4.8 um, where the factor said 4% less.
     - medium
     - The factor is 1 over the loss's scale, and ``make loss`` measures the loss again on the block that ``make size`` gives; ``kerf size`` warns when a design lies outside half to twice the loss's scale. Under the loss's scale the factor stands, so a narrower ring is judged slower than the loss alone says.
     - ``tests/taper.test``: referral-both-sides. The sizing passes in the block's user guide, "The tool's loss at the corners".
   * - F17
     - The reviewer's model of the four-stage buffer at ff 85 C and 1.71 V, a crossing of the specification's ranges, with VCTRL at 0 V: OUT swung 0.35 V on its schematic and 0.76 V with its wiring model, because the duty cycle drifted from stage to stage (above mid-supply 55% of the time at ``ring``, 23% at ``buf3``), while every burst row read normal.
     - high
     - Not built. The block's own crossing runs, in which this case is the fast and hot one at low supply, have not been run (pending row ``kerf:crossings``). At the specification's corners the block's least OUT swing is 1.24 V extracted and 1.15 V on the schematic.
     - The crossing runs, not yet run.
   * - F18
     - The reviewer's figure of the burst energy was taken on a buffer whose OUT swing had collapsed in its model (8.69 pJ at tt with OUT at 1.16 V, 9.72 to 10.56 pJ with OUT at full swing), so the energy margin could be smaller than quoted.
     - medium
     - On the block the OUT swing is at least 1.24 V at every corner and the burst energy at tt 7.91 pJ, both from the same ``signoff run``, with OUT swinging 1.28 V at tt.
     - Rows burst_energy and out_swing in ``signoff run``; ``kerf energy`` in CI.
   * - F19
     - The reworked layout joins some devices in diffusion (each feedback PMOS to its switch PMOS, the footer to ``s1_n``) and sets others right beside their stage, which needs devices of one finger width that meet on one net. A footer of seven fingers, which the finger rule gave for the foot of 15.4 um, stopped the layout script.
     - medium
     - The floorplan places a device apart, with a line in the layout log, where the sizes do not let it join or fit, and ``kerf size`` draws the foot in fingers of ``s1_n``'s width.
     - ``tests/layout.test``: layout-apart, layout-abut-nets, layout-abut-height, layout-place-before-room. ``tests/size.test``: size-assemble-foot-fingers.
   * - F20
     - ``perf/specs.tcl`` with f0_max at 2.2 or 2.6 GHz: ``kerf size`` of inverter_pmos comes out at half the loss's scale (1.86 um), where the first crossing at ss on the schematic is 0.379 ns against its limit scaled by the loss, 0.374 ns, and exits 1. With the two-stage buffer the same specifications met every row. The four-stage buffer adds two stage delays to OUT's first edge, a narrow ring starts late, and the refinement has no lever for the first crossing.
     - medium
     - Not built. The check reports the miss with its figure and scaled limit, so no design that misses is written as met. A scale step that answers a missed first crossing, or a buffer stage count that the equations choose, would close it.
     - The specification table in ``doc/sizing.md``, "Other specifications".
   * - F21
     - A review's run on the hrhc netlist: f0_max under 3.1 GHz at ss, 1.71 V, -40 C; the ring runs slower cold than hot at this supply.
     - high
     - Not built; pending row ``kerf:crossings:f0_max_ss_cold``.
     - The crossing runs, not yet run.
