# loizcd datasheet

## 1. Description

loizcd is the PFM power stage of a 1.7 V buck converter on SKY130. It supplies a microcontroller's
LDOs from a 2.2 to 3.3 V battery through an off-chip 3 uH coil and 4.7 uF capacitor. A pulse is
set when VOUT falls below 1.70 V, its high side ends at a 40 mA peak, and its low side ends when the
adaptive zero-current detector (AZCD) trips. The AZCD trips at about -1.0 mA + code x 1.28 mA of
coil current, and the first VX excursion after each low-side turn-off steps the 4-bit code. A dip
below ground means current was left and the code steps down, so that the next turn-off comes later.
A rise above about 1 V means the current reversed and the code steps up. In this way the loop
cancels the delay of comparator, logic, shifter and driver at every corner without trim. The
control side runs from a 1.71 to 1.89 V rail, and the stage makes its own clock with a gated ring
oscillator that runs only while a pulse needs it.

The technique follows Y.-J. Park et al., "A Design of a 92.4% Efficiency Triple Mode Control DC-DC
Buck Converter With Low Power Retention Mode and Adaptive Zero Current Detector for IoT/Wearable
Applications", IEEE Transactions on Power Electronics, 2017, section III.C. There the comparator is
enabled only while VX is negative. Here the same window drives a common-gate comparator whose
offset current is the adaptive code.

## 2. Ports

The ports of ``loizcd_stage`` are listed below. The sequencer side is 1.8 V logic. The comparator
outputs and CLK leave through sky130_fd_sc_hd__buf_1 cells or the oscillator's own buffer, and the
commands enter through sky130_fd_sc_hd__buf_2 cells.

| Port                         | Direction | Range                 | Function                                    |
|------------------------------|-----------|-----------------------|---------------------------------------------|
| VBAT, PGND                   | supply    | 2.2 to 3.3 V          | power switches, drivers, ipk                |
| VX                           | inout     | -0.8 to VBAT + 0.9 V  | switch node, to the off-chip coil           |
| VOUT                         | input     | 1.7 V                 | output sense and damper return              |
| VDD18, VSS                   | supply    | 1.71 to 1.89 V        | comparators, oscillator, shifter inputs, logic |
| VREF                         | input     | 0.85 V                | set reference, through 10 kohm              |
| IBIAS                        | input     | 1 uA from VDD18       | the only bias                               |
| SET, IPK, ZC, VXN, VXH       | output    | 1.8 V logic           | comparator outputs to the sequencer         |
| CLK                          | output    | 1.8 V logic           | gated oscillator, low while stopped         |
| HS_ON, LS_ON                 | input     | 1.8 V logic           | switch commands                             |
| AZCD_EN, IPK_EN, VXNEG_EN    | input     | 1.8 V logic           | comparator enables                          |
| DAMP_EN                      | input     | 1.8 V logic           | ring damper between pulses                  |
| OSC_EN                       | input     | 1.8 V logic           | starts and stops the oscillator             |
| CODE0 to CODE3               | input     | 1.8 V logic           | AZCD offset code, CODE0 is the LSB          |

The sequencer ``pfm_seq`` drives every command input and OSC_EN, and takes CLK, SET, IPK, ZC, VXN
and VXH. Its own inputs RST_N and EN come from the system. RST_N or EN low holds both switches off,
stops the oscillator and sets the code to 8.

## 3. Operation

### 3.1 Normal operation

A pulse runs as follows.

1. SET rises while the sequencer is ready. HS_ON, IPK_EN, VXNEG_EN and OSC_EN rise at once and
   DAMP_EN falls. The oscillator's first edge follows within a few nanoseconds, and the clocked
   logic takes the pulse over once SET is synchronised.
2. IPK trips at 40 mA after a blanking time of 20 to 30 ns and ends the high side at once.
3. In the dead time VX falls to the low-side body diode. VXN opens the AZCD window, which enables
   the AZCD, and the driver closes the low side after its analog dead time of 3 to 8 ns.
4. ZC ends the low side at once and closes the window.
5. The first VX excursion after the low-side turn-off sets one of two sign flags, which lock each
   other out. The VX-negative detector is held clear by LSG while the low side conducts, so its
   flag comes from the excursion after the turn-off.
6. The flag steps the code at once and ends the pulse. The flags clear, and a SET still high starts
   the next high side within a few gate delays. With SET low, VXNEG_EN falls, DAMP_EN rises and
   OSC_EN falls one clock period later.

Between pulses ``loizcd_damp`` connects VX to VOUT through 0.8 to 1.2 kohm (a PMOS on a
VBAT-domain gate), so the VX ring decays within about 200 ns instead of several microseconds.

### 3.2 Clock

``loizcd_osc`` is a three-stage current-starved ring on VDD18 with a two-inverter output buffer,
biased by a 2 uA branch of ``loizcd_bias`` that its own run flag switches. OSC_EN sets the run
flag at once, and the first rising edge of CLK comes 1.4 to 3.8 ns later. With OSC_EN low the flag
is cleared only as a low phase of CLK begins, so a high phase that has begun always ends at full
width. An OSC_EN that falls in a low phase therefore lets one more whole high phase through, which
the sequencer's clock gate has already closed against. The bias then stays on until the ring has
come to rest, after which the ring nodes are parked at the rails and CLK rests low. Stopped, the
oscillator draws leakage alone.

The frequency may lie anywhere from 20 to 45 MHz. The floor of 20 MHz holds the load headroom
because the gap between one pulse's turn-off and the next high side is not counted in clock
periods, and only the timeouts and a pulse that takes no sign scale with the clock. The
oscillator's testbench figures are given in section 7.

### 3.3 Start-up from VOUT = 0

At start-up VOUT is near 0 V, so the low side cannot discharge the coil within its 300 ns and every
low side ends on its timeout. The coil then drains through the low-side body diode. After such a
pulse the sequencer keeps VXNEG_EN high and DAMP_EN low, and holds the next pulse until VXN,
synchronised to CLK, has fallen, so that each pulse starts from about zero current. The start-up
needs VBAT and VDD18 alone, since the clock comes from the stage. The table below gives the first
30 pulses from VOUT = 0 at 3.3 V with no load, from the start-up testbench ``benches/startup.sp``
in the CI run of section 4 (schematic blocks with the extracted core, the stage's own oscillator).

| Figure over 30 pulses                 | tt       | ss_cold  | ff_cold  | Limit         |
|---------------------------------------|----------|----------|----------|---------------|
| Largest coil current                  | 54.4 mA  | 54.4 mA  | 52.7 mA  | at most 60 mA |
| Largest coil current at a pulse start | 0.38 mA  | 0.36 mA  | 0.52 mA  | below 1 mA    |
| VOUT rose on every pulse              | yes      | yes      | yes      | yes           |
| VOUT after 30 pulses                  | 0.105 V  | 0.123 V  | 0.098 V  |               |
| Offset code                           | 8        | 8        | 8        | 8             |

The whole ramp to regulation is a record of the model (section 8).

### 3.4 EN and RST_N

RST_N or EN low opens both switches at once, stops the oscillator and sets the code to 8. A pulse
in progress then ends in a body diode. The sequencer's testbench drops each of them in the middle
of a high side and of a low side (section 9).

### 3.5 Loss of VDD18

With VDD18 below about 1 V a detector in ``loizcd_drv``, supplied from VBAT, holds both switches
off and resets the level shifters, whatever the commands read. Its trip follows VBAT, 0.94 V at
2.2 V and 1.29 V at 3.3 V. The damper's state is then undefined, and either state is safe.

### 3.6 Timeouts

A high side longer than 64 clock periods (1.8 to 2.5 us over the oscillator's corners) or a low
side longer than 8 clock periods after the high side's end is synchronised is ended by a timeout. A pulse that timed out, or whose
sign never came, ends on the clock two to three periods after its low side ends, and it takes no
step. The code saturates at 0 and 15.

## 4. Electrical characteristics

The figures below come from one run of `.ci/run` in a fresh clone of commit f1e4b56
(`signoff run signoff/loizcd.toml`, 2026-12-23). Every stage run used the drawn core (loizcd_azcd
with loizcd_vxneg) from its extracted layout and every other block, the oscillator included, from
its schematic. The corners are tt (25 C, 1.80 V), ss_hot (85 C, 1.71 V), ss_cold (-40 C, 1.71 V)
and ff_cold (-40 C, 1.89 V), and each column gives the least and greatest value over the points
named in the condition. The rows of the driver, ipk and oscillator testbenches come from those
blocks' schematics, and every other row from the stage with the extracted core.

| Parameter                                | Condition                        | tt              | ss_hot          | ss_cold         | ff_cold         | Limit           |
|------------------------------------------|----------------------------------|-----------------|-----------------|-----------------|-----------------|-----------------|
| Turn-off current, pulses 17 to 20        | 1, 5 and 10 mA, 2.2 and 3.3 V    | -0.35 to 1.90 mA | 0.34 to 1.97 mA | -0.27 to 1.58 mA | -0.14 to 1.51 mA | -3 to 10 mA    |
| Turn-off current, 10 mismatch samples    | ff_cold 3.3 V 1 mA, ss_cold 2.2 V 10 mA |          |                 | -0.60 to 2.02 mA | -0.96 to 2.07 mA | -3 to 10 mA   |
| Turn-off current sigma, 30 samples       | 3.0 V, 5 mA                      | 0.24 mA         |                 |                 |                 | at most 5 mA    |
| Mean output voltage                      | 0.5 and 10 mA, 2.2 and 3.3 V     | 1.7003 to 1.7013 V | 1.7001 to 1.7013 V | 1.7003 to 1.7010 V | 1.7001 to 1.7013 V | 1.66 to 1.74 V |
| Mean output voltage                      | 12 mA, 3.3 V                     | 1.7005 V        | 1.6997 V        | 1.7001 V        | 1.7001 V        | 1.66 to 1.74 V  |
| Efficiency, 2.2 / 3.3 V                  | 5 mA                             | 93.1 / 91.6 %   | 92.3 / 91.4 %   | 93.1 / 91.7 %   | 94.0 / 92.5 %   | at least 78 %   |
| Efficiency, 2.2 / 3.3 V                  | 1 mA                             | 92.7 / 91.6 %   | 92.0 / 91.2 %   | 92.8 / 90.6 %   | 93.5 / 92.2 %   |                 |
| Efficiency, 2.2 / 3.3 V                  | 0.5 mA                           | 92.3 / 90.9 %   | 91.6 / 90.5 %   | 92.3 / 91.0 %   | 93.1 / 91.6 %   |                 |
| 1.8 V rail current, 2.2 / 3.3 V          | 1 mA                             | 7.0 / 10.2 uA   | 6.7 / 9.6 uA    | 6.5 / 8.2 uA    | 7.4 / 10.7 uA   | at most 40 uA at tt |
| Offset code after the last pulse         | every stage point                | 8 to 10         | 10              | 10              | 8               | 3 to 12         |
| Largest voltage on a 1.8 V device        | every stage point and sample     | 1.85 V          | 1.76 V          | 1.79 V          | 1.94 V          | at most 1.95 V  |
| Current through VX at rest               | VOUT 1.76 V, 2.2 and 3.3 V       | 0.0011 uA       | 0.014 uA        | 0.0003 uA       | 0.0003 uA       | at most 1 uA    |
| VXN threshold, 30 samples                | vxneg testbench                  | -166 to -147 mV | -191 to -172 mV | -177 to -154 mV | -140 to -120 mV | -225 to -75 mV  |
| VXN recovery, 30 samples                 | 5 ns dip to -0.85 V              | 16.1 to 19.0 ns | 18.6 to 21.5 ns | 18.8 to 22.2 ns | 14.6 to 18.0 ns | at most 30 ns   |
| IPK trip current                         | corner's own VBAT                | 41.7 mA         | 38.7 mA         | 38.3 mA         | 41.4 mA         | 34 to 46 mA     |
| IPK blanking                             | corner's own VBAT                | 23.8 ns         | 28.7 ns         | 26.2 ns         | 22.0 ns         | 20 to 30 ns     |
| Dead time, high to low / low to high     | driver testbench                 | 4.70 / 4.41 ns  | 7.37 / 7.29 ns  | 6.99 / 6.84 ns  | 3.45 / 3.15 ns  | 3 to 8 ns, no overlap |
| Oscillator frequency                     | oscillator testbench             | 34.0 MHz        | 30.7 MHz        | 25.8 MHz        | 35.9 MHz        | 20 to 45 MHz    |
| First CLK rise after OSC_EN              | from rest                        | 0.074 periods   | 0.102 periods   | 0.099 periods   | 0.054 periods   | at most 1 period |
| Oscillator current, running / stopped    | 30 fF load                       | 12.4 uA / 0.44 nA | 11.8 uA / 1.3 nA | 10.0 uA / 0.03 nA | 12.6 uA / 0.12 nA | 25 uA / 100 nA |
| Turn-off current, core configuration     | 5 mA, tt, ss_hot, ff_cold        | -0.27 to 2.10 mA over the three corners |  |          |                 | -3 to 10 mA     |

Efficiency counts the battery, the 10 uF input capacitor's released energy, the 1.8 V rail and the
sequencer's logic energy, and adds the output capacitor's energy change to the load energy. The
logic energy is the co-simulation's count of flop toggles, gated clock edges and oscillator cycles
times the internal energies of the kit's Liberty cells, the same count that the model makes
(section 8). Every row was met in this run. The one open item of signoff/pending is the
project's CI budget (section 10).

![Turn-off current and code per pulse](turnoff_per_pulse.png)

The plot shows the turn-off current and the offset code of every pulse at 5 mA, each corner at
its own VBAT, from the stage runs of the same CI run (extracted core), drawn by `make plots`. The
code starts at 8, and the turn-off current settles within a few pulses where the first VX
excursion after the turn-off changes sign.

## 5. Turn-off budget

During the low side the coil current falls at VOUT / L = 0.567 mA/ns at any VBAT. The low side
opens a fixed delay after the AZCD crossing, so the current left at turn-off is the trip current
less 0.567 mA/ns times that delay. The code moves the trip until the first VX excursion after the
turn-off changes sign from pulse to pulse, which holds the current left near the smallest current
whose ring fires VXN (1.4 to 1.6 mA in the model's testbench of the drawn core) or a little below.
The table below gives the parts of the delay at 3.3 V and 5 mA. The delays and trips come from the
block testbenches that the model bench runs at each corner (`make model CORNER=...` on the tree of commit
f1e4b56, extracted core for the AZCD, schematic for the rest), and the settled code and turn-off
current from the transistor stage of the same runs.

| Corner  | AZCD delay at the settled code | Bridges in and out | Low side off | Total   | Current fallen | Settled code | Trip at that code | Turn-off current |
|---------|--------------------------------|--------------------|--------------|---------|----------------|--------------|-------------------|------------------|
| tt      | 14.1 ns                        | 0.75 ns            | 1.50 ns      | 16.3 ns | 9.3 mA         | 8            | 9.4 mA            | 0.89 mA          |
| ss_hot  | 16.3 ns                        | 0.75 ns            | 1.77 ns      | 18.9 ns | 10.7 mA        | 10           | 11.7 mA           | 1.13 mA          |
| ss_cold | 15.8 ns                        | 0.75 ns            | 1.48 ns      | 18.1 ns | 10.2 mA        | 10           | 11.6 mA           | 0.86 mA          |
| ff_cold | 12.4 ns                        | 0.75 ns            | 1.26 ns      | 14.4 ns | 8.1 mA         | 8            | 9.6 mA            | 0.58 mA          |

The AZCD delay is measured from the crossing of its trip to ZC on a falling ramp of the coil's
slope. The bridges stand for the kit cells between the comparators, the sequencer and the driver
(0.15 ns in, 0.5 ns plus half of a 0.2 ns edge out), and the sequencer's own path from ZC to LS_ON
is one gate. The low-side delay runs from LS_ON to LSG falling through 1.0 V. The comparator takes
most of the budget, and the code covers the spread of 4.5 ns over the corners with two steps of
the IDAC. The current left stays within 0.6 to 1.1 mA at every corner.

## 6. Delay budget against 1.2 V control

The published design runs its control from an internal 1.2 V LDO that VOUT supplies, with 5 V
power switches. Here the control runs from the 1.71 to 1.89 V rail, and the switches, their
drivers and every device that faces VX are g5v0d10v5 devices, whose gate oxide is 11.6 nm thick
against 4.15 nm for the 1.8 V devices and whose length is at least 0.5 um against 0.15 um. The
choices move the turn-off budget of section 5 as listed below. No delay figure of the published
design is used.

| Part of the chain           | How the 1.8 V rail and the 5 V devices move it                                      |
|-----------------------------|-------------------------------------------------------------------------------------|
| AZCD input and gain stages  | slower: the common-gate input and the replicas are thick devices at the VX node, biased at microamperes |
| logic and interface cells   | faster: thin 1.8 V devices have about 0.6 V more overdrive than at 1.2 V           |
| level shifter to VBAT       | added: the drivers sit on VBAT, 0.27 to 1.21 ns in loizcd_lvlsh                     |
| low-side gate and taper     | slower: the 2 mm thick switch takes 1.3 to 1.8 ns from LS_ON to LSG off           |
| control current             | higher: the same gate charge costs 1.5 times the energy at 1.8 V as at 1.2 V      |

The net delay from the AZCD crossing to the low-side turn-off is 14.4 to 18.9 ns over the corners
(section 5), which the bipolar IDAC covers at codes 8 to 10. The 1.8 V rail current at 1 mA load
stays at 6.5 to 10.7 uA over the corners (section 4), because every comparator and the oscillator
are enabled only for their part of the pulse.

## 7. Blocks

Each block is one subcircuit in spice/. The figures below come from the block testbenches at tt on
the schematic (``make bench-NAME CORNER=tt``) as last run while designing, except where a row names
another run.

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
| loizcd_osc    | gated three-stage current-starved ring           | 34.0 MHz, first edge 2.2 ns after OSC_EN, 12.4 uA running          |
| loizcd_bias   | mirrors of IBIAS, gated branches                 | 1.005 uA a branch, oscillator branch 2.03 uA, ipk branch settles in 21.5 ns |
| loizcd_decap  | 100 pF thin-oxide MOS capacitor through 3 ohm    | damps the VDD18 package wires (stage testbench)                    |
| pfm_seq       | sequencer RTL, co-simulated through d_cosim      | see section 9                                                      |

The drawn core's detectors are slower than their schematics. The model bench measures them on
the extracted core at tt: VXN delay 6.0 ns
against 1.68 ns, VXH delay 4.3 ns against 2.1 ns and VXN recovery 17.3 ns against 8.2 ns
(``signoff sim signoff/loizcd.toml model --corner tt``). The AZCD's ready time after its enable
is 16.8 ns on the extracted core. The window opens on the dead-time dip, and at 3.3 V the coil
current takes about 50 ns from its 40 mA peak to the trip at the settled code, so the AZCD is
ready well before it can trip.

The oscillator's figures at every corner and at the crossings of process, temperature and VDD18
are given below, from its testbench ``benches/blocks/osc.sp`` (``signoff sim signoff/loizcd.toml osc``
and ``make osc-crossings``, schematic, commit a5357cf). Runts, a CLK left high at rest and late
edges were 0 at every point.

| Process | Temperature | VDD18  | Frequency | Running  | Stopped  | First rise    | Duty   |
|---------|-------------|--------|-----------|----------|----------|---------------|--------|
| tt      | -40 C       | 1.71 V | 31.4 MHz  | 10.7 uA  | 0.03 nA  | 0.085 periods | 56.8 % |
| tt      | -40 C       | 1.89 V | 31.8 MHz  | 11.8 uA  | 0.04 nA  | 0.065 periods | 56.9 % |
| tt      | 85 C        | 1.71 V | 35.7 MHz  | 12.8 uA  | 9.4 nA   | 0.084 periods | 56.4 % |
| tt      | 85 C        | 1.89 V | 33.8 MHz  | 14.1 uA  | 12.4 nA  | 0.065 periods | 56.0 % |
| ss      | -40 C       | 1.71 V | 25.8 MHz  | 10.0 uA  | 0.03 nA  | 0.099 periods | 56.2 % |
| ss      | -40 C       | 1.89 V | 26.9 MHz  | 11.2 uA  | 0.05 nA  | 0.077 periods | 57.2 % |
| ss      | 85 C        | 1.71 V | 30.7 MHz  | 11.8 uA  | 1.3 nA   | 0.102 periods | 56.3 % |
| ss      | 85 C        | 1.89 V | 29.9 MHz  | 13.0 uA  | 1.7 nA   | 0.080 periods | 56.7 % |
| ff      | -40 C       | 1.71 V | 37.1 MHz  | 11.4 uA  | 0.07 nA  | 0.071 periods | 56.3 % |
| ff      | -40 C       | 1.89 V | 35.9 MHz  | 12.6 uA  | 0.12 nA  | 0.054 periods | 55.6 % |
| ff      | 85 C        | 1.71 V | 40.2 MHz  | 13.9 uA  | 64 nA    | 0.069 periods | 54.9 % |
| ff      | 85 C        | 1.89 V | 37.5 MHz  | 15.2 uA  | 90 nA    | 0.054 periods | 54.0 % |

Each process carries its corner's resistors and capacitors (ss high, ff low). The stopped current
at ff, 85 C, 1.89 V is 90 nA against the row's 100 nA, which is judged at the four corners only.
The frequency at tt is 34.0 MHz, 6 % above the 32 MHz aimed at. The capacitors that hold the
parked nodes against gate kicks raised it by about 4 %, and the ring was not tuned again.

No block contains a feedback amplifier, so no loop stability applies. The comparators run open
loop and the latches have a reset. No block biases itself: every current comes from IBIAS through
``loizcd_bias``, so no start-up circuit applies either. Of the gated branches, the ipk branch is
the one whose settling matters, and it settles in 21.5 ns after its enable (bias testbench).

## 8. Model

``model/loizcd_rnm.sv`` is a timed real-number model of the stage that runs with the sequencer's
RTL in Icarus. Its equations, parameters and limits are given in the model's own description, sections 1 to 5. Every block
parameter comes from that block's testbench at the corner being modelled, run by the model bench
(``signoff sim signoff/loizcd.toml model``) on the same netlists as the stage, so the AZCD and the
VX detectors come from the extracted core. The model's logic energy is priced from its own run of
the sequencer, whose activity log counts flop toggles, gated clock edges and oscillator cycles,
with the same per-event energies from the kit's Liberty as the stage testbench.

The table below compares the model with the transistor stage at 3.3 V and 5 mA. The tt column is
the row model_agreement of the CI run of section 4, and the other corners come from
``make model CORNER=...`` on the tree of commit f1e4b56 (extracted core).

| Figure at 3.3 V, 5 mA           | tt        | ss_hot    | ss_cold   | ff_cold   | Limit        |
|---------------------------------|-----------|-----------|-----------|-----------|--------------|
| Turn-off current, model         | 1.74 mA   | 1.48 mA   | 1.86 mA   | 1.90 mA   |              |
| Turn-off current, transistors   | 0.89 mA   | 1.13 mA   | 0.86 mA   | 0.58 mA   |              |
| Difference (ioff_diff_ma)       | 0.84 mA   | 0.34 mA   | 1.00 mA   | 1.32 mA   | within 2 mA at tt |
| Code after the last pulse, model / transistors | 9 / 8 | 11 / 10 | 11 / 10 | 9 / 8 |         |
| Efficiency, model / transistors | 92.3 / 91.6 % | 91.7 / 91.4 % | 91.9 / 91.7 % | 92.8 / 92.5 % |  |
| Peak coil current, model        | 43.5 mA   | 44.5 mA   | 44.0 mA   | 42.8 mA   |              |
| Efficiency at 1 mA, model, 2.2 / 3.3 V | 93.5 / 91.2 % | 92.2 / 90.3 % | 93.1 / 91.2 % | 93.9 / 91.9 % | at least 85 % (stretch) |

The model reads high at every corner, and most at ff_cold, and it settles one code above the
transistors. Its known simplifications, which its description lists in section 5, include switches that change
state at one instant and no ring of the VX package inductance. Which of them makes the difference
was not traced.

The model sweeps efficiency from 0.5 to 10 mA at both ends of VBAT (``make model-efficiency``),
and the plot below shows the sweep at tt with the transistor points at 0.5, 1 and 5 mA. The points
come from the stage runs of `signoff run --release` on the same commit as the CI run of section 4,
whose figures are the same as the CI run's.

![Efficiency against load](model_efficiency_tt.png)

The table below gives the model's efficiency at each corner, with the transistor points of the
same CI run in parentheses where they exist. No model point differs from its transistor point by
more than 1 point, so none reaches the 2 points that would need a finding.

| Load   | VBAT  | tt              | ss_hot          | ss_cold         | ff_cold         |
|--------|-------|-----------------|-----------------|-----------------|-----------------|
| 0.5 mA | 2.2 V | 93.0 (92.3) %   | 92.3 (91.6) %   | 92.7 (92.3) %   | 93.4 (93.1) %   |
| 0.5 mA | 3.3 V | 91.2 (90.9) %   | 90.8 (90.5) %   | 91.1 (91.0) %   | 91.8 (91.6) %   |
| 1 mA   | 2.2 V | 93.5 (92.7) %   | 92.2 (92.0) %   | 93.1 (92.8) %   | 93.9 (93.5) %   |
| 1 mA   | 3.3 V | 91.2 (91.6) %   | 90.3 (91.2) %   | 91.2 (90.6) %   | 91.9 (92.2) %   |
| 2 mA   | 2.2 V | 93.5 %          | 92.5 %          | 93.6 %          | 94.4 %          |
| 2 mA   | 3.3 V | 91.8 %          | 91.7 %          | 91.6 %          | 92.4 %          |
| 5 mA   | 2.2 V | 93.4 (93.1) %   | 92.8 (92.3) %   | 93.4 (93.1) %   | 94.2 (94.0) %   |
| 5 mA   | 3.3 V | 92.3 (91.6) %   | 91.7 (91.4) %   | 91.9 (91.7) %   | 92.8 (92.5) %   |
| 10 mA  | 2.2 V | 93.5 %          | 92.8 %          | 93.5 %          | 94.2 %          |
| 10 mA  | 3.3 V | 92.1 %          | 91.6 %          | 92.1 %          | 92.8 %          |

The efficiency hardly moves with load, because in PFM every pulse carries the same charge and the
quiescent current between pulses is a few microamperes. The tables of every corner are kept beside this datasheet with the command that made them.

The model also runs the start-up from VOUT = 0 to regulation at 3.3 V with no load
(``make model-startup``), which the transistor testbench follows for its first 30 pulses only.

![Start-up from VOUT = 0](model_startup_tt.png)

| Figure from VOUT = 0, 3.3 V, no load | tt       | ss_hot   | ss_cold  | ff_cold  |
|--------------------------------------|----------|----------|----------|----------|
| Time to regulation                   | 403 us   | 390 us   | 415 us   | 406 us   |
| Pulses to regulation                 | 1637     | 1542     | 1554     | 1722     |
| Largest peak coil current            | 46.1 mA  | 48.4 mA  | 48.2 mA  | 44.1 mA  |
| Code over the first 30 pulses        | 8        | 8        | 8        | 8        |
| Code over the whole run              | 3 to 10  | 3 to 11  | 1 to 11  | 2 to 9   |

Over the first 30 pulses the model's peak stays 6 to 10 mA below the transistors' 52.7 to
54.4 mA (section 3.3). The difference was not traced.

## 9. Sequencer

``pfm_seq`` is synthesisable SystemVerilog. The comparator flags are flops clocked by their own
comparators, the first sign flag ends the pulse through a two-flop handshake that also clocks the
code, and the clocked logic runs on the gated clock for the synchronisers, counts and timeouts.

Two self-checking testbenches run in Icarus (``make logic``). The first drives the comparator
inputs with directed edges from an ideal gated clock. It checks the pulse order, the window and
both sign flags on 1 ns VXN and VXH pulses at 16 phases of the clock, a low side so short that VXN
stays high across its end, code steps and saturation at 0 and 15, no step after a high-side or a
low-side timeout, the wait for VXN to fall after a timed-out low side, EN and RST_N dropped mid
pulse, the start and stop of the clock, the end of a pulse on its sign flag, and that neither both
switches nor a shortened gated clock pulse ever occur. The second closes the loop through the
timed real-number model with the tt parameters of the model bench (tests/cases/model_tt.params).
Its cases regulate at 3.3 V and 5 mA with the sign flags at 16 clock phases for each of VXN and
VXH, drop EN and RST_N mid high side and mid low side, force a low side so short that VXN is still
high at its end, walk the code to 0 and to 15, time out every high side at VBAT 1.75 V, and start
from VOUT = 0 at the oscillator's frequency and at 45 MHz. Every case checks the switch order and
dead time, the oscillator's start and stop and every whole clock phase at the model and at the
gate. In the CI run of section 4 the two made 4943 checks with no failure, and the reset
test found no unknown output in reset, after release, with the clock running, in a reset mid
pulse, with EN low and after a pulse ended by its sign with the clock stopped.

The flow script ``flow/flow.tcl`` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
sky130hd) on ``pfm_seq`` up to detailed routing, and times the routed design with its own
parasitics at the slow and fast Liberty corners, one at a time, with a 5 % derate. CLK is timed at
22.222 ns, the period of 45 MHz, with 0.5 ns of uncertainty. The SDC names how the flops clocked by
the comparators and by the sign handshake are constrained (generated clocks from each comparator
through the handshake, with the comparators asynchronous to each other and to CLK), and the
arguments for each asynchronous path are kept in the design review. In the CI run of section 4 the routed sequencer met setup and hold with 0.455 ns of
worst slack at the slow Liberty and 0.189 ns at the fast one, and routed with no violation. It
synthesised to 161 cells against the plan's 300, and holds 252 after placement, clock tree, hold
repair and routing, without fill and taps.

## 10. Verification

Every landing runs `.ci/run`, which builds the co-simulation, the drawn core and its extraction,
runs the unit tests of the project's own measurements, and then `signoff run` on both
configurations. signoff/core.toml judges the drawn core (DRC, LVS, extraction and the stage at
tt, ss_hot and ff_cold with the extracted core). signoff/loizcd.toml holds the locked rows of the
specification and the project's own rows. Its testbenches are listed below.

| Testbench                         | What it runs                                                      | Corners and samples                       |
|-----------------------------------|-------------------------------------------------------------------|-------------------------------------------|
| benches/stage.sp                  | whole stage with the co-simulated sequencer, 20 pulses (10 below 1 mA) | every corner, 30 samples at tt, 10 at ff_cold and 10 at ss_cold |
| benches/startup.sp                | stage from VOUT = 0, 30 pulses                                    | tt, ss_cold, ff_cold                      |
| benches/idle.sp                   | stage at rest with VOUT at 1.76 V                                 | every corner                              |
| benches/blocks/vxneg_core.sp      | VX detectors on the extracted core                                | every corner, 30 samples                  |
| benches/blocks/drv.sp             | gate driver on the real switches                                  | every corner                              |
| benches/blocks/ipk.sp             | peak-current comparator on the real switches                      | every corner                              |
| benches/blocks/osc.sp             | gated oscillator with its bias branch                             | every corner                              |
| benches/model.tcl                 | block testbenches, model and stage at one point                   | tt, 3.3 V, 5 mA                           |
| benches/logic.tcl                 | sequencer testbenches and reset test in Icarus                    | none                                      |
| flow/flow.tcl                     | stock OpenROAD flow and timing of the sequencer                   | slow and fast Liberty                     |

Four planted faults are applied to copies of the project by the same runs: the driver's wait net
of the wrong polarity (caught by dead_time_hl), a missing contact in the drawn core (LVS), the
sense FET of loizcd_ipk drawn 3 um wide instead of 4 um (ipk_trip at every corner, with the
model's peak current moving from 43.5 to 58.2 mA at tt, 3.3 V, 5 mA in a run outside CI), and the
code's up and down steps swapped (logic_bench).

Not run in CI are the block testbenches at the crossings of process, temperature and VDD18, the
model's sweeps and start-up, the loss breakdown and the ss_hot mismatch record. They are make
targets, and their results are given in this datasheet and in the design review. `signoff run
--release` was tried once on each configuration after the CI run of section 4. Both ended `SIGNOFF PASS`
(core: 6 passed, loizcd: 3 passed with 52 of 52 spec items and 3 of 3 faults), with signoff/pending
empty at that commit. The row `ci-budget` was added to signoff/pending after these runs.

The CI run of section 4 took 38.0 minutes of wall time and 256 CPU-minutes on 8 cores, against an
aim of 30 minutes and a budget of 200 CPU-minutes. The stage's own oscillator adds 54 % Newton
iterations and 21 % time points to a stage run. This miss is the open item `ci-budget` of
signoff/pending.
