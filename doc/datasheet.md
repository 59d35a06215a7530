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

The sequencer ``pfm_seq`` takes CLK (32 MHz), RST_N and EN, and drives OSC_EN, which is high from
the rise of SET until one clock period after a pulse ends. CLK must come from an oscillator that
OSC_EN starts and stops and that is supplied independently of VOUT, because VOUT supplies the
microcontroller. The stage's own oscillator is not built yet. The testbenches use an ideal gated
ring in its place, whose first rising edge comes half a period after OSC_EN rises and which rests low
while OSC_EN is low. RST_N or EN low holds both switches off and sets the code to 8.

## 3. Operation

A pulse runs as follows.

1. SET rises while the sequencer is ready. HS_ON, IPK_EN and VXNEG_EN rise at once and DAMP_EN
   falls. The clock gate opens, and the clocked logic takes the pulse over once SET is synchronised.
2. IPK trips at 40 mA after a blanking time of 20 to 30 ns and ends the high side at once.
3. In the dead time VX falls to the low-side body diode. VXN opens the AZCD window, which enables
   the AZCD, and the driver closes the low side after its analog dead time of 3 to 8 ns.
4. ZC ends the low side at once and closes the window.
5. The first VX excursion after the low-side turn-off sets one of two sign flags, which lock each
   other out.
6. Two clock periods later the code steps by the sign, the flags clear, VXNEG_EN falls and
   DAMP_EN rises. One clock period later the sequencer is ready again.

The code saturates at 0 and 15. A high side longer than 2 us or a low side longer than 300 ns is ended
by a timeout, and the code is not stepped on that pulse. Between pulses ``loizcd_damp`` connects VX to
VOUT through 0.8 to 1.2 kohm (a PMOS on a VBAT-domain gate), so the VX ring decays within about
200 ns instead of several microseconds.

## 4. Electrical characteristics

The figures below come from the schematic in one run of `.ci/run` in a fresh clone of commit
ebc68fe (`signoff run signoff/loizcd.toml`, 2026-12-22), except the last row, which comes from the
stage with the drawn core extracted (`signoff run signoff/core.toml` in the same run). Each covers
the four corners (tt at 25 C, ss at 85 C and -40 C, ff at -40 C) at the points named.

| Parameter                              | Condition                          | Min      | Max      | Limit          |
|----------------------------------------|------------------------------------|----------|----------|----------------|
| Turn-off current, pulses 17 to 20      | 1, 5 and 10 mA, 2.2 and 3.3 V      | -0.68 mA | 1.49 mA  | -3 to 10 mA    |
| Turn-off current sigma, 30 samples     | tt, 3.0 V, 5 mA                    |          | 0.38 mA  | at most 5 mA   |
| Turn-off current, 10 samples           | ff_cold, 3.3 V, 1 mA               | -1.03 mA | 1.78 mA  | -3 to 10 mA    |
| Mean output voltage                    | 0.5 and 10 mA, 2.2 and 3.3 V       | 1.6997 V | 1.7006 V | 1.66 to 1.74 V |
| Efficiency                             | 5 mA, 2.2 and 3.3 V                | 91.2 %   | 94.0 %   | at least 78 %  |
| Efficiency                             | 1 mA, 2.2 and 3.3 V                | 90.8 %   | 93.6 %   |                |
| Efficiency                             | 0.5 mA, 2.2 and 3.3 V              | 89.6 %   | 93.1 %   |                |
| 1.8 V rail current                     | tt, 1 mA, 2.2 and 3.3 V            | 6.7 uA   | 8.3 uA   | at most 40 uA  |
| Current through VX at rest             | VOUT 1.76 V, 2.2 and 3.3 V         |          | 0.014 uA | 1 uA (plan)    |
| Settled offset code                    | every point                        | 7        | 9        | 3 to 12 (plan) |
| Largest voltage on a 1.8 V device      | every point                        | 1.85 V   | 2.07 V   | 1.95 V (plan)  |
| Turn-off current, extracted core       | tt, ss_hot, ff_cold, 5 mA          | -0.44 mA | 2.28 mA  | -3 to 10 mA    |

Efficiency counts the battery, the 10 uF input capacitor's released energy, the 1.8 V rail and the
sequencer's logic energy (toggle and clock counts of the co-simulation times the kit Liberty's
internal energies), and adds the output capacitor's energy change to the load energy. The AZCD
trips from about -1.0 mA at code 0 to 18.2 mA at code 15, and the loop settles at codes 7 to 9,
where the trip current of 8 to 10 mA makes up for the delay of 14 to 18 ns from the AZCD crossing
to the low-side turn-off.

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
| loizcd_vxneg  | VX below ground and VX high detectors            | thresholds -148.5 mV and 1.03 V, 0.75 / 1.57 ns                    |
| loizcd_ipk    | 1:1000 sense FET, comparator on VBAT             | trip 41.7 mA at 3.0 V, blanking 23.8 ns, 97 uA from VBAT           |
| loizcd_set    | 2 x 650 kohm res_high_po divider, comparator     | trip 1.6979 / 1.7028 V falling / rising, 2.55 uA                   |
| loizcd_bias   | mirrors of IBIAS, gated branches                 | 1.005 uA a branch, ipk branch settles in 21.5 ns                   |
| loizcd_decap  | 100 pF thin-oxide MOS capacitor through 3 ohm    | damps the VDD18 package wires (stage testbench)                    |
| pfm_seq       | sequencer RTL, co-simulated through d_cosim      | see section 3                                                      |

## 6. Verification

The block testbenches were run at the four corners and at the crossings (ff at 85 C and 1.71 V, ss
with low resistance, ff with high resistance) while designing. The results are kept in the design
review. The stage testbench ``benches/stage.sp`` is run at every corner by ``signoff run`` in CI,
with 30 mismatch samples at tt and 10 at ff_cold. The drawn core is signed off with its extracted
netlist in signoff/core.toml, while the models configuration still simulates its schematic. The
sequencer is exercised only inside the stage runs. It has no self-checking testbench, reset test or
flow run yet, and the model is not built.
