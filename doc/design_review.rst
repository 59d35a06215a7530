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
     - partly met: coil current below 1 mA as a 100 ns mean (0.12 mA at tt), but the free VX ring reaches 1.97 mA peak in that testbench, which has no damper. The detector trips at 0.94 V of VDD18 at VBAT 2.2 V, below the planned 1.2 V (``make bench-powerseq``, schematic)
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
     - partly met: ready 6.7 ns after EN at tt, but 12.2 ns at ss_hot and ss_cold when EN comes in the dead time; no glitch at any corner (``make bench-azcd``, schematic)
   * - R8
     - medium
     - Nodes that follow VX reach -0.7 V, so 1.8 V devices on them would see about 2.6 V.
     - Every device on such a node, and the first gain stage, is g5v0d10v5.
     - stage figure ``vmax_lv_v``
     - missed: ``vmax_lv_v`` 2.41 V at tt, 2.24 V at ss and 2.60 V at ff_cold. The enable one-shot node of ``loizcd_ipk`` is kicked to -0.6 V when EN falls, and logic stack nodes overshoot by 0.2 V. Listed in signoff/pending
   * - R9
     - medium
     - Runs differ 20 times in simulated length and the VX ring keeps the timestep small.
     - 20 pulses at 1 mA and above, 10 below. The longest point has a budget of 8 CPU-minutes.
     - timed stage run at ss_hot, 2.2 V, 1 mA, and the wall time of CI, both in the README
     - missed: 11.8 CPU-minutes at ss_hot, 2.2 V, 1 mA, against 8 (corner run, schematic). The wall time of CI is in the README. Listed in signoff/pending
   * - R10
     - medium
     - A tenfold set tail current may not push the rail past its limit.
     - The circuit fault that moves the model is "AZCD enable stuck on".
     - the planted fault of ``loizcd_azcd``
     - not built yet, listed in signoff/pending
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
     - Power switches are fingered at 10 um. The bit-order fault must be shown to fail.
     - ``loizcd_hs`` and ``loizcd_ls``; the planted fault of ``loizcd_azcd``
     - switches fingered at 10 um; the bit-order fault is not built yet and is listed in signoff/pending

2. Later changes to the architecture
====================================

Two changes were made after the first stage runs. They were checked against the same cases as the
findings above.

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
     - ``loizcd_damp`` connects VX to VOUT through about 800 ohm (thick NMOS on a 1.8 V gate, and
       res_high_po) whenever no pulse is active. It opens with the pulse, so the first VX
       excursion after turn-off still decides the sign. The ring energy, about 7 pJ a pulse, was
       lost in the coil before. With KLU and a relative tolerance of 1e-2 the step grows to
       20 ns within about 400 ns of a burst.
     - timed stage run at ss_hot, 2.2 V, 1 mA; the turnoff and efficiency rows
     - met for CPU time per pulse (about 6.7 CPU-minutes at tt, 3.0 V, 5 mA); the longest point still misses its budget (R9)
   * - D2
     - high
     - The pulse started on a clock edge after a quiet stretch, and ngspice's rejected steps left
       the co-simulated sequencer up to 5.8 ns ahead of the analog time, which voids the run.
     - A pulse starts directly on the set level while the sequencer is ready, and the clocked
       logic takes it over once set is synchronised. The clock pauses while the gate is closed.
     - every stage run (no co-simulator error in its log)
     - met: no co-simulator error in the corner and verification runs after the change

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
     - CLK must come from an always-on oscillator supplied independently of VOUT, running before
       EN rises. A start-up case in which nothing powered from VOUT drives the stage is not built
       yet.
     - listed in signoff/pending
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
