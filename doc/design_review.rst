.. ------------------------------------------------------------------------------
.. design_review.rst  findings on the plan and their coverage
.. ------------------------------------------------------------------------------

=======================================
loizcd design review of the plan
=======================================

1. Findings
===========

The plan was reviewed before any design work by reading and arithmetic alone, against the
specification, the locked limits and the tool notes. Each finding below names the failing case,
its severity, the fix that the plan carries, the test or run that covers it and its state in the
current design. A state names the run that produced it and says whether the figure comes from the
schematic, the model or the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - R1
     - high
     - VX lies only 35 to 110 mV below ground while the low side conducts, so a clocked sample of
       ``vxn`` sees the dead-time dip on few pulses. The window never opens and the low side runs
       to its timeout.
     - ``vxneg`` is enabled with the pulse. The AZCD window is a flop clocked by ``vxn``, armed
       once the high side has ended and cleared by ``zc`` or the timeout. Low-side timeout 300 ns.
     - stage figure ``timeouts`` at ff_cold, 3.3 V, 10 mA
     - met: 0 timeouts at ff_cold, 3.3 V, 10 mA (corner run, schematic)
   * - R2
     - high
     - The VX dip after turn-off lasts 2 to 7 ns, so a clocked sample misses it and the loop
       settles above the +10 mA limit.
     - The sign is caught by flops clocked by ``vxn`` and ``vxh``, armed when the low side ends,
       and read two clock periods later.
     - turnoff rows at tt, ss_hot, ss_cold and ff_cold
     - met: turn-off current -1.02 to +1.99 mA over the turnoff points of all four corners (corner runs, schematic)
   * - R3
     - high
     - Above about 2.7 V a reversed current rings VX up and then below ground. Read as current
       left, it drives the code to 0.
     - The first excursion decides. The two sign flags lock each other out, ``vxn`` stepping the
       code down and ``vxh`` (VX above about 1 V) stepping it up.
     - turnoff rows at both ss corners, 3.3 V; start cases from code 0 and code 15 in
       tests/cases
     - met: from code 0 and code 15 the band is reached by pulse 15 at tt, 3.3 V, 5 mA and 1 mA (stage runs, schematic)
   * - R4
     - high
     - With the replica as the reference input the comparator trips at a reverse current.
     - The VX-side common-gate source reaches VX through a 1:200 low-side replica carrying bias
       and IDAC current. The reference source sits on PGND through a matched replica carrying
       the bias alone. Trip at 200 times the IDAC current.
     - AZCD block testbench (``make bench-azcd``)
     - met: trips 2.31, 14.24 and 24.61 mA at codes 0, 8 and 15 at tt (``make bench-azcd``, schematic)
   * - R5
     - high
     - Cross-coupled shifters keep their last state when VDD18 is absent, so the high side can
       stay on.
     - A VBAT-domain VDD18-present detector in ``loizcd_drv`` holds both switches off and resets
       the shifters.
     - power-sequencing testbench (``make bench-powerseq``)
     - met: the detector releases the drivers at 0.92 to 1.34 V of VDD18 over tt, ss_hot, ss_cold,
       ff_cold and ff, 85 C, 1.71 V at both VBAT ends, and the high side follows its request from
       the same level everywhere but ss_cold at 2.2 V, where it needs 1.02 V against a release at
       0.98 V. In that gap a request is not passed, and at no level does the high side stay on once
       its request has ended (``make bench-drv_lowvdd CORNER=...``, schematic). The free VX ring of
       1.97 mA in the power-sequencing testbench, which has no damper, is unchanged
   * - R6
     - medium
     - ss_hot is the slowest corner for thick-oxide drives, and a 20 mA top code pins the loop.
     - IDAC span 2.5 mA + code x 1.5 mA (2.5 to 25 mA).
     - turnoff at ss_hot, 2.2 V, with ``code_final`` reported
     - met: ``code_final`` 1 at tt and ff_cold, 3 at ss_hot and ss_cold, far from the top of the code (corner runs, schematic)
   * - R7
     - medium
     - An AZCD that needs 25 ns to wake has no authority at ss and 2.2 V, and a warm-up glitch
       opens the low side at 30 mA.
     - Ready within 10 ns with a standby trickle of 2 uA at most, and an internal ready flag
       masks ``zc``.
     - AZCD block testbench, enable then crossing 15 ns later
     - partly met, tolerated: ready 6.3 to 9.2 ns after EN with LSG high, but 10.4 ns at tt and
       12.3 ns at ss_hot and ss_cold when EN comes in the dead time, because the ready now waits
       for the comparator to settle from standby (V11). No early trip at any corner. At ss_hot,
       2.2 V, even the code-15 trip of 18 mA is crossed about 28 ns into the low side, and the
       stage settles at codes 7 to 11 there (``make bench-azcd CORNER=...``, stage runs, schematic)
   * - R8
     - medium
     - Nodes that follow VX reach -0.7 V, so 1.8 V devices on them would see about 2.6 V.
     - Every device on such a node, and the first gain stage, is g5v0d10v5.
     - stage figure ``vmax_lv_v``
     - see V3 in section 4
   * - R9
     - medium
     - Runs differ 20 times in simulated length and the VX ring keeps the timestep small.
     - 20 pulses at 1 mA and above, 10 below. The longest point has a budget of 8 CPU-minutes.
     - timed stage run at ss_hot, 2.2 V, 1 mA, and the wall time of CI, both in the README
     - about 4.6 CPU-minutes at ss_hot, 2.2 V, 1 mA in a design run before the AZCD and ipk
       repairs, with three runs side by side, within the 8 CPU-minutes. The whole CI misses its
       budget (V5)
   * - R10
     - medium
     - A tenfold set tail current may not push the rail past its limit.
     - Superseded by V8. The circuit faults sit in blocks that stay schematic.
     - the planted faults of section 4 (V8)
     - superseded: the driver's fault is built (V8), and the sense-ratio slip in loizcd_ipk moves
       the model's peak (section 8)
   * - R11
     - low
     - ``ipk`` cannot run from VDD18 because its inputs sit near VBAT.
     - ``ipk`` runs from VBAT and shifts its output down to 1.8 V.
     - rail_current row
     - met: rail current 6.4 and 7.5 uA at tt, 1 mA, 2.2 and 3.3 V (stage runs, schematic)
   * - R12
     - low
     - VX carries 4 to 7 pF, not 15 pF, and the 3.3 V peak is near 52 mA.
     - Budgets recomputed with these values.
     - stage figures
     - the measured loop delay is shorter than budgeted, so the settled code lies between 1 and 3
   * - R13
     - low
     - The g5v0d10v5 bins stop at W 1.01 mm, and the IDAC bit-order fault may escape function_tt.
     - Power switches are fingered at 10 um. The bit-order fault is replaced by the faults of V8.
     - ``loizcd_hs`` and ``loizcd_ls``; the planted faults of section 4
     - switches fingered at 10 um; the bit-order fault is not planted (V8)

2. Later changes to the architecture
====================================

The changes below were made after the first stage runs. They were checked against the same cases
as the findings above.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - D1
     - high
     - CPU time. The VX ring keeps the timestep near 0.25 ns through every idle, so the point at
       ss_hot, 2.2 V, 1 mA (about 240 us) would take about 4 CPU-hours against a budget of 8
       CPU-minutes.
     - ``loizcd_damp`` connects VX to VOUT through about 1 kohm (a thick PMOS with its gate pulled
       to PGND, and res_high_po, D3) whenever no pulse is active. It opens with the pulse, so the first VX
       excursion after turn-off still decides the sign. The ring energy, about 7 pJ a pulse, was
       lost in the coil before. With KLU and a relative tolerance of 1e-2 the step grows to
       20 ns within about 400 ns of a burst.
     - timed stage run at ss_hot, 2.2 V, 1 mA; the turnoff and efficiency rows
     - met: see V5 in section 4
   * - D2
     - high
     - The pulse started on a clock edge after a quiet stretch, and ngspice's rejected steps left
       the co-simulated sequencer up to 5.8 ns ahead of the analog time, which voids the run.
     - A pulse starts directly on the set level while the sequencer is ready, and the clocked
       logic takes it over once set is synchronised. The clock pauses while the gate is closed.
     - every stage run (no co-simulator error in its log)
     - met: no co-simulator error in the final CI run; the clock now comes from outside the
       co-simulation (D5)
   * - D3
     - high
     - The damper's NMOS, on a 1.8 V gate, had no drive while VX sat near VOUT (30 Gohm at every
       corner), so the ring after each pulse decayed over about 3 us and held the step near
       3.5 ns through every idle.
     - A PMOS with its body on VBAT, driven through a ``loizcd_lvlsh`` so that its gate is at PGND
       between pulses and at VBAT during them: 0.8 to 1.2 kohm with the resistor.
     - DC operating points at every corner; row ``idle_vx_drain``; every stage run
     - met: the ring is gone within 200 ns of a pulse (``signoff sim`` at tt, 2.2 V, 1 mA,
       schematic); idle_vx_drain in the final CI run
   * - D4
     - high
     - VDD18's 1 nH package wire rang against its 100 pF pin capacitance with a Q above 100, and with no
       capacitance between VDD18 and VSS the rail reached 1.948 V at ff_cold (1.89 V).
     - The testbench's pin capacitance carries the 2 ohm of an on-die MOS capacitor, and the stage
       holds ``loizcd_decap``, 100 pF of thin-oxide MOS capacitor through 3 ohm between VDD18 and
       VSS.
     - rows ``lv_stress*``; every stage run
     - met: the rail stays under 1.92 V at ff_cold, 3.3 V, 1 mA (``signoff sim``, schematic)
   * - D5
     - high
     - With a quiet rail the step inside a pulse grew to several nanoseconds, comparator edges
       reached the co-simulated sequencer up to one step late, and the code wandered (8 to 12 at
       tt, 3.3 V, 5 mA, turn-off current -3.8 to +6.6 mA).
     - ``pfm_seq`` drives OSC_EN, and the clock comes from the stage's own oscillator through a
       bridge (V1). While OSC_EN is high a 200 MHz sine on an idle node holds the step near 0.4 ns.
     - every stage run; row ``turnoff_sigma``
     - met: a steady 7/8 dither at that point again, and no co-simulator error in the final CI run
   * - D6
     - medium
     - The trapezoidal rule overshot fast logic edges by up to 170 mV, which the 1.8 V stress
       figure took for device stress (16 mV with a 20 ps step).
     - The stage deck integrates with Gear, which gave the same 16 mV at its own steps.
     - rows ``lv_stress*``
     - met: see V3 in section 4

3. Cases from the second review
===============================

A second reading of the plan found the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Case
     - Resolution
     - State
   * - C1
     - CLK is the SoC clock, which needs VOUT, so the stage cannot start from VOUT = 0 or keep
       regulating while the microcontroller stops its clock.
     - The stage makes its own clock with ``loizcd_osc``, a gated ring on VDD18 that runs only
       while a pulse needs it (V1). The start-up testbench drives the stage with nothing powered
       from VOUT.
     - resolved: the start-up rows hold on the stage's own oscillator (V4)
   * - C2
     - A stage that can carry only 8 mA, or that regulates at 1.80 V, still passes vout_mean,
       because the run is too short to move VOUT far from its 1.70 V start.
     - The project's row ``regulating`` requires SET to fall at least once after the second
       pulse. A stage that cannot carry the load keeps SET high while VOUT falls, and one that
       regulates above its start keeps SET high while VOUT rises. The check starts at the
       second pulse, not at the judged window, because at 10 mA a burst can outlast four pulses
       (SET stayed high through pulses 17 to 20 at ss_cold, 3.3 V, 10 mA).
     - row ``regulating`` at every corner, both VBAT ends, 0.5 and 10 mA
   * - C3
     - Efficiency counted the energy released by the output capacitor as delivered power.
     - The change of the output capacitor's stored energy between the window's ends is added to
       the load energy (``e_cap_j``) before dividing by the input energy. The same holds for the
       10 uF input capacitor on the other side, whose released energy (``e_cin_j``) is added to
       the input energy.
     - efficiency row; the post-processing tests in tests/logic_energy.test

4. Findings of the review of the first stage
============================================

The first stage was read with its netlists, benches and the figures of one CI run, and the second
version of the plan was checked against it by reading and arithmetic. The findings and their states
are listed below. A state names the run that made it and says whether its figures come from the
schematic or the extracted core. "The final CI run" is the run of `.ci/run` in a fresh clone of
commit 67e6137 that the README's results come from, in which every stage run used the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - V1
     - high
     - The clocked sequencer needs a clock, which the first plan took from the microcontroller
       that VOUT supplies, so the stage cannot start from VOUT = 0.
     - A gated ring oscillator on VDD18, running only while a pulse needs it.
     - rows ``osc_*`` of the oscillator testbench, the start-up rows, ``rail_current``,
       ``load_headroom``
     - met: ``loizcd_osc`` runs at 25.8 to 35.9 MHz over the corners and 25.8 to 40.2 MHz over the
       crossings, its first edge comes 0.05 to 0.10 periods after OSC_EN, no runt or late edge
       was seen, and it draws 10.0 to 12.6 uA running and 0.03 to 1.3 nA stopped (CI run of
       commit f1e4b56, schematic; crossings from ``make osc-crossings``, commit a5357cf). The stage and start-up
       testbenches run on it, the start-up holds at tt, ss_cold and ff_cold, and the rail current
       at tt, 1 mA is 7.0 and 10.2 uA (CI run of commit f1e4b56, extracted core). Each stage run costs 1.5 to
       1.7 times the CPU of the ideal ring, which put the whole CI over its budget (failure 9.8)
   * - V2
     - high
     - The loop settled at codes 1 to 3, and over 30 tt samples 8 pinned at code 0 with up to
       7.2 mA left.
     - The IDAC is bipolar: 4 units into the reference replica put code 0 at -1.0 mA and code 15
       at 18.2 mA, 1.28 mA a step. The input pair is 9 x 10/1 um a side and the mirror unit
       0.42/2 um, which cut the trip offset sigma from 4.12 to 1.46 mA at tt and from 5.32 to
       1.88 mA at ff_cold (30 fixed-seed samples of ``azcd.sp``). The settled trips of 7.9 to
       10.4 mA widened by 3 sigma need 2.4 to 13.6 mA, inside codes 1 to 14.
     - rows ``code_headroom*`` and ``turnoff_mismatch_ff``; the ss_hot record below
     - met: codes 7 to 11 at every stage point and 8 to 9 from both ends of the code, turn-off
       current -1.14 to 2.24 mA over the 10 ff_cold samples and sigma 0.52 mA over the 30 tt samples,
       whose codes settled at 5 to 13 (final CI run, extracted core); 10 ss_hot samples settle at
       codes 7 to 11 with -0.52 to 2.04 mA (below, schematic)
   * - V3
     - high
     - vmax_lv_v reached 2.41 V at tt and 2.60 V at ff_cold.
     - ipk's one-shot, latch and gating rebuilt, the AZCD's stacks kept and its mask gates thick,
       the core's bodies on VSS.
     - rows ``lv_stress*``
     - met: vmax_lv_v 1.75 to 1.94 V at every stage point and mismatch sample (final CI run,
       extracted core), against 2.41 and 2.60 V before. The comparator outputs drive buf_1 cells,
       the ipk kick has thick drivers, and the stage integrates with Gear, whose steps remove the
       numerical overshoot of the trapezoidal rule on fast edges. The core's inner nets are judged
       in the stage since V16
   * - V4
     - medium
     - From VOUT = 0 the pulses start before the coil has discharged and the peaks ratchet up.
     - vxneg stays enabled after a timed-out low side until vxn falls.
     - start-up bench
     - met on the stage's own oscillator: over the first 30 pulses from VOUT = 0 at 3.3 V the
       largest peak was 54.4, 54.4 and 52.7 mA and the largest coil current at a pulse start 0.38,
       0.36 and 0.52 mA at tt, ss_cold and ff_cold, VOUT rose on every pulse and the code stayed at
       8 (CI run of commit f1e4b56, extracted core). The model reaches regulation from VOUT = 0 at every corner
       (datasheet, section 8)
   * - V5
     - medium
     - CPU of the whole CI against 200 CPU-minutes and a 2-core machine.
     - Cost cut by profiling only.
     - wall and CPU time of CI in the README
     - not met: 38.0 minutes of wall time and 256 CPU-minutes of user time in the CI run of commit
       f1e4b56 on 8 cores, against 30 minutes and 200 CPU-minutes. The stage's own oscillator adds
       54 % Newton iterations and 21 % time points to a stage run (tt, 2.2 V, 1 mA: 133 against
       77 CPU-seconds), and the model, flow, ipk and oscillator benches add about 15 CPU-minutes.
       Before the oscillator, 15.9 minutes and 117 CPU-minutes (final CI run). Failure 9.8 gives
       the cause and the remedy that was not built
   * - V6
     - high
     - A drawn core whose children are not reachable cannot be matched.
     - signoff/core.toml lists loizcd_core with the schematic files of both children.
     - lvs of signoff/core.toml
     - met: LVS matches (``signoff run signoff/core.toml``, extracted core)
   * - V7
     - high
     - PGND and VSS both tap the core's substrate, so they are shorted in the extraction.
     - VSS is the core's one substrate net, every NMOS and resistor body of the core is on it,
       and PGND is a source net only. PGND first served, but its package bounce put 2.19 V
       across 1.8 V devices (failure 2.11).
     - lvs of signoff/core.toml
     - met: DRC clean and LVS matched with VSS as the one substrate net (final CI run, extracted core)
   * - V8
     - medium
     - A circuit fault in a drawn block reaches no simulation once it is extracted.
     - The first circuit fault sits in the driver, which stays schematic: its low-side NOR takes
       the inverted wait net. The fault that moves the model comes with the model.
     - ``[[fault]]`` of signoff/loizcd.toml on row ``dead_time_hl``
     - met: the driver fault failed dead_time_hl at every corner in the final CI run (block bench on the
       schematic driver, 0.1 to 1.6 ns against 3 to 8 ns in its first trial run)
   * - V9
     - high
     - At rest ipk's VX-side inputs drained 57 to 140 uA from VOUT.
     - A PMOS switch on HSG cuts the VX-side drains from their loads while the high side is off.
     - row ``idle_vx_drain`` (``benches/idle.sp``); ``make losses``
     - met: 0.0002 to 0.014 uA at every corner and both VBAT ends against 142 and 59 uA before
       (``signoff sim signoff/loizcd.toml idle``, schematic). The losses are given below
   * - V10
     - medium
     - A sample whose set trip lay 18 mV low first pulsed at 89.6 us and its run ended early.
     - The run bound adds a droop of VOUT to 1.66 V before the first pulse.
     - the mismatch rows and records
     - met: no void run in the mismatch runs of the final CI run and the ss_hot record
   * - V11
     - high
     - The AZCD's compare node was already high when its ready mask lifted, so ZC fired at the
       end of the mask with 22 mA flowing.
     - Stand-ins hold both common-gate inputs near PGND while LSG is low, so the comparator is
       biased on the no-trip side, and a kick lifts the diode node at enable. Ready follows.
     - ``azcd.sp`` dead-time case, 30 fixed-seed samples at tt and ff_cold; ``turnoff_mismatch_ff``
     - met in the block: no early trip at codes 8 and 15 in 30 samples at tt and ff_cold and at
       every corner and crossing (``tclsh scripts/blockbench.tcl benches/blocks/azcd.sp CORNER
       seed=N``, schematic); the 10 ff_cold samples of the final CI run end between -1.14 and 2.24 mA
       (extracted core)
   * - V12
     - high
     - A low side so short that vxn never fell left no vxn edge after it, and vxh stepped the
       code up while 20 mA was left.
     - A vxn still high when zc ends the low side counts as current left (``left_at_zc`` in
       pfm_seq).
     - ``turnoff_mismatch_ff``; the logic bench's short-low-side case
     - met: codes and turn-off currents of every stage run unchanged at tt, 3.3 V, 1 mA with the
       change (``signoff sim``, schematic), and the short-low-side case of the sequencer's testbench
       passes (``make logic``, commit 8e3a680). Since V13 the LSG hold keeps vxn low at zc, so the
       rule stays in the sequencer as a guard and the dip after the turn-off gives the edge

The settled trip current was recorded, outside CI, over 10 fixed-seed samples at ss_hot, 2.2 V,
10 mA (``make mismatch-ss-hot``, schematic, commit 34aa225, before the repaired ipk was merged).
Every sample is listed below, with its final code and the turn-off currents of pulses 17 to 20.

.. list-table::
   :header-rows: 1
   :widths: 10 15 40

   * - Sample
     - Final code
     - Turn-off current (mA)
   * - 1
     - 9
     - 1.07, -0.52, 0.76, 1.91
   * - 2
     - 9
     - 1.05, 0.55, 1.51, 0.51
   * - 3
     - 11
     - 1.30, 0.23, 1.32, 0.07
   * - 4
     - 9
     - 1.64, 0.56, 1.83, 0.64
   * - 5
     - 11
     - 0.65, 1.59, 0.44, 1.52
   * - 6
     - 9
     - 0.86, 2.04, 0.97, -0.07
   * - 7
     - 9
     - -0.46, 1.39, -0.46, 0.87
   * - 8
     - 7
     - 0.21, 1.34, -0.34, 1.29
   * - 9
     - 9
     - 0.68, 1.63, 0.54, 1.83
   * - 10
     - 9
     - 1.77, 0.51, 1.66, 0.55

The losses at tt, 2.2 V were taken by ``make losses`` at commit 33ccd75, which runs the stage deck
with a 0 V probe on each block's supply pin (schematic). The table gives each loss in power and as
a share of the input power. Before the VX drain was mended, the same run at 1 mA gave 198 uW
(9.8 %) for ipk and an efficiency of 83.6 %.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Loss
     - 0.5 mA
     - 1 mA
   * - high-side switch
     - 29.65 uW, 3.22 %
     - 59.26 uW, 3.23 %
   * - low-side switch
     - 13.82 uW, 1.50 %
     - 27.61 uW, 1.50 %
   * - gate drivers
     - 3.77 uW, 0.41 %
     - 7.54 uW, 0.41 %
   * - ipk from VBAT and VX
     - 5.32 uW, 0.58 %
     - 10.68 uW, 0.58 %
   * - AZCD and vxneg through VX
     - 0.10 uW, 0.01 %
     - 0.20 uW, 0.01 %
   * - ring damper
     - 0.24 uW, 0.03 %
     - 0.47 uW, 0.03 %
   * - coil resistance
     - 4.17 uW, 0.45 %
     - 8.34 uW, 0.45 %
   * - 1.8 V rail with logic
     - 9.47 uW, 1.03 %
     - 12.07 uW, 0.66 %
   * - board, package and capacitors
     - 4.73 uW, 0.51 %
     - 7.51 uW, 0.41 %
   * - all losses
     - 71.28 uW, 7.73 %
     - 133.67 uW, 7.28 %
   * - efficiency
     - 92.27 %
     - 92.72 %

5. Corner crossings
===================

Each block's shortest testbench was run once outside CI at the crossings that the ranges allow: ff
at 85 C with VDD18 at 1.71 V and VBAT at 2.2 V (``ff_hot_lv``), ss with the passives at their low
corner (``ss_res_lo``) and ff with the passives at their high corner (``ff_res_hi``), the last two at
25 C, 1.80 V and 3.0 V. The runs are ``tclsh scripts/blockbench.tcl benches/blocks/NAME.sp CORNER``
on the schematic. The table gives the range over the three crossings.

.. list-table::
   :header-rows: 1
   :widths: 12 45 25

   * - Block
     - Figures over the crossings
     - Result
   * - loizcd_hs, loizcd_ls
     - Ron 2.44 to 2.84 ohm (high side) and 1.39 to 1.69 ohm (low side) at 2.2 V of gate drive,
       gate charge 20.3 to 21.5 pC
     - within the budgets of 4 ohm, 3 ohm and 35 pC
   * - loizcd_drv
     - dead times 3.72 to 5.79 ns, no overlap
     - within 3 to 8 ns
   * - loizcd_drv at low VDD18
     - detector release 0.92 V at ff_hot_lv, where the high side follows from the same level
     - no level leaves the high side on
   * - power sequencing
     - detector trip 0.74 to 1.08 V of VDD18, idle coil current below 0.12 mA, free VX ring of 0.9
       to 2.1 mA with no damper fitted
     - as at the corners
   * - loizcd_set
     - 3.11 and 3.33 uA at ff_hot_lv and ss_res_lo with the first 1 Mohm divider; 2.36 to 2.83 uA
       with the 1.3 Mohm divider, trip error within 1.6 mV
     - mended (failure 1.6), within 3 uA
   * - loizcd_bias
     - 1.00 to 1.03 uA a branch, ipk branch settled in 21.3 to 23.8 ns
     - as at the corners
   * - loizcd_ipk
     - trip 38.05 to 43.23 mA and blanking 21.7 to 28.1 ns over every corner and crossing, 1.8 V
       stress at most 1.921 V, idle VX current in picoamps
     - within 34 to 46 mA and 20 to 30 ns
   * - loizcd_azcd
     - step 1.27 to 1.29 mA, code 0 at -0.94 to -1.05 mA, code 15 at 18.09 to 18.29 mA, ready in a
       dead time 9.8 to 10.9 ns, standby 1.22 to 1.28 uA, no early trip
     - as at the corners (R7 for the ready time)
   * - loizcd_vxneg
     - vxn threshold -125 to -174 mV, vxh threshold 0.95 to 1.07 V, the 2 ns dip reaches vxn, 1.8 V
       stress 1.83 to 1.93 V
     - within -150 +/- 75 mV

6. Findings of the review of the drawn stage
=============================================

The drawn stage was read again with its netlists and waveforms, and with runs that CI does not
make: a mismatch run at ss_cold, the stage with a slower clock, EN dropped across a pulse and a
start from VOUT = 0.45 V. The findings and their states are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - V13
     - high
     - ss_cold, 2.2 V, 10 mA, 2 of 10 fixed-seed samples settled at -3.5 to -4.7 mA and -2.6 to
       -3.2 mA. vxn rose in the dead time and stayed high through the low side, so the rule of V12
       read current left on reversed current. The vxn threshold spread from -261 to -84 mV over 30
       samples of the block testbench at ss_cold, and vxn stayed high 38 ns into a 70 ns low side
       at tt without mismatch.
     - The mirrors of loizcd_vxneg are 0.5/4 um units, because the kit's thick devices match by
       length (56 % current sigma for a 0.42/0.5 um pair, 5 % at 0.5/4 um). The level shift comes
       from a sink of three units of the reference diode, and the low-side load is 2 uA. A thick
       NMOS gated by LSG holds the detector clear while the low side conducts, so vxn is low at zc
       whatever its offset and recovery, and the dip after turn-off gives a fresh edge.
     - rows ``vxneg_threshold`` and ``vxneg_recovery`` (30 samples at every corner) and
       ``turnoff_mismatch_ss``
     - met: threshold -190.4 to -116.5 mV and recovery 14.4 to 21.4 ns over 30 samples at each
       corner, and the 10 ss_cold samples within -0.16 to 2.05 mA (CI run of commit 7873b7d,
       extracted core). Before the thick output stacks of V16 the sigma was 5.6 to 6.8 mV and the
       recovery 12.1 to 16.8 ns (``signoff sim signoff/loizcd.toml vxneg``, extracted core). The
       record of the 10 ss_cold samples is below
   * - V14
     - high
     - The sequencer spent 3 to 4 clock periods between zc and the next high side, so the largest
       load scaled with the clock. At tt, 3.3 V, 12 mA with a 32 MHz clock the pulse period was
       281 ns and SET never fell after the second pulse.
     - The first sign flag ends the pulse and clocks the code, and a set still high starts the next
       high side at once. Only the timeouts and the end of a pulse that takes no sign are still
       counted in clock periods. The oscillator floor stays at 20 MHz.
     - rows ``load_headroom`` and ``load_headroom_set`` (3.3 V, 12 mA, every corner, on the stage's
       own oscillator)
     - met: mean VOUT 1.6997 to 1.7005 V and SET falling at every corner (CI run of commit
       f1e4b56, extracted core, the stage's own oscillator at 25.8 to 35.9 MHz). Before, on the ideal ring at 20 MHz,
       the pulse period inside a burst was 168 to 174 ns against 281 ns before the fix (CI run of
       commit 7873b7d)
   * - V15
     - medium
     - Once the loop settles, the turn-off current is set where the sign flips, near +0.9 mA with
       C_VX near 4.5 pF, so a model that flips at 0 mA reads about 0.9 mA low.
     - The model takes C_VX and the vxn and vxh thresholds, delays and recovery from benches at the
       same corner and decides the sign from the first excursion of the ring.
     - ``model_agreement``
     - met: the model leaves 1.74 mA at turn-off against 0.89 mA on the transistors at tt, 3.3 V,
       5 mA, a difference of 0.84 mA against the limit of 2 mA (CI run of commit f1e4b56, model bench
       on the extracted core). The model takes the smallest turn-off current whose ring fires VXN from
       a testbench of the drawn core (1.375 mA at tt) and integrates the ring's area below the
       threshold, because a comparator delay alone let the dead-time dip pass unseen
       (failure 8.2)
   * - V16
     - medium
     - The stage's 1.8 V stress figure left out the extracted core's inner nets, and the vxneg
       block testbench showed 2.02 V on its output stacks at ff_cold.
     - Every inner net of a 1.8 V device in the core is labelled in the layout script with its
       schematic path, so the extraction keeps its name, and the stage judges it.
     - rows ``lv_stress*``
     - met: with the stacks of failure 2.12 the stage reached 2.054 V across ``xvxn_nand_n1`` at
       ff_cold, 3.3 V, 5 mA, which a run with a 10 ps step confirmed (failure 5.12). The flag
       devices of both output NANDs are now thick and the EN devices below them thin, and the
       stage reads 1.75 to 1.94 V at every point and sample, and at most 1.937 V at ff_cold, set by
       ZC and the AZCD's kick net, not by the detector (CI run of commit 7873b7d, extracted core)

The 10 fixed-seed samples at ss_cold, 2.2 V, 10 mA were recorded outside CI before and after the
repair of V13 (``signoff sim signoff/loizcd.toml stage --corner ss_cold --at vbat=2.2 --at
iload=10e-3 --samples 10``, extracted core, before at commit b04c1f7, after at commit c0fef8e with
the repaired detector and the sequencer of V14). Each sample is listed below with its final code and the
turn-off currents of pulses 17 to 20.

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 10 30

   * - Sample
     - Code before
     - Turn-off current before (mA)
     - Code after
     - Turn-off current after (mA)
   * - 1
     - 11
     - 0.62, 1.73, 0.21, 1.76
     - 10
     - 0.80, 1.99, 0.90, -0.26
   * - 2
     - 11
     - 1.70, 0.49, 1.74, 0.59
     - 10
     - 1.15, 0.08, 1.04, -0.01
   * - 3
     - 11
     - 1.17, 0.03, 1.11, -0.06
     - 10
     - -0.13, 0.93, -0.08, 0.87
   * - 4
     - 11
     - 1.74, 0.51, 1.66, 0.54
     - 12
     - 1.45, 0.33, 1.46, -0.06
   * - 5
     - 9
     - -1.49, -0.49, -1.62, -0.53
     - 8
     - 1.82, 1.20, -0.52, 1.14
   * - 6
     - 9
     - 1.20, 0.09, 1.08, -0.03
     - 10
     - 0.19, 1.40, 0.18, 1.42
   * - 7
     - 11
     - 0.38, 1.46, 0.33, 1.47
     - 10
     - 1.63, 0.33, 1.70, 0.53
   * - 8
     - 5
     - -3.50, -4.64, -3.57, -4.74
     - 10
     - -0.02, 1.03, -0.03, 1.11
   * - 9
     - 7
     - -0.39, 1.27, -0.36, 0.96
     - 10
     - 0.69, 1.81, 0.71, 1.78
   * - 10
     - 9
     - -2.61, -3.16, -2.70, -3.22
     - 14
     - 0.68, 1.26, 0.57, 1.23

After the repair every sample lies within -0.52 to 1.99 mA at codes 8 to 14. Sample 10 keeps one
code to spare at the top of the span. On the repaired detector alone, before the sequencer change of
V14, the same sample settled at code 15.

7. Asynchronous paths of the sequencer
======================================

The sequencer runs on the gated clock of the stage's ring, but its comparator inputs follow the
coil. The paths that cross from them into the clocked logic are argued below, and the SDC of the
flow (flow/pfm_seq.sdc) declares ipk, zc, vxn, vxh, set, EN and RST_N asynchronous to the clock
with these reasons.

.. list-table::
   :header-rows: 1
   :widths: 15 30 40

   * - Path
     - Set by, read by
     - Why no half-updated value is read
   * - ``hs_count``, ``ls_count``
     - enabled by ``hs_end`` and by ``ls_end`` (through ``hs_end_sync``), which ipk and zc set at
       any time; read by their own compares
     - A count can take a half-updated value when its enable changes near a clock edge. It then
       freezes while the enable is held, its compare sits under the same enable, and the idle
       branch clears it before the next pulse, so the value is never read. A timeout taken at
       the same edge as the comparator end is a valid end either way.
   * - ``pulse`` cleared by ``sign_step``
     - the sign handshake, at any time; read by every clocked flop
     - At a clear near a clock edge only the counts can be half-updated, and the next edge sees
       ``pulse`` low and clears them. ``ready``, ``drain`` and the timeouts take the same input in
       both branches, and ``decide`` is low whenever the handshake runs.
   * - ``sign_request``
     - clocked by ``taken`` (any sign flag), data ``sign_clean``; read by ``sign_step``
     - ``taken`` gives one edge a pulse, because the flags hold until the clear and lock each
       other out. ``sign_clean`` changes only on the clock and never near ``taken``: the timeouts
       come before the excursion that they cause, and ``closing`` comes two clock periods or more
       after ``ls_end``, when the first excursion is over (44 ns at 45 MHz against 5 to 15 ns).
   * - ``code``
     - clocked by ``sign_step``; read by the AZCD
     - Bundled data: the code's input comes from ``sign_up`` through the last two or three gates
       of the step logic, and its clock from the same flag through an OR and the clock-to-Q
       delays of ``sign_request`` and ``sign_step``. The SDC times it with generated clocks from
       each comparator. The routed sequencer meets setup by 0.455 ns at the slow Liberty and
       0.189 ns at the fast one with the 5 % derate (``signoff sim signoff/loizcd.toml flow``).
       The AZCD reads the code at the next low side, 60 ns or more later.
   * - ``code`` against the clear
     - ``sign_step`` clocks the code and clears ``sign_up``, which selects its step
     - The clear reaches the code's input through the OR of ``flag_clear``, a reset-to-Q and the
       step gates, after the code's clock edge. The flow leaves reset-to-Q arcs untimed, so this
       hold was timed once outside CI on the routed design of the flow run above, with OpenSTA's
       preset and clear arcs enabled: 0.67 ns of hold slack at the fast Liberty with the derate.
   * - ``left_at_zc``
     - clocked by ``zc``, data ``vxn`` with ``window``; read by the sign flags and ``taken``
     - It samples the level of ``vxn`` on ``zc`` by intent. While the low side conducts, the LSG
       hold in loizcd_vxneg keeps ``vxn`` low, so ``vxn`` is steady at ``zc`` in the stage, and
       the flop stays as a guard for a low side too short for the hold to act. If ``vxn`` did
       change near ``zc``, either value gives a sign and the handshake steps the code once. The
       SDC declares the comparators asynchronous to each other, so the flow does not time it.
   * - the clear
     - ``sign_step`` resets the flags, the synchronisers and ``pulse``; ``sign_release`` resets
       ``sign_step`` once all of them read clear
     - The switches and the AZCD enable are masked by ``sign_step`` one gate ahead of the resets,
       and the clear lasts at least one reset-to-Q, the NOR tree and a second reset-to-Q (0.28 /
       0.47 / 1.1 ns at ff / tt / ss against a minimum reset pulse of 0.20 / 0.18 / 0.42 ns).
   * - ``held``
     - samples ``pulse`` on the clock; read by the gating latch
     - It has half a clock period to resolve before the latch opens, so the gate closes only on a
       clock edge and never makes a runt gated clock.

8. Planted faults
=================

Each planted fault is a patch under tests/faults/ that the fault check of ``signoff run`` applies
to a copy of the project. The four faults and the rows that catch them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 30

   * - Patch
     - Slip
     - Caught by
   * - ``drv_wait_polarity.patch``
     - the driver's wait net of the wrong polarity (schematic of loizcd_drv)
     - ``dead_time_hl`` of the driver testbench
   * - ``core_missing_contact.patch``
     - a missing contact in the drawn core
     - LVS of signoff/core.toml
   * - ``ipk_sense_ratio.patch``
     - the sense FET of loizcd_ipk drawn 3 um wide instead of 4 um (1:1333 for 1:1000)
     - ``ipk_trip`` at every corner (51.3 to 56.7 mA against 34 to 46 mA,
       ``signoff sim signoff/loizcd.toml ipk`` on a patched copy)
   * - ``code_direction_swapped.patch``
     - the code's up and down steps swapped in pfm_seq
     - ``logic_bench`` (both testbenches fail)

The peak-current slip also moves the model, which takes its ipk threshold from the same
testbench. The model bench was run once outside CI at tt, 3.3 V, 5 mA with and without the patch
(``signoff sim signoff/loizcd.toml model --corner tt --at vbat=3.3 --at iload=5e-3``, extracted
core, the tree of commit 34ce388 with the stage still on its ideal ring). The model's peak coil current moved
from 43.5 mA to 58.2 mA, and its efficiency at 1 mA from 91.2 % to 92.6 %. Its turn-off current
stayed at 1.74 mA, because the code loop does not depend on the peak, and model_agreement held in
both runs (0.85 and 0.38 mA).
