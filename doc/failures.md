# loizcd design failures

Each entry is a failure met while designing, with its cause and its fix. Figures come from the
block testbench or stage run named in the entry, on the schematic, except in section 5, where an
entry that names the extracted core gives figures of the extracted layout.

## 1. Power path

1.1 Dead time above 8 ns at ss_hot (9.4 and 8.3 ns) with 50 kohm delay resistors. The sense
inverters, the tapers and the RC delay all slow down together at ss and 2.2 V, with resistors and
capacitors at their high corner. The resistors were cut to 34 and 41 kohm, and both dead times now
lie between 3.15 ns (ff_cold) and 7.37 ns (ss_hot) (``make bench-drv``).

1.2 VDD18 detector 33 ns late on a fast VDD18 cut. When VDD18 fell in 20 ns, the gate-to-channel
charge of the W 1 L 20 NMOS pulled the detector output to -0.64 V. The NMOS was shrunk to 0.42/12,
about six times less gate area, and the first buffer's threshold lowered to about 1 V. The delay is
now 23 ns at tt (``make bench-powerseq``).

1.3 Slow turn-off through the shifter, 1.1 to 1.4 ns. OUTB was an inverter of OUT, so the turn-off
waited on the weak cross-coupled pull-up. OUTB is now taken from the fast-falling latch node, and
LS_ON to LSG went from 2.48 to 1.59 ns at tt.

1.4 Shifter not flipping at VDD18 0.9 V with VBAT 2.2 V, above the detector trip there. The
pull-downs were widened from 8 to 12 um. A gap remains at ss_cold, where the shifter needs about
1.1 V and the detector trips near 0.94 V at VBAT 2.2 V.

1.5 False VBAT idle current of 0.9 to 6 uA in the driver testbench. The VX ring's displacement
current through the high-side gate, and the settling of the 50 mohm and 10 uF supply network after
the ramp, were read as idle current. The idle windows now lie before the first pulse, and the
detector current is read from its own device.

1.6 Set comparator above its 3 uA budget at the crossings with low resistance. With a 1 Mohm
divider the block drew 3.11 uA at ff, 85 C, 1.71 V and 3.33 uA at ss with low resistance
(`make bench-set CORNER=ff_hot_lv` and `CORNER=ss_res_lo`), because the divider alone then takes
1.9 to 2.1 uA. The divider is now 1.3 Mohm, and the block draws 2.34 to 2.83 uA over the four
corners and the three crossings with the same trip error.

## 2. AZCD and VX-negative detector

2.1 Mirror ratios off by 20 to 50 %. Thick-oxide PMOS mirrors ratioed by width missed, because the
kit's width bins differ between widths. Every mirror is now built from identical 0.42/0.5 um fingers
and its ratio is set by the finger count.

2.2 Bias line kicked at enable. Switching the IDAC and load sources kicked the 1 uA bias line by
+55 mV, and it took about 110 ns to recover, so every current fell to about 25 %. Smaller
high-density fingers cut the gate charge and two 30 x 30 um MIM capacitors decouple the line. The
kick is now about 5 mV and a droop of about 5 % after enable remains.

2.3 Enable-switch drop. The 27 mV across the enable switches cut the mirrored currents by about 40 %
in moderate inversion. Each mirror finger now has its own 2 um switch finger, and an always-on
matching switch sits in the reference diode, so every drop is the same.

2.4 AZCD delay of 15 to 18 ns. The high-gain first stage lags a ramp by A C / gm (about 17 ns) and
rests near 0 V far from the trip. A 61 kohm res_high_po from the first-stage output to the diode node
sets a gain near 8 with a 1.3 ns time constant and no offset, since it carries no current at balance.
With a shorter second stage the delay is 5 to 6 ns (``make bench-azcd``).

2.5 Trip offset of +1.2 mA. The inverter threshold at the compare node sat above the balance level
of the second stage. A third stage now copies the mirror diode and the reference-side NMOS, so it
balances exactly at the mirror level.

2.6 ZC glitch at enable. The second-stage mirror diode is unbiased in standby, so the input device
pulled its output low before the mirror turned on. That output is held high, and the compare node
low, until the ready flag rises.

2.7 Wrong figures in the AZCD and vxneg testbenches. ``option interp`` returned 8.0 mA for a 2.2 mA
trip on the long run, trapezoidal integration at a 0.25 ns step showed false 2.0 V peaks, and
``destroy all`` deleted a vector computed in a loop. Interpolation was dropped, the vxneg testbench
uses Gear with a 0.1 ns step, and loop values are carried in control variables.

2.8 ZC glitch at ff_cold when the AZCD is enabled in the dead time. The ready flag fired 1.6 ns
after LSG rose, while the comparator was still leaving the state that it floats to with LSG low. A
thick NMOS now holds the ready ramp reset while LSG is low.

2.9 Over-voltage on 1.8 V gates. In the AZCD the 3.3 V LSG edge kicked ``lsg_low`` to 1.94 V, so a
12 fF MIM load and a thick-oxide inverter now take ``ls_on``. In vxneg ``high_drain`` swings from
-0.7 to 2.2 V through the VX-gated input, so every device on it is thick and a 12 fF MIM on
``high_flag`` keeps the edge off the following 1.8 V gates.

2.10 Standby gate node dragged down. A long standby with LSG low and VX at -0.6 V pulled the shared
common-gate node to -0.38 V, which the 0.1 uA trickle cannot restore. The ramp testbenches start
with LSG high. In the stage this state lasts only the dead time, and the ready flag, reset while LSG
is low, covers the recovery.

2.11 Stress across the 1.8 V devices from the core's bodies on PGND. With every NMOS body of the
core on PGND, so that the core has one substrate net, the package bounce of PGND appeared across
their body junctions, up to 2.19 V against nodes at VDD18 at ff_cold (stage runs of the AZCD
redesign). The bodies are now on VSS, which bounces by less than 30 mV, and PGND is a source net
only. The thick replicas and common-gate devices tolerate the bounce.

2.12 1.8 V stress in the vxneg output gates, two attempts. The NAND stacks and the inverter inputs
are kicked up to 0.2 V past the rails by the steep EN and flag edges (2.02 V at ff_cold in
`make bench-vxneg CORNER=ff_cold`). Thick NANDs with thin inverters moved the kick to the inverter
input (2.12 V). Thick gates throughout, three times as wide, left the outputs 0.1 V above VDD18 and
lost the 2 ns dip at ss_hot (peak 2 mV). The thin gates of the first design are kept and the miss
is listed.

2.13 Trip offset sigma of 4.12 mA at tt and 5.32 mA at ff_cold over 30 fixed-seed samples of the
first AZCD (`tclsh scripts/blockbench.tcl benches/blocks/azcd.sp tt seed=N`, N = 1 to 30). The load
mirrors, 0.42/0.5 um fingers in moderate inversion, fed their mismatch through the small 20/1 um
input pair. The mirror unit is now 0.42/2 um and the pair 9 x 10/1 um a side in weak inversion, and
sigma fell to 1.46 mA at tt and 1.88 mA at ff_cold (code 8).

2.14 Comparator delay of 24 ns after the pair was enlarged. The second stage followed the pair's
current density down to 0.3 to 4 uA and its PMOS copies loaded out2. The second stage is now 21/0.5
um with the copies back at 2/0.5 and 1/0.5 um, and the delay at code 8 is 10.4 to 13.5 ns over the
corners. A slow comparator also lagged the static ramp, which read the code 0 trip 2.3 mA low until
this was mended.

2.15 Compare node at 2.59 V in standby at ff_cold. With its reset gated by EN it floated and was held
only by a junction. The reset is now ungated and xcompare_down sources on VSS, so the path of
failure 4.6 stays open.

2.16 Select stack nodes kicked 0.29 V below VSS when the code changed with EN low, 2.18 V across the
EN device. Keepers gated by en_b now hold the stack nodes.

2.17 Mask stack nodes up to 2.5 V, zc_b at -0.24 V and ready_b at 2.02 V when EN fell. The mask NAND
and the ZC inverter are now thick, with small MIM filters on zc_b, ready_b and ready and a weak
ready reset.

2.18 The block bench did not show the early trip of the review's ff_cold sample: 0 of 26 samples
flagged, because the bench idled with LSG high. The bench now runs a 300 ns high-side phase with LSG
low before the AZCD is enabled in the dead time, as in the stage.

2.19 Four of 30 mismatch runs failed on measure windows that were too narrow for the spread of the
trip. The ramps now span the whole spread.

2.20 Stage settled at code 9 at ff_cold and code 11 at ss_hot with 21 floor units (code 0 at
-2.7 mA), because the slower comparator raised the trip current that the loop needs. The floor into
the reference replica is now 4 units (code 0 near -1.0 mA, code 15 near 18.2 mA, 1.28 mA a step).

2.21 A 12 fF filter on the vxneg low_flag stopped the 2 ns dip from reaching vxn at ss_hot (peak
3.5 uV), and was taken out again.

2.22 Code stepped down on reversed current at ss_cold, 2.2 V, 10 mA, in 2 of 10 fixed-seed samples
(-3.5 to -4.7 mA and -2.6 to -3.2 mA, stage on the extracted core). In the first, vxn rose in the
dead time and stayed high through the whole low side, so the sequencer's rule for a vxn still high
at zc read current left. The vxneg threshold spread from -261 to -84 mV over 30 samples at ss_cold
(block bench, schematic), because the 0.42/0.5 um PMOS mirror fingers drew 56 % current sigma a
pair and the 2/1 um shift sink 16 %. The kit's thick devices match by length far more than by area
(0.5/4 um PMOS pairs 5 %, 1/4 um NMOS pairs 6 %). The mirrors are now 0.5/4 um units and the shift
sink is three 1/4 um units of the reference diode, so its mismatch moves the shift current by a
quarter. A thick NMOS gated by LSG holds low_drain high while the low side conducts, so vxn is low
at zc whatever its offset and recovery, and the dip after turn-off gives a fresh edge. The same 10
samples settle at -0.25 to 1.97 mA, codes 9 to 15 (stage on the extracted core).

2.23 vxneg not ready 50 ns after enable with 2/8 um mirror units, which put about 300 fF on IB, and a
4/4 um input, whose gate charge kicked input_gate on every VX edge and lost the 2 ns dip. The units
are 0.5/4 um and the input 2/1 um at the reference diode's current density.

2.24 vxneg recovery of 22 ns on the extracted core against 7 ns on the schematic, from about 12 fF
of wiring on low_drain against a 1 uA load. The slow edge also read the 1 mV/ns ramp threshold
18 mV low. The load is now 2 uA, the devices on low_drain are placed together in both rows, and the
low inverter trips near 0.7 V. Recovery is 13.4 to 15.1 ns over the corners (vxneg bench, extracted
core).

2.25 Short dips after turn-off missed by the mended vxneg. The 2 ns dip to -0.3 V at ss_hot no longer
reaches vxn (peak 8 uV, `make bench-vxneg CORNER=ss_hot`), and in the stage at tt, 3.3 V, 5 mA
(extracted core) a 2.6 ns dip to -0.33 V after a turn-off at 0.80 mA gave no vxn, while a 2.8 ns dip
to -0.36 V at 0.95 mA gave vxn 3.7 ns after LSG fell. The sign therefore reads reversed below about
0.9 mA, and the loop dithers between 0.5 and 2.0 mA there. The lower inverter trip that shortens the
recovery also lengthens the discharge of low_drain. Not mended, because every turn-off row holds
with it, and the flip near 0.9 mA is where the first excursion of the ring reaches the threshold in
any case.

2.26 low_flag kicked 0.11 V below VSS by the bench's 1 ns full-swing VX edge, from VBAT + 0.9 V to
-0.8 V, through the overlap of the thick low inverter. This puts 2.00 V across xvxn_nand_p1 at
ff_cold with Gear and a 10 ps maximum step. The stage's VX edges are slower. In the stage at
ff_cold, 3.3 V, 1 to 10 mA, with the stacks of failure 5.12 edited into the extraction, every pair
stays below 1.94 V, so the inverter is unchanged.

## 3. Peak-current comparator, set comparator and bias

3.1 ipk sense current of 25 uA instead of 40 uA. Thick-oxide devices of different widths carry
different currents per um (a W 1 pfet carries about 2.4 times the current per um of a W 4 one), so
the ratioed mirrors missed and the static trip fell to 24 mA. The mirrors are now built from identical
unit devices.

3.2 ipk trip dependent on VBAT. The sense-node sinks ran at a drain voltage near VBAT while their
diode sat at 0.9 V, and thick L 1 devices gain about 10 % of current per 2 V. Thick cascodes with
their gates on VDD18 now hold every sink at the diode's drain voltage.

3.3 ipk comparator too slow. The voltage-mode common-gate output swung almost to VBAT and was pulled
back by microamps, taking 20 to 28 ns. Diode loads now sit on both common-gate drains, the comparison
is made in current, and an NMOS threshold detector limits the output swing to about 0.8 V. The delay
is 2 to 12 ns (``make bench-ipk``).

3.4 ipk bias settling of 30 to 35 ns after enable, stretching the blanking to 70 ns. 1 uA charged the
thick mirror gates. A one-shot of about 4 ns from EN now pulls IB down and pushes the NMOS bias node
up.

3.5 Blanking cut to 3 ns by the first one-shot. The kick overshot the NMOS bias to 1.48 V and the
PMOS bias to 0.97 V, so the blanking timer charged too fast. The kick is weaker (L 10 pull, L 1 push,
20 fF delay) and the timer is held clear while the kick is active.

3.6 set second stage drawing 0.35 uA instead of 0.125 uA. The narrow W 0.5 pfet copy carried far
more current per um than the W 2 mirror. A matched pair of W 0.42 L 6 devices now forms the copy and
the gain transistor, and the VDD18 current fell from 1.35 to 1.11 uA (``make bench-set``).

3.7 Bias settling read as 0.3 ns. Charge sharing when the drain switch closes makes the copied
current overshoot at once, so a first crossing of 95 % fired at once. Settling is now the last time
the copy lies outside a 5 % band (``make bench-bias``).

3.8 Idle drain through VX not seen by the ipk bench. VX sat behind 100 kohm at 1.44 V instead of
resting at VOUT. The bench now starts with a 6 us idle phase at VX 1.76 V and reads ipk's own VX
current.

3.9 False overshoots of 60 mV from trapezoidal ringing in the ipk bench at a 0.1 ns step. The bench
now integrates with Gear.

3.10 enlate swung from -0.62 to 2.26 V at tt, because the L 8 delay NMOS dumped its channel charge
on every EN edge. The delay is now an L 1 device on an 8 x 8 um MIM capacitor.

3.11 latn fell 0.44 V below ground when trip fell, and latn and lat still dipped 0.1 V at ff_cold
after a first fix. The W 2 pull-downs left their channel charge on the low node, and a cascode alone
sat in triode there. The pull-downs are now W 1 under VDD18 cascodes, the edges of trip and tripn
are slowed, and MIM capacitors sit on lat, latn and andstk, which fell 0.25 V below ground when EN
fell with lat low. kickn rose 0.1 V above VDD18 until the kick switch of the timer moved to the foot
of its stack.

3.12 Blanking spread of 21 to 36 ns, 32.2 ns at ss_cold, 2.2 V in the first block. The MIM timer
charged from VBAT followed the MIM corner, the mirror's channel-length modulation and a kick that
ended after HSG fell. The timer is now held at VBAT while HSG is high and discharged by one cascoded
4 uA unit into a thick NMOS gate capacitor, and blanking is 21.7 to 28.1 ns over every corner and
crossing. Its first detector took 5 ns to respond at ss_hot, until its cascode was dropped.

3.13 Trip of 45.2 mA at ss_cold, 3.3 V, because lat rose 2 ns late through an L 0.5 pull-up. That
pull-up is now L 0.15.

3.14 False trips while repairing the VX drain. Pulling the VX-side gates to VBAT tripped at 14 mA at
ff_cold, because the comparator read a trip until its bias settled. An NMOS drain switch on hsgn had
1.2 V of gate drive and tripped at 5.2 mA at ss_cold, 2.2 V. Holding cmp high drew 127 to 191 uA from
VBAT while over floated high. The VX side is now cut by a PMOS drain switch on HSG, with over held
low and cmp held high while HSG is high, and ipk draws picoamps from VX at rest.

## 4. Stage, sequencer and testbench

4.1 Stage runs about 20 times over their CPU budget. The VX ring (Q near 2500, period about 24 ns)
kept the timestep near 0.25 ns through every idle, and each Newton iteration of the 350-device stage
costs about 1.8 ms, so the first run at tt, 3.3 V, 5 mA took 63 CPU-seconds per simulated
microsecond. ``loizcd_damp`` now connects VX to VOUT through about 800 ohm between pulses, which
lets the step grow to 20 ns about 400 ns after each burst. The stage deck also runs with KLU and a
relative tolerance of 1e-2, which moved the turn-off currents of the first three pulses by less
than 0.1 mA against 1e-3. A run at tt, 3.3 V, 5 mA now takes about 5 CPU-minutes.

4.2 Runs voided by "time reversal in Icarus Shim VPI". The sequencer's clock ran freely inside the
co-simulation, so the pulse started on a clock edge after a quiet stretch in which ngspice's step had
grown to 10 or 20 ns. When ngspice shortened that step, the co-simulator was already 0.6 to 5.8 ns
ahead and reported an error. A pulse now starts directly on the set level, the clock pauses while
the clock gate is closed, and the Verilog precision is 1 ns, which is also the co-simulator's
tolerance for such a step back.

4.3 Figures missing from the first stage runs. In the ngspice control language ``<`` and ``>`` are
redirections (``lt`` and ``gt`` compare), ``meas ... find`` must name FIND before WHEN, and FROM and
TO take numbers, so measured times are passed as ``$&name``. A ``.if`` block in the netlist made
ngspice evaluate the kit's parameters before they existed, so the run length is chosen in the
control block instead.

4.4 Sequencer not loaded. d_cosim takes the compiled file's name as given, so ``sim_args`` must
name ``pfm_cosim.vvp`` with its extension.

4.5 First pulse run to the 2 us high-side timeout at ss_cold, 3.3 V. The asynchronous pulse start
was not gated by reset, so a set that was already high while RST_N was low turned the high side on
before ipk was enabled. ipk then rose while its flag was still held clear, no edge reached the
sequencer afterwards, and the coil current reached about 0.5 A. The start is now gated by reset.
The same case appeared in one mismatch sample at tt.

4.6 1.8 V rail near 105 uA at 1 mA, against a limit of 40 uA. Between pulses VX rests at VOUT, so
the AZCD's first-stage output sits high and turns on ``xgain_in``. With EN low the second-stage tail
floats, and it joined the pull-up that holds ``out2`` high before ready to the pull-down that holds
``compare`` low, so about 107 uA flowed from VDD18 while idle. The AZCD testbench had its standby
with VX near ground, where the path is off. The compare reset now acts only while EN is high, and the
AZCD draws 1.0 uA with VX at 1.73 V, LSG low and EN low.

4.7 Efficiency of 102 % at ff_cold, 3.3 V, 5 mA. The 10 uF input capacitor supplies each pulse and
recovers through the 50 mohm source resistance, so its stored energy differs between the window's
ends, and the source alone under-counted the input energy by several percent. The energy that the
input capacitor gives up inside the window (``e_cin_j``) is now added to the input energy.

4.8 Row ``regulating`` missed at ss_cold, 3.3 V, 10 mA while VOUT held 1.7000 V. The stage there
delivers about 12 mA in a burst, so a burst outlasted the four judged pulses and SET never fell
inside them. The check now starts after the second pulse, and the same point gives 1 (SET low for
1.47 us of the run).

4.9 Stage runs at the slow corners stopped after 20 minutes of wall time. The bench's ``minutes``
limit was 20, and with more runs than cores the longest points need more. It is now 30, which the
longest point meets with one run per core.

4.10 Runs voided by time reversal after a change of the bench's rail decoupling. With the 100 pF
on-chip capacitor of VDD18 moved from ground to the VSS pin, two of the three stage runs at tt,
3.3 V, 1 mA reported "time reversal" from the co-simulator, and all three did with 2 ohm in series
with it (`signoff sim signoff/loizcd.toml stage --corner tt --at vbat=3.3 --at iload=1e-3`). The
capacitor rang with the two 1 nH package wires, and the analog solver then rejected steps that lay
more than the co-simulator's 1 ns tolerance behind the sequencer's last output. The capacitor stays
between VDD18 and ground.

4.11 Time reversal with the transient error tolerance restored. ngspice lowers trtol to 1 once the
deck holds XSPICE devices. `set xtrtol=7` cut the CPU time of the three runs at tt, 3.3 V, 5 mA
from 345 s to 53 s, but every run reported time reversals, because the longer steps were rejected
further back. The default of 1 is kept.

4.12 Stress figure of 0 V from the compact 1.8 V stress loop. ngspice expands no vector whose name
holds an underscore inside a list subscript, so `$lv_pairs[$&lv_first]` was empty and every
difference read 0. The loop now uses the names `lvfirst` and `lvsecond`, and the stress tests in
tests/lv_probe.test caught the fault.

4.13 Planted driver fault not caught at the slow corners. A shorted 34 kohm dead-time resistor cut
the high-to-low dead time to 1.3 and 1.9 ns at ff_cold and tt, but left 3.6 and 4.2 ns at ss_cold
and ss_hot, inside the 3 to 8 ns band, because the sense inverters and the low-side taper alone take
that long there (`make bench-drv` on a patched copy). The planted slip is now the low-side NOR
wired to the inverted wait net, which gives 0.1 to 1.6 ns at every corner.

4.14 Start code lost at ss_cold. In the run from code 0 at ss_cold, 2.2 V, 1 mA the sequencer held
codes 0 to 2 while the AZCD's code inputs followed 8 to 10, so the run repeated the reset case to
every printed digit. The bench loaded the code by a hierarchical assignment in the same time step
as the reset release, and while the clock ran through reset (SET high at ss_cold) that change never
reached the co-simulator's outputs. The load now waits 1 ns after the release, and the deck prints
`code_first`, the code at the first low side, which rows of the start-code cases hold to the start
code (0 and 15 at ss_cold after the change).

4.15 Damper with no drive around VOUT. ``loizcd_damp`` was a thick NMOS with its gate on VDD18, so
it conducted only while VX lay below about 0.9 V. Around VOUT it measured 30 Gohm (DC operating
points at every corner, VX 1.65 V, VOUT 1.7 V), and the ring after each pulse decayed over about
3 us (39 MHz, +-0.5 V at 9 us in the run at tt, 2.2 V, 1 mA). That ring held the step near 3.5 ns
through every idle, 70,000 of the run's 96,000 time points. The switch is now a PMOS with its body
on VBAT and its gate pulled to PGND through a ``loizcd_lvlsh``, 0.8 to 1.2 kohm with the resistor
at every corner and VBAT, and the ring is gone within 200 ns.

4.16 Rail ringing in the testbench. The 1 nH package wire and the 100 pF pin capacitance of VDD18 had no
loss but the wire's 20 mohm, so they rang near 500 MHz with a Q above 100 after every switching
edge (250 uA peak to peak in the wire 300 ns after a pulse, and 40 mV on the rail during it). The
wire's current held the step under 0.5 ns for about 500 ns after each pulse and through each pulse.
The pin capacitance now carries 2 ohm, as an on-die MOS capacitor does, which cut the 12 us run at
tt, 2.2 V, 1 mA from 9,031 to 2,082 time points.

4.17 Offset code wandering once the step grew. With the rail damped the step inside a pulse grew to
several nanoseconds. The co-simulation sees its inputs only at ngspice's time points, so comparator
edges reached the sequencer up to one step late, and it reported time reversals where ngspice
rejected a step after the sequencer had run through it. At tt, 3.3 V, 5 mA the code wandered from 8
to 12 with turn-off currents of -3.8 to +6.6 mA, against a steady 7/8 dither with -0.5 to +1.2 mA
before (`signoff sim signoff/loizcd.toml stage --corner tt --at vbat=3.3 --at iload=5e-3`). A
relative tolerance of 1e-3 restored the dither at 2.7 times the CPU time. The sequencer now drives
OSC_EN, the testbench's clock is a gated ring outside the co-simulation, and while OSC_EN is high a
200 MHz sine on an idle node holds the step near 0.4 ns. The same point then gave the 7/8 dither
with -0.45 to +1.24 mA, no time reversal, in 77 CPU-seconds instead of about 150.

4.18 Rail bounce at ff_cold. Nothing on the die joined VDD18 to VSS, so both 1 nH package wires carried
the logic's switching current on their own, and VDD18 against VSS reached 1.948 V at ff_cold
(1.89 V), 2 mV under the 1.95 V stress limit (ff_cold, 3.3 V, 1 mA, first 30 us). The first try of
``loizcd_decap`` (100 pF of thin-oxide MOS capacitor through 3 ohm) was taken out again because the
code wandered with it, which 4.17 later explained. With 4.17 mended it is back, and the rail stays
under 1.92 V at that point.

4.19 The drawn core slowed the stage five times. With the merged extraction the run at tt, 2.2 V,
1 mA needed 153,700 Newton iterations for its first 16 us, against 19,128 on the schematic with the
same three pulses (115 and 19 CPU-seconds), at about the same number of time points. Taking out all
61 parasitic capacitors, or either the largest four or the smallest 48 of them, restored the
schematic's count, and taking out any one of the largest four did not. With a 5 ns step limit the
run took 42 s. With a 1 Tohm shunt from every node to ground (ngspice's rshunt) it took 20,023
iterations and 17.3 CPU-seconds, against 17.7 on the schematic, so a node of the extraction is
nearly floating between edges. The node is not found yet. The stage deck now sets rshunt, and every
stage run of both configurations simulates the extracted core.

4.20 Stress figure raised by the integration. At tt, 2.2 V, 1 mA the largest 1.8 V stress was IPK
against the inverted node inside ``loizcd_ipk`` (2.00 V), then IPK, VXH and ZC of the core against
VSS, each output 0.11 to 0.17 V above VDD18 for about 0.3 ns after its rising edge. The edge fell
inside one or two steps of 0.6 to 0.9 ns, and the trapezoidal rule overshot it. The same 2 us with
a 20 ps step limit gave 16 mV of overshoot on IPK, and Gear integration at the deck's own steps gave
16 mV too (10.7 CPU-seconds against 75). The stage deck now integrates with Gear.

4.21 1.8 V stress at ff_cold after 4.20, 2.06 V at 3.3 V, 1 mA. Three causes were left. The thin
inverter that drives the enable kick of ``loizcd_ipk`` held its output with 0.42 um devices while
the gate it drives, and the timer switch on the NAND's output, sat on PGND, which bounced 0.24 V
against VSS at the low-side edges, so kick rose 0.15 V past VDD18 (1.8 V is 1.89 V there). The kick
drivers and the bias push device are now thick, and the timer switch takes its own thick inverter.
The rail of 4.18 was the second cause. The third was the core's thick ZC stage, whose gate-drain
capacitance kicked zc_core 70 mV past VDD18 each time ZC fell, so the stage now holds about 20 fF of
MIM capacitor on zc_core. The comparator outputs also drive 10 fF each in the testbench, for the
sequencer's input cells and their route, where they drove nothing before. The same point then gave
1.945 V (`signoff sim signoff/loizcd.toml stage --corner ff_cold --at vbat=3.3 --at iload=1e-3`).

4.22 CI run of commit 24a0d31 with two stress misses and one stalled run. lv_stress gave 1.9512 V
at ff_cold, 2.2 V, 1 mA and lv_stress_mismatch_ff 1.9526 V in sample 1, both on VXH against VSS:
the interface buf_2 that drives VXH kicked its own output about 60 mV past VDD18 through its output
stage's gate-drain capacitance before each falling edge. The five comparator outputs now leave
through buf_1, whose smaller output stage kicks about half as far into the same 10 fF, and the
two points gave 1.936 V. The idle run at tt, 2.2 V had not finished after 10 minutes, because the
idle deck ran the extracted core without the node shunt of 4.19. It now sets it too, and the run
takes 8 seconds.

4.23 Two runs of the CI run of commit a721ea6 ended after four pulses with no error (ss_hot, 2.2 V,
1 mA and sample 10 at ff_cold, 3.3 V, 1 mA), and a rerun of the same deck ran to the end. The deck
stopped on done_long above 0.9 V, which at ff_cold lies under the 0.945 V that the output bridge
drives for an unknown, and the input bridges passed a 20 % band of VDD18 to the sequencer as
unknown, which its edge-triggered flops can take as an edge. The buf_1 outputs of 4.22 spend longer
in that band. The deck now stops at three quarters of VDD18 and the input bridges switch at half of
it with no band. Both points ran to the end with every row met (`signoff sim`); no whole CI run has
been made with this change yet.

## 5. Drawn core

5.1 LVS short between PGND, low_drain and high_drain, and between EN_VXNEG and mirror (`signoff
extract signoff/core.toml loizcd_core`). A net strapped from both sides of a channel had one track
in the far part, so straps of other nets crossed it. Each side now has its own track, joined by a
trunk.

5.2 LVS length of gain_set 57.23 um against 60 um. Magic extracts a snake resistor of n segments
4.29 - 0.13 n um short, so the segment lengths are lengthened to suit.

5.3 DRC nwell.2a, nwell.8 and hvi.5, where the generators' own n-wells stuck out under the gate pads.
The row's n-well now covers the whole cell outlines.

5.4 DRC latch-up rules LU.3 in the IDAC rows and LU.2 in the input-pair row, mended with more taps.

5.5 DRC capm.11, capm.2b_a and met3.3d, where trunks ran too close to the MIM plates. Trunks now keep
1.6 um from the plates and the capacitors stand 1.5 um above their band line.

5.6 Every low side timed out with the first extracted core at tt, 5 mA. A single trunk column put
95 fF on ready_ramp against its 8 fF capacitor, 89 fF on lsg_low and 142 fF on out1. Trunks now run
next to their straps and the core is placed by function (ready_ramp 27 fF, out1 78 fF).

5.7 core_turnoff of -5.2 mA at tt with the code pinned at 0, on the first AZCD. The wiring of the
extracted core added delay that the first IDAC span could not reach. The recentred AZCD settles at
codes 9 to 13 on the extracted core.

5.8 Stage runs on the extracted core voided by the deck's probes of inner nets. The extracted core
is flat, so its inner nets are named xcore.xazcd_NAME where the schematic has xcore.xazcd.NAME. The
stage's stress figure first left the core's inner nets out. The layout now labels every inner net of
a 1.8 V device with its schematic path (xazcd.out2), so both netlists give it one name.

5.9 Stage runs on the extracted core seven times slower than on the schematic (14.6 against 2.1
CPU-minutes at tt, 5 mA), because every finger extracted as its own device, 679 in all. The core's
own flat extraction merges the fingers that share all four nets into one device, 120 in all, and
the same run takes 2.9 CPU-minutes.

5.10 Blank layout picture from Magic's `plot pnm` without a display, and a first picture of 198 kB.
The picture is drawn under a virtual X server and quantised to 64 colours (37 kB).

5.11 Mismatch of the merged extraction out of scale. Magic writes the merged fingers with M, and
ngspice multiplies the device by it, but the kit scales a device's mismatch by its mult parameter
alone. A merged device of 104 fingers therefore drew the mismatch of one finger, about ten times
its own. The extraction script now writes each merged device with mult and m, as the schematic
writes its parallel fingers, and the match with the schematic still holds (`signoff run
signoff/core.toml --only drawn`).

5.12 1.8 V stress of 2.054 V across xvxn_nand_n1 (vxn_b to vxn_stack) in the stage on the extracted
core at ff_cold, 3.3 V, 5 mA, and 1.954 and 1.958 V at 1 and 10 mA. EN_VXNEG falls while low_flag is
still high, and the flag is reset only after EN has turned the top device off. The bottom device
then turns off with the stack node isolated, and its channel charge pulls the node about 0.16 V
below VSS while vxn_b rises to VDD18. The VXH stack does the same on the schematic (2.045 V in
`tclsh scripts/blockbench.tcl benches/blocks/vxneg.sp ff_cold` with Gear and a 10 ps maximum step,
2.025 V at the bench's 100 ps), so the figure is no integration artefact. A thick EN device on top
moved the kick to vxh_b through its larger overlap (2.008 V in the same bench). A thick flag device
on top with the thin EN device below took the stage to 1.936 V at ff_cold, 3.3 V, at 1, 5 and 10 mA,
with a hand-edited copy of the extraction, where ZC dipping 46 mV below VSS then set the figure.

The flag devices of both NANDs are now thick, the NMOS (W 1, L 0.5) on top and the PMOS at W 0.42,
and the EN devices stay thin, with the NMOS below. No 1.8 V device sees a flag any more, so the pair
of failure 2.26 is gone as well, and the stack node reaches only the thin EN device, whose drain it
takes at most 0.22 V below VSS. The thick overlaps then coupled each fast flag edge into the output
node, 0.1 V above VDD18 as in failure 2.12, and a 12 fF MIM capacitor on each output node with the
inverters widened to W 2 and 4 holds that to about 30 mV. In `make bench-vxneg CORNER=ff_cold` the
stress fell from 2.021 to 1.917 V (schematic). VXN and VXH are 0.23 to 0.63 ns slower over the seven
corners of the block testbench, for example 1.32 to 1.68 ns and 1.68 to 2.09 ns at tt, and 2.00 to
2.57 ns and 2.14 to 2.77 ns at ss_hot. The 2 ns dip still reaches VXN at every corner but ss_hot, as
before. In the stage on the extracted core at ff_cold, 2.2 and 3.3 V, 1, 5 and 10 mA, from the reset
code and from codes 0 and 15, vmax_lv_v lies between 1.935 and 1.937 V, set by ZC below VSS or by
the AZCD kick node against VDD18, and at tt and ss_hot, 3.3 V, 5 mA it is 1.847 and 1.757 V
(`signoff sim signoff/loizcd.toml stage --samples 0` at those points). The ten mismatch samples at
ff_cold, 3.3 V, 1 mA reach at most 1.938 V. No detector pair sets the figure in any of these runs.

## 6. Sequencer and start-up

6.1 Oscillator enabled while the stage was disabled. OSC_EN was `set || pulse || !ready`, so with EN
or RST_N low and VOUT below its set point the clock ran, against the plan's stopped oscillator in
reset. The enable is now gated by the same off term as the rest of the sequencer, and the testbench
checks OSC_EN low with EN dropped mid high side and RST_N dropped mid low side.


6.2 Load headroom below 20 % at 3.3 V. Between zc and the next high side the sequencer spent 3 to
4 clock periods (two synchroniser stages on ls_end, the clocked decision and the clock with ready
low), about 100 ns at 32 MHz against pulses of about 180 ns, so the largest load scaled with the
clock. At tt, 3.3 V and 12 mA with the ideal ring at 32 MHz the pulse period was 281 ns and SET
never fell after the second pulse (`signoff sim signoff/loizcd.toml stage --corner tt --at
vbat=3.3 --at iload=12e-3 --at fclk=32e6`, schematic blocks with the extracted core). The first
sign flag of a pulse now ends it through a two-flop handshake that steps the code and clears the
flags, and a set still high starts the next high side at once. Only a timed-out pulse or one whose
sign never comes is still ended on the clock. With the ring at 20 MHz the same point now runs at
165 to 175 ns a pulse inside a burst at every corner, and SET falls (rows load_headroom and
load_headroom_set).

## 7. Sequencer flow

7.1 Sign handshake and code unclocked in timing. taken, sign_request and sign_step clock the next
stage through a register's clock-to-Q arc, which the timer does not follow, so sign_request,
sign_step and the four code flops had no clock, and check_setup listed three inputs, eleven outputs
and set_sync[0] as unconstrained. Once the clock tree is built, the SDC now generates a chain of
clocks on the pins of sign_request and sign_step from each comparator that can start the handshake
(vxn, vxh, zc), and refers set, EN, RST_N and the outputs to a virtual clock of their own. check_setup
is now clean at both corners, with several clocks on a register left out because each comparator
has its own chain.

7.2 Generated clocks of the handshake without source latency. With primary clocks kept on the pins
of sign_request, the generated clock on sign_step's output found no path from its comparator
(STA-1062), and the code was timed against a clock with no delay from the flag that starts it.
Every stage of the chain is now generated, each from the stage before, and the code's clock trails
the flag by the OR and two clock-to-Q delays, as built.

7.3 Bundled data to the code repaired against a false violation. With the slow and fast Liberty in
one session, the flow's repair after the tree saw the flags reach the code 1.98 ns after its clock
(slow data against a fast clock through the same flags) and stopped with RSZ-0062 after four
buffers. One corner at a time, as `tclsh flow/flow.tcl` times the routed design, the same paths
meet setup by positive margins with the 5 % derate (7.5 gives the present figures). The figures
of the flow come from the single-corner timing only.

7.4 Hold misses of 0.27 ns at the fast corner before repair, on the synchronisers and counts of the
gated clock (vxn_sync[1], hs_count). The clock's 0.5 ns uncertainty applies to hold as well, and
the flow inserts 55 delay cells to meet it with its 0.2 ns margin. With them, the port buffers and
the clock buffers, the routed design holds 249 cells without fill and taps, against 153 after
synthesis.

7.5 Bundled data to the code within placement noise. With the flags timed against the code's own
clock (7.2), the routed design meets setup at the slow corner by 0.035 ns at 40 % utilization and
placement density 0.60, but misses by 0.020 ns at 30 % utilization, by 0.098 ns at 50 % and by
0.105 ns at density 0.45 (slow Liberty, maximum RC, 5 % derate). The flag's clock-to-Q and three or
four gates of code_next take about 2.3 ns at the slow corner, and the code's clock, through the OR
and the clock-to-Q delays of sign_request and sign_step, trails the same flag by about 2.5 ns. A
budget of 1.9 ns on the flags' paths to the code in the flow's repair after the tree could not be
met (0.47 ns short) and left the slow corner at -0.073 ns, so it was dropped. This was a margin of
the logic, not of the flow.

7.6 The code's step shared one adder with the sign as carry. Selecting the step by sign_up alone
(the flags lock each other out, and the code is clocked only after one has set) first made the
slack worse, -0.649 ns slow and -0.163 ns fast, because synthesis merged code + 1 and code - 1
into one adder whose carry and operand came from sign_up, two full adders deep. A keep attribute
on the two steps did not stop it (-0.670 ns). Both saturating steps are now written as gates of
the code alone, and sign_up enters the last two or three gates, so the routed design meets setup
by 0.455 ns at the slow corner and 0.189 ns at the fast corner (161 cells after synthesis,
`signoff sim signoff/loizcd.toml flow`). The keep attribute stayed on the two steps: without it
the same flow gave 152 cells and 0.401 and 0.045 ns.

## 8. Real-number model

8.1 Every parameter of the model read as missing in Icarus. A `case` on a string variable with
string labels never matched in Icarus 13, so each name fell through to the error branch. The reader
of the parameter file compares the names in an if-else chain.

8.2 Every low side of the first model ran to its timeout at tt, 3.3 V, 5 mA, and the coil reversed
to -110 mA. VXN was modelled as a comparator with an inertial delay of its whole block-testbench delay
on the extracted core (6.0 ns at 0.5 V of overdrive), so the dead-time dip of about 5 ns never
reached it and the AZCD window never opened. In the transistors most of that delay lies in the
output gates, after the common-gate input has already discharged its drain. The model now
integrates the area of VX below the threshold and fires once it reaches what the input needs, then
passes the flag on after the rest of the delay. The area comes from a new testbench of ring-shaped
dips on the drawn core (benches/model/vxn_ring.sp), where the smallest turn-off current that fires
VXN is 1.375 mA at tt on the extracted core. With it the model left 1.74 mA at turn-off against
1.38 mA on transistors, at code 9 in both (`signoff sim signoff/loizcd.toml model --corner tt --at
vbat=3.3 --at iload=5e-3`).

8.3 ngspice reported "no such function" for a function nested three deep in a B source of the ring
testbench, although each function alone worked. Each function there now calls at most one other.

8.4 The parameter file's first line, a comment, stopped the model's reader, which took every line
as a name and a value. The reader now skips comment and empty lines and fails on any other line
that it cannot read.

8.5 The smallest firing current of the ring testbench (in mA) reached the ring-area calculation as
amperes, and the VXN output delay came out negative. A unit test of the detector's parameters caught
it, and the current is now scaled to amperes.

8.6 A parameter that the model bench set before the deck kept the deck's own value, because a later
`.param` wins in ngspice. The ring testbench therefore sets no node capacitance itself, and takes it
from the testbench that runs it.

8.7 Start-up of the model at ss_cold took 1757 us to regulation, with pulses about 18 us apart at
first, against about 0.9 us on transistors (start-up testbench, CI run of 7873b7d, extracted core).
After every timed-out low side the sequencer waits for VXN to fall. With VOUT near 0 V the ring
after the body diode stops is centred on ground and swings about 0.8 V, so it dips below the VXN
threshold every period. The model clamped VX hard at the diode drop, which took no energy out of
the ring, and released VXN only after VX had stayed above the threshold for the whole recovery
time (15.9 ns at ss_cold, longer than the ring's half period). The body diodes are now ideal
junctions through the drop measured at the dead-time current, solved with the node, and VXN's
drain is tracked both ways, discharged by the area below the threshold and recharged by its load
at the rate that the recovery figure gives. The first pulses at ss_cold now come 0.8 to 1.0 us
apart, as on transistors.

8.8 The model's high side stayed closed for good at ff_cold, 2.2 V, 1 mA, and the coil current ran
to 168 mA, so the run reached its time limit (`make model-efficiency CORNER=ff_cold`). At the end of
a burst the sign ended a pulse while SET was still high, so the sequencer raised HS_ON at once, and
SET fell 0.9 ns later and took HS_ON down again. The driver turns the high side off 0.91 ns faster
than it turns it on at that corner, so the switch's opening fell before its closing, and the model
closed it afterwards with no opening to follow. A command shorter than that difference now drops
its pending close, as a driver that never reached its threshold would. Whether the transistor
driver swallows such a runt has not been simulated.

## 9. Oscillator

9.1 Oscillator at 20.4 MHz at tt in its first cut, against 32 MHz nominal. Each starving device was
one unit of its diode, so every stage slewed its 10 fF node at 2 uA. The starving devices are now
two units (PMOS W 2, NMOS W 1, L 0.5). With the three-stage ring of 9.5 and the capacitors of 9.6 it
runs at 34.0 MHz at tt and 25.8 to 40.2 MHz over the corners and crossings, at 10.0 to 15.2 uA
(`signoff sim signoff/loizcd.toml osc` and `make osc-crossings`).

9.2 1.8 V stress of 2.18 V across the gate stage's pull-down (n0 to ring0) in the stage at tt, 3.3 V,
5 mA, the first stage run on the oscillator. The run flag's device sat at the bottom of the stack and
turned off while the ring held the upper device off, so n0 floated at ground and the flag's edge
kicked it 0.35 V below VSS before ring0 rose to VDD18 above it. The flag's device is now on top,
where n0 follows ring0 up before the flag falls.

9.3 1.8 V stress of 2.17 V from p1 to ring1 in the stage at tt, 2.2 V, 1 mA. At rest the starving
nodes p0, p1 and n2 sit between two off devices, and the bias gates kicked them past the rails as
they parked. Park devices now hold those three nodes at their rails while the ring is stopped.

9.4 1.8 V stress of 2.28 V across the run flag's clear stack in the stage at tt, 3.3 V, 5 mA. The EN
device sat next to go, and enb fell at a start while ring1 held the bottom device off, so the nodes
below it floated at ground, were kicked 0.35 V under VSS, and go then rose above them. The EN device
now sits inside the stack, ring2 sits on top of the RUN gate's stack for the same reason, and about
10 fF of MIM capacitor holds each stack node and the slow control nodes (gob, park, square) against
gate kicks. The same stage point then gave 1.91 V, set by n2 against ring2.

9.5 Stage runs much slower on the oscillator. The first cut (five stages, kit flop and buffers, 88
devices) took 95 CPU-s for the stage at tt, 3.3 V, 5 mA against 54 CPU-s on the ideal ring, with 41 %
more Newton iterations (106 against 75 thousand) and 24 % more time per iteration. Three stages and
a run flag of single devices (45 devices) brought it to 80 CPU-s, 99 thousand iterations and 11 %
more time per iteration. The rest is the running ring itself, about 150 Newton iterations per clock
cycle in an isolated run, because some ring node is always slewing through an inverter's high-gain
region. Removing the timestep pacer, halving the pacer's frequency, slowing the output edges,
weakening the gate stage's pull-down, parking the floating starving nodes and decoupling the bias
gates each changed the count by 5 % or less. At tt, 2.2 V, 1 mA the run takes 132 against 78 CPU-s
(163 against 108 thousand iterations, 239 clock cycles). This is not mended: a relaxation oscillator
with two capacitors and a latch measured about half the iterations per cycle in the same isolated
run and is the next candidate.

9.6 1.8 V stress of 2.02 V from n2 to ring2 in the stage at ff_cold, 3.3 V, 5 mA, and 2.05 V in the
oscillator testbench at ff_cold with the stage's stress lines added. With VDD18 at 1.89 V a node
may go only 60 mV past a rail. At each start the fast fall of park pulled n2 about 0.1 V below VSS
through the overlap of its park device, while the rise of RUN lifted ring2 above VDD18. The same
testbench then showed run1, gob, park, enb and square 70 to 130 mV past a rail. park now falls over
about 1 ns (L 2 pull-down) and RUN rises more slowly (L 1 pull-up), n2, run1 and enb carry 2 um MIM
capacitors, and those on square, gob and park grew to 3, 4 and 4 um. The testbench reaches 1.94 V
at ff_cold and 1.84 V at tt, and the stage at ff_cold, 3.3 V, 5 mA 1.935 V, set by ZC as before
(failure 5.12). The ring runs about 4 % faster and draws about 1.5 uA more.

9.7 Model bench stopped on its first testbenches once the stage held the oscillator. The VX
capacitance testbench still instantiated the stage without CLK and OSC_EN, and the VX ring
testbench the bias block without its oscillator branch, so ngspice found too few ports. Both now
connect the new ports and hold the oscillator stopped. With the clock taken from the oscillator
testbench (34.0 MHz, 12.4 uA at tt) the model leaves 1.74 mA at turn-off against 0.89 mA on
transistors at tt, 3.3 V, 5 mA, at codes 9 and 8 (`signoff sim signoff/loizcd.toml model --corner
tt --at vbat=3.3 --at iload=5e-3`).

9.8 Whole CI over its budget on the stage's own oscillator. `.ci/run` in a fresh clone of commit
f1e4b56 took 38.0 minutes of wall time and 256 CPU-minutes of user time on 8 cores (`/usr/bin/time
-v`), against 30 minutes and 200 CPU-minutes, and every check passed. The same stage run at tt,
2.2 V, 1 mA took 77 CPU-seconds on the ideal ring (37536 time points, 107118 iterations) and 133
on the oscillator (45370 time points, 165029 iterations, ngspice `rusage`), so the ring adds 21 %
time points, 54 % Newton iterations and 13 % time per iteration, nearly all inside the pulses
while it runs. The stage runs make up most of the CI, and the new model, flow, ipk and oscillator
benches add about 15 CPU-minutes. Removing the timestep pacer or slowing the ring's edges moved
the iteration count by 5 % or less (9.5). Two more runs of the same deck were made afterwards:
without the pacer it took 128 CPU-seconds against 133, and without the oscillator's eleven MIM
capacitors it had not finished after 500 CPU-seconds and was stopped, so the capacitors that hold
its floating nodes also keep the solver's steps long. The remedy left open is a two-capacitor relaxation
oscillator, which took about half the iterations per cycle of the ring in an isolated test and
was not built. Until then the budget stays missed and is listed in signoff/pending.

## 10. Sequencer testbench on the model

10.1 The planted fault that swaps the code steps no longer applied to the sequencer. Its hunk still
held the adder form of the code step, which had been rewritten as gates of the code, so `patch`
rejected it and the fault would have reached no simulation. The patch now swaps the select of
`code_next` in the gate form, and the logic bench fails with it in both testbenches.

10.2 The model bench stopped in the stage post script of a fresh clone, with no `window_start_s`.
The stage deck loads `build/cosim/pfm_cosim.vvp`, which `benches/model.tcl` does not build, so
ngspice ran the co-simulation with no inputs and every measure of the stage failed. The parameter
file had already been written. The image is built by `make cosim` before the bench is run.

10.3 Every pulse of the start-up case after the first failed a check that vxn is low as the high
side starts. After a timed-out low side the coil rings with the node capacitance, undamped because
the damper stays open while the sequencer waits, so vxn fires again on each dip of the ring after
the synchroniser has already seen it low. The ring carries less than 0.9 mA, and the check was
wrong. The case now checks the coil current at each pulse start (below 1 mA) instead.

10.4 The short-low-side case lost vxn at zc from its fourth pulse on. Each pulse started on zc with
the coil still carrying current, so the peak ratcheted up to 60 mA and passed the forced AZCD trip
of 50 mA, and the low side then ran until the current fell to the trip. The forced trip is now
0.2 A, above any current that the case reaches.

10.5 A sequencer without the wait for vxn after a timed-out low side failed the start-up case only
once (1.34 mA at one pulse start), because at 32 MHz the clocked end and the one clock without
ready already last about as long as the coil takes to drain. The start-up case is now also run with
the ring at 45 MHz, where the same sequencer starts 29 of 30 pulses with 6 to 14 mA left.

10.6 The case name of a dropped enable printed as "   EN" in the failure messages. Icarus pads a
conditional of two string literals to the longer one. The name is now assigned in an if-else.

10.7 In the short-low-side case the model closed the high side 0.33 ns after the low side
opened, against at least 3 ns. vxn still high at zc ends the pulse at once, and with set high the
next high side is commanded at the instant that the low side is released. The model closed each
switch a fixed delay after its own command and had no dead time from low side to high side, while
the driver testbench gives 4.23 ns (`dead_lh_ns`) at tt and 3.3 V. The model now takes
`dead_lh_ns` from the driver testbench and closes a high side commanded while the low side opens
no earlier than that time after it is off. The case passes, and the logic bench made 4943 checks
with no failure (`tclsh benches/logic.tcl`, parameters regenerated from the model bench at tt).

10.8 Once the model's clock followed the stage's own oscillator, 22 checks of the oscillator's stop
failed in the regulate and disable cases. The checks expected the ideal ring, which stopped within
half a period of osc_en falling. The oscillator looks at its enable only as a low phase begins, so
an enable that falls in a low phase lets one more whole high phase through, which the clock gate
of the sequencer has already closed against. The checks now expect clk to rest within one and a
half periods of osc_en falling, and count as a fault any edge later than one period after it.
