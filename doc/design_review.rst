Design review of uwb_ring and kerf-tune
=======================================

Each finding below comes from the design review of the plan, held before design work began, which worked every finding as a concrete failing case. This table keeps the result for the project: the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Not yet built" marks a cover that a later part of the work brings.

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
     - Off bench at tt and at ff 85 C on the extracted block (rows off_current_tt and off_current_ff_hot). The burst bench (start_repeat) and the buffer variants in the ranking are not yet built.
   * - DR2
     - inverter_pmos sized at tt alone misses the tuning ratio at sf and ff or the Vpp floor at fs, because the feedback width window is narrow.
     - high
     - Not yet built: the refine step of ``kerf size`` sizes the feedback against sf, ff and fs together.
     - Not yet built.
   * - DR3
     - The planted mobility swap changes ``designs/inverter_pmos.sizes`` while the layout reads a hand-written ``designs/uwb_ring.sizes``, so the fault never reaches the block.
     - high
     - Not yet built. ``designs/winner`` exists and the schematic, netlist and layout all read ``designs/uwb_ring.sizes``; ``make size`` comes with the sizing tool.
     - Not yet built.
   * - DR4
     - Switching the feedback gates between VDD and VCTRL dumps charge onto the pump hold capacitor at every burst, and an off transmission gate leaks into VCTRL.
     - high
     - The gates of ``fb1`` to ``fb3`` stay on VCTRL at all times. Each feedback path has a series transmission gate (``sw1`` to ``sw3``) driven by a delayed copy of EN (``en_dly``, ``en_dly_b``).
     - Schematic and LVS of the block show the gate wiring. The vctrl bench (kick per burst and pin current) is not yet built.
   * - DR5
     - A fault that stops the ring leaves a crossing-based swing window empty, so signoff voids the run instead of failing a row.
     - medium
     - The tune bench takes Vpp and OUT swing as maximum minus minimum over the last 2 ns of each transient, measures frequency only where at least seven rising crossings exist, and lists its frequency figures under ``may_fail``.
     - ``tests/bench.test``: tune-stopped-point, tune-six-rises, tune-seven-rises. The fault entries are not yet built.
   * - DR6
     - With the reset drain opened, a first crossing taken in either direction spreads by less than the start_repeat limit, so the fault is missed.
     - high
     - Not yet built: the burst bench with the first falling crossing of OUT and seven bursts.
     - Not yet built.
   * - DR7
     - A bench probing the ring node finds a different name on the extracted block and under a layout fault, so one of the two runs is voided.
     - medium
     - The ring output net is named ``ring`` in the topology, the schematic and the netlist, and is labelled ``ring`` on metal in the top cell of the layout. The tune bench probes ``v(xdut.ring)``.
     - The tune bench on the extracted block in ``signoff run``. The reset_drain_open fault run is not yet built.
   * - DR8
     - At ff -40 C with VCTRL at 0 V the ring swings but OUT never crosses mid-supply into 100 fF, while every ring row passes.
     - high
     - The buffer is sized at the fast end. Buffer stage 1 has a PMOS-to-NMOS ratio of 3 to centre its threshold in the reduced ring swing, and stage 2 is 20/10 um.
     - Row out_swing (``tune.out_vpp_min_v``) at every corner on the extracted block.
   * - DR9
     - pfet_01v8 at L = 0.15 um leaks about 120 nA at W = 4 um at ff 85 C, and a whole-block model drew up to 1,145 nA against 1,000 nA.
     - medium
     - Every PMOS that sees the full supply in the off state is drawn at L = 0.18 um: ring stage 2 (``s2_p``), buffer stage 1 (``buf1_p``), the feedback devices and the switches. The PMOS of the enable inverter and the delay chain are at L = 0.18 um too.
     - Row off_current_ff_hot on the extracted block. The size-step check at ff 85 C is not yet built.
   * - DR10
     - With an unbounded refine, the mobility-swapped ring is scaled back up until it passes f0_max, so the fault is missed.
     - medium
     - Not yet built: refine corrections beyond 25% of the equations' scale are reported as equation errors.
     - Not yet built.
