# loizcd datasheet

## 1. Description

loizcd is the PFM power stage of a 1.7 V buck converter on SKY130. It supplies a microcontroller's
LDOs from a 2.2 to 3.3 V battery through an off-chip 3 uH coil and 4.7 uF capacitor. A pulse is
set when VOUT falls below 1.70 V, its high side ends at a 40 mA peak, and its low side ends when the
adaptive zero-current detector (AZCD) trips. The AZCD trips at about -1.0 mA + code x 1.28 mA of coil current,
and the first VX excursion after each low-side turn-off steps the 4-bit code. A dip below ground means
current was left and the code steps down, so that the next turn-off comes later. A rise above about 1 V
means the current reversed and the code steps up. In this way the loop cancels the delay of comparator,
logic, shifter and driver at every corner. The control side runs from a 1.71 to 1.89 V rail.

The technique follows Y.-J. Park et al., "A Design of a 92.4% Efficiency Triple Mode Control DC-DC
Buck Converter With Low Power Retention Mode and Adaptive Zero Current Detector for IoT/Wearable
Applications", IEEE Transactions on Power Electronics, 2017, section III.C. There the comparator is
enabled only while VX is negative. Here the same window drives a common-gate comparator whose
offset current is the adaptive code.

## 2. Ports

The ports of ``loizcd_stage`` are listed below. The sequencer side is 1.8 V logic. The comparator
outputs leave through sky130_fd_sc_hd__buf_1 cells and the commands enter through
sky130_fd_sc_hd__buf_2 cells.

| Port                         | Direction | Range                 | Function                                    |
|------------------------------|-----------|-----------------------|---------------------------------------------|
| VBAT, PGND                   | supply    | 2.2 to 3.3 V          | power switches, drivers, ipk                |
| VX                           | inout     | -0.8 to VBAT + 0.9 V  | switch node, to the off-chip coil           |
| VOUT                         | input     | 1.7 V                 | output sense and damper return              |
| VDD18, VSS                   | supply    | 1.71 to 1.89 V        | comparators, shifter inputs, logic          |
| VREF                         | input     | 0.85 V                | set reference, through 10 kohm              |
| IBIAS                        | input     | 1 uA from VDD18       | the only bias                               |
| SET, IPK, ZC, VXN, VXH       | output    | 1.8 V logic           | comparator outputs to the sequencer         |
| HS_ON, LS_ON                 | input     | 1.8 V logic           | switch commands                             |
| AZCD_EN, IPK_EN, VXNEG_EN    | input     | 1.8 V logic           | comparator enables                          |
| DAMP_EN                      | input     | 1.8 V logic           | ring damper between pulses                  |
| CODE0 to CODE3               | input     | 1.8 V logic           | AZCD offset code, CODE0 is the LSB          |

The sequencer ``pfm_seq`` takes CLK, RST_N and EN, and drives OSC_EN, which is high from the rise
of SET until one clock period after a pulse ends, and low while RST_N or EN is low. CLK must come
from an oscillator that OSC_EN starts and stops and that is supplied independently of VOUT, because
VOUT supplies the microcontroller. Its frequency may lie anywhere from 20 to 45 MHz. The floor of
20 MHz holds the load headroom because the gap between one pulse's turn-off and the next high side
is not counted in clock periods, and only the timeouts and a pulse that takes no sign scale with
the clock. The stage's own oscillator is not built yet. The testbenches use an ideal gated ring in
its place, whose first rising edge comes half a period after OSC_EN rises and which rests low while
OSC_EN is low. RST_N or EN low holds both switches off and sets the code to 8.

## 3. Operation

A pulse runs as follows.

1. SET rises while the sequencer is ready. HS_ON, IPK_EN and VXNEG_EN rise at once and DAMP_EN
   falls. The clock gate opens, and the clocked logic takes the pulse over once SET is synchronised.
2. IPK trips at 40 mA after a blanking time of 20 to 30 ns and ends the high side at once.
3. In the dead time VX falls to the low-side body diode. VXN opens the AZCD window, which enables
   the AZCD, and the driver closes the low side after its analog dead time of 3 to 8 ns.
4. ZC ends the low side at once and closes the window.
5. The first VX excursion after the low-side turn-off sets one of two sign flags, which lock each
   other out. The VX-negative detector is held clear by LSG while the low side conducts, so its
   flag comes from the excursion after the turn-off.
6. The flag steps the code at once and ends the pulse. The flags clear, and a SET still high starts
   the next high side within a few gate delays. With SET low, VXNEG_EN falls and DAMP_EN rises.

A pulse that timed out, or whose sign never came, ends on the clock two to three periods after
its low side ends. It takes no step.

The code saturates at 0 and 15. A high side longer than 2 us or a low side longer than 300 ns is ended
by a timeout, and the code is not stepped on that pulse.

At start-up VOUT is near 0 V, so the low side cannot discharge the coil within its 300 ns and every
low side ends on its timeout. The coil then drains through the low-side body diode. After such a
pulse the sequencer keeps VXNEG_EN high and DAMP_EN low, and holds the next pulse until VXN,
synchronised to CLK, has fallen, so that each pulse starts from about zero current. The table below
gives the start-up over the first 30 pulses from VOUT = 0 at 3.3 V with no load, from the stage
testbench ``benches/startup.sp`` (``signoff sim signoff/loizcd.toml startup``, schematic blocks with
the extracted core, ideal gated clock, commit 8e3a680).

| Figure over 30 pulses                 | tt       | ss_cold  | ff_cold  | Limit        |
|---------------------------------------|----------|----------|----------|--------------|
| Largest coil current                  | 53.3 mA  | 53.3 mA  | 51.5 mA  | at most 60 mA |
| Largest coil current at a pulse start | 0.37 mA  | 0.35 mA  | 0.32 mA  | below 1 mA   |
| VOUT rose on every pulse              | yes      | yes      | yes      | yes          |
| VOUT after 30 pulses                  | 0.108 V  | 0.108 V  | 0.105 V  |              |
| Offset code                           | 8        | 8        | 8        | 8            |

RST_N or EN low opens both switches at once, stops the oscillator and sets the code to 8. A pulse in
progress then ends in a body diode. Between pulses ``loizcd_damp`` connects VX to
VOUT through 0.8 to 1.2 kohm (a PMOS on a VBAT-domain gate), so the VX ring decays within about
200 ns instead of several microseconds.

## 4. Electrical characteristics

The figures below come from one run of `.ci/run` in a fresh clone of commit 7873b7d
(`signoff run signoff/loizcd.toml`, 2026-12-23), in which every stage run used the drawn core
(loizcd_azcd with loizcd_vxneg) from its extracted layout and every other block from its
schematic. The last row comes from `signoff run signoff/core.toml` in the same run. Each covers the
four corners (tt at 25 C, ss at 85 C and -40 C, ff at -40 C) at the points named.

| Parameter                              | Condition                          | Min      | Max      | Limit          |
|----------------------------------------|------------------------------------|----------|----------|----------------|
| Turn-off current, pulses 17 to 20      | 1, 5 and 10 mA, 2.2 and 3.3 V      | -0.50 mA | 2.34 mA  | -3 to 10 mA    |
| Turn-off current sigma, 30 samples     | tt, 3.0 V, 5 mA                    |          | 0.25 mA  | at most 5 mA   |
| Turn-off current, 10 samples           | ff_cold, 3.3 V, 1 mA               | -1.02 mA | 1.74 mA  | -3 to 10 mA    |
| Turn-off current, 10 samples           | ss_cold, 2.2 V, 10 mA              | -0.16 mA | 2.05 mA  | -3 to 10 mA    |
| Mean output voltage                    | 0.5 and 10 mA, 2.2 and 3.3 V       | 1.7001 V | 1.7013 V | 1.66 to 1.74 V |
| Mean output voltage, 20 MHz clock      | 12 mA, 3.3 V                       | 1.6997 V | 1.7005 V | 1.66 to 1.74 V |
| Efficiency                             | 5 mA, 2.2 and 3.3 V                | 91.3 %   | 94.0 %   | at least 78 %  |
| Efficiency                             | 1 mA, 2.2 and 3.3 V                | 91.2 %   | 93.3 %   |                |
| Efficiency                             | 0.5 mA, 2.2 and 3.3 V              | 90.5 %   | 93.1 %   |                |
| 1.8 V rail current                     | tt, 1 mA, 2.2 and 3.3 V            | 6.8 uA   | 9.8 uA   | at most 40 uA  |
| Current through VX at rest             | VOUT 1.76 V, 2.2 and 3.3 V         |          | 0.014 uA | 1 uA (plan)    |
| Settled offset code                    | every point                        | 8        | 10       | 3 to 12 (plan) |
| Largest voltage on a 1.8 V device      | every point and sample             | 1.75 V   | 1.94 V   | 1.95 V (plan)  |
| VXN threshold, 30 samples              | vxneg testbench                    | -190 mV  | -117 mV  | -225 to -75 mV |
| VXN recovery after a 5 ns dip to -0.85 V | vxneg testbench, 30 samples      | 14.4 ns  | 21.4 ns  | at most 30 ns  |
| Turn-off current, core configuration   | tt, ss_hot, ff_cold, 5 mA          | -0.26 mA | 2.01 mA  | -3 to 10 mA    |

Efficiency counts the battery, the 10 uF input capacitor's released energy, the 1.8 V rail and the
sequencer's logic energy (toggle and clock counts of the co-simulation times the kit Liberty's
internal energies), and adds the output capacitor's energy change to the load energy. The AZCD
trips from about -1.0 mA at code 0 to 18.2 mA at code 15, and the loop settles at codes 8 to 10,
where the trip current of about 8 to 13 mA makes up for the delay from the AZCD crossing to the
low-side turn-off at 0.567 mA/ns of coil slope.

The rows that are not met yet, and the parts not built yet, are listed in signoff/pending.

## 5. Blocks

Each block is one subcircuit in spice/. The figures below come from the block testbenches at tt on
the schematic (``make bench-NAME CORNER=tt``), as last run while designing.

| Block         | Function                                         | Figure at tt                                                       |
|---------------|--------------------------------------------------|--------------------------------------------------------------------|
| loizcd_hs     | pfet_g5v0d10v5, 400 fingers of 10/0.5 um         | Ron 2.63 ohm at VGS -2.2 V, gate charge 20.8 pC at 3.3 V           |
| loizcd_ls     | nfet_g5v0d10v5, 200 fingers of 10/0.5 um         | Ron 1.48 ohm at VGS 2.2 V                                          |
| loizcd_lvlsh  | thick cross-coupled shifter with reset           | 0.27 to 1.21 ns, no static current                                 |
| loizcd_drv    | shifters, tapers, dead time, VDD18 detector      | LS_ON to LSG 1.59 ns, dead time 4.70 / 4.41 ns, no overlap         |
| loizcd_damp   | thick PMOS on a VBAT-domain gate and res_high_po | 0.8 to 1.2 kohm on (DC operating points, no testbench of its own)  |
| loizcd_azcd   | common-gate comparator, 1:200 replicas, IDAC     | trip -1.03 / 9.36 / 18.17 mA at codes 0 / 8 / 15, 11.6 ns at code 8 |
| loizcd_vxneg  | VX below ground and VX high detectors, LSG hold  | thresholds -143.7 mV and 1.04 V, 1.68 / 2.09 ns, recovery 8.2 ns   |
| loizcd_ipk    | 1:1000 sense FET, comparator on VBAT             | trip 41.7 mA at 3.0 V, blanking 23.8 ns, 97 uA from VBAT           |
| loizcd_set    | 2 x 650 kohm res_high_po divider, comparator     | trip 1.6979 / 1.7028 V falling / rising, 2.55 uA                   |
| loizcd_bias   | mirrors of IBIAS, gated branches                 | 1.005 uA a branch, ipk branch settles in 21.5 ns                   |
| loizcd_decap  | 100 pF thin-oxide MOS capacitor through 3 ohm    | damps the VDD18 package wires (stage testbench)                    |
| pfm_seq       | sequencer RTL, co-simulated through d_cosim      | see section 3                                                      |

## 6. Verification

The block testbenches were run at the four corners and at the crossings (ff at 85 C and 1.71 V, ss
with low resistance, ff with high resistance) while designing. The results are kept in the design
review. The stage testbench ``benches/stage.sp`` is run at every corner by ``signoff run`` in CI,
with 30 mismatch samples at tt, 10 at ff_cold and 10 at ss_cold, and every stage run simulates the
drawn core from its extracted layout. The VX detector's testbench ``benches/blocks/vxneg_core.sp``
runs the extracted core with 30 mismatch samples at every corner. The start-up testbench ``benches/startup.sp`` runs the first 30 pulses from
VOUT = 0 at tt, ss_cold and ff_cold (section 3).

The sequencer has a self-checking testbench (``benches/logic/pfm_seq_tb.sv``) and a reset test
(``benches/logic/pfm_reset_tb.sv``), both run in Icarus by ``make logic`` and by the logic bench of
``signoff run``. The testbench drives the comparator inputs with directed edges and clocks the
sequencer from a gated clock that behaves as the stage's ring. It checks the pulse order, the window
and both sign flags on 1 ns VXN and VXH pulses at 16 phases of the clock, a low side so short that
VXN stays high across its end, code steps and saturation at 0 and 15, no step after a high-side or
a low-side timeout, the wait for VXN to fall after a timed-out low side, EN dropped mid high side
and RST_N dropped mid low side, the start and stop of the clock, and that neither both switches
nor a shortened gated clock pulse ever occur. It also checks the end of a pulse on its sign flag:
back-to-back pulses, the clocked end of a pulse that takes no sign, a sign after that end, SET
arriving in the sign wait and EN dropped in it. It made 748 checks with no failure, and the reset
test found no unknown output in reset, after release, with the clock running, in a reset mid pulse,
with EN low and after a pulse ended by its sign with the clock stopped (CI run of commit 7873b7d). A planted fault that swaps the code steps makes
the testbench fail. The timed real-number model and the OpenROAD flow of the sequencer are not
built, and stand in signoff/pending.
