# loizcd timed real-number model

The timed real-number model (model/loizcd_rnm.sv) stands for the analog part of the stage: both
switches with their drivers, the coil and both capacitors on the board, and the five comparators.
It runs in Icarus Verilog with the sequencer (rtl/pfm_seq.sv) unchanged, inside the same
co-simulation wrapper as the stage testbench (benches/cosim/pfm_cosim.sv), so the sequencer writes
the same activity log. Every parameter of a block comes from that block's testbench at the corner
being modelled, and the model is held to the transistors on the turn-off current at tt, 3.3 V,
5 mA.

## 1. Operation

The coil current, VX, VOUT and the input capacitor voltage are real variables stepped in time.
The step is 0.1 ns while a pulse runs and the ring after it decays. It is shortened to land
exactly on every switch event, and it grows to 10 ns between pulses, when the damper holds VX at
VOUT, the coil carries no current and only VOUT moves. The run is deterministic.

Each switch closes and opens a fixed delay after the sequencer's command: the interface of the
stage testbench, then the driver's own delay to its gate threshold (LSG and HSG through 1.0 V
from their rails). The low side's closing delay holds the analog dead time. A closed switch sets
VX through its on-resistance. With both open, VX is a node of capacitance C_VX that the coil
current and the damper charge, and the body diodes conduct from it as ideal junctions through the
drop measured at the dead-time current. That node is solved at each step rather than integrated,
because the diodes give it a time constant of picoseconds. The coil sees
VX through the package and its DCR, and VOUT is the output capacitor behind its ESR with the
resistive load and the set divider on it.

The comparators act on these variables as listed below.

| Block        | Model                                                                                    |
|--------------|------------------------------------------------------------------------------------------|
| loizcd_ipk   | trips its delay after the coil current crosses its threshold, never before the blanking |
| loizcd_azcd  | trips its delay after the current falls through the code's trip, masked until ready      |
| VXN          | the input's drain is tracked as the area of VX below the threshold less what the load restores; the flag is up while that exceeds the area that trips it, and reaches VXN after the output delay; held clear while the low side conducts |
| VXH          | rises its delay after VX stays above its threshold, falls the same way                   |
| loizcd_set   | rises and falls at its two trip voltages, each after its delay                           |

The sign after each turn-off therefore comes from the ring's first excursion. Current left at
turn-off drives VX below ground through C_VX, and a negative current rings it up. A small
positive current leaves a dip too shallow to fire VXN, so the ring's rise fires VXH, and the code
settles where the dip just fires VXN.

The turn-off current is read at the instant the low side opens, which stands for LSG falling
through 1.0 V. Like the stage testbench, the model bench takes its mean over pulses 17 to 20 (3
to 10 below 1 mA) and its efficiency over the whole periods between the turn-offs before and at
the ends of that window. The input counts the battery source, the energy that the input
capacitor gave up, the 1.8 V rail by block and the logic. The logic energy is priced from the
sequencer's activity log by scripts/logic_energy.tcl, as in the stage.

## 2. Parameters

The model bench runs the block testbenches below at the corner, through the sign-off header and
netlist, so a drawn block is simulated from its extracted layout. The AZCD and VX detector
testbenches instantiate the drawn core in place of their block. The values are those of the run
of `make model CORNER=tt` (`signoff sim signoff/loizcd.toml model --corner tt --at vbat=3.3 --at
iload=5e-3`) on the tree of commit f1e4b56, extracted core.

| Parameter                 | Testbench                      | Figure                      | tt, 2.2 V   | tt, 3.3 V   |
|---------------------------|--------------------------------|-----------------------------|-------------|-------------|
| HS on-resistance          | benches/blocks/switches.sp     | ron_hs                      | 2.63 ohm    | 1.69 ohm    |
| LS on-resistance          | benches/blocks/switches.sp     | ron_ls                      | 1.48 ohm    | 1.05 ohm    |
| charge per pulse          | benches/blocks/drv.sp          | qbat_cycle_pc               | 21.9 pC     | 37.6 pC     |
| HS on / off delay         | benches/blocks/drv.sp          | t_hs_on_ns, t_hs_off_ns     | 3.39 / 2.18 ns | 1.83 / 1.57 ns |
| LS on / off delay         | benches/blocks/drv.sp          | t_ls_on_ns, t_ls_off_ns     | 8.53 / 2.10 ns | 6.44 / 1.50 ns |
| body diode drop           | benches/blocks/azcd.sp         | dead_vx_min_v               | 0.707 V     | 0.718 V     |
| C_VX, 0 to -0.15 V        | benches/model/cvx.sp           | cvx_low_pf                  | 4.54 pF     | 4.41 pF     |
| ipk threshold             | benches/blocks/ipk.sp          | ithreshold_ma               | 37.0 mA     | 41.3 mA     |
| ipk delay / blanking      | benches/blocks/ipk.sp          | delay_ns, blank_ns          | 8.87 / 25.2 ns | 1.96 / 23.6 ns |
| ipk VBAT current, on      | benches/blocks/ipk.sp          | ivbat_on_ua                 | 87.4 uA     | 99.8 uA     |
| AZCD trip, codes 0, 8, 15 | benches/blocks/azcd.sp         | trip_static_code*_ma        | -0.97, 9.43, 18.23 mA | -0.99, 9.39, 18.19 mA |
| AZCD delay, codes 0, 8, 15 | benches/blocks/azcd.sp        | delay_fall_code*_ns         | 11.95, 13.04, 14.83 ns | 12.97, 14.07, 15.88 ns |
| AZCD ready                | benches/blocks/azcd.sp         | dead_ready_ns               | 17.9 ns     | 16.8 ns     |
| VXN threshold / recovery  | benches/blocks/vxneg_core.sp   | vxn_threshold_mv, vxn_recovery_ns | -156 mV / 17.3 ns | -156 mV / 17.3 ns |
| VXN delay at 0.5 V        | benches/blocks/vxneg.sp        | vxn_delay_ns                | 6.01 ns     | 6.01 ns     |
| smallest ring that fires VXN | benches/model/vxn_ring.sp   | vxn_ring_fire_ma            | 1.375 mA    | 1.375 mA    |
| VXH threshold / delay     | benches/blocks/vxneg.sp        | vxh_threshold_v, vxh_delay_ns | 1.10 V / 4.29 ns | 1.10 V / 4.29 ns |
| set trips                 | benches/blocks/set.sp          | vtrip_fall_v, vtrip_rise_v  | 1.6979 / 1.7028 V | 1.6979 / 1.7028 V |
| set delays                | benches/blocks/set.sp          | delay_set_ns, delay_clear_ns | 156 / 236 ns | 156 / 236 ns |

The AZCD's on current per code, its standby current, the VX detectors' and the set comparator's
supply currents, the set divider's current, the ipk supply currents and the driver's idle current
come from the same runs. Codes between the measured ones are interpolated. The VXN firing area is
the area below the threshold of a ring at the smallest firing current, and the VXN output delay is
the testbench delay less the time to gather that area on the testbench's 0.5 V edge. The recovery
dip of the vxneg_core testbench (5 ns at -0.85 V) is taken to discharge the drain fully, and the
load's recharge rate follows from the recovery time less the output delay. The body diode's
junction voltage is kT/q at the corner temperature.

Some values belong to the board or to the stage testbench rather than to a block: the coil (3 uH,
0.314 ohm), the output capacitor (4.7 uF, 10 mohm), the input capacitor (10 uF behind 50 mohm),
the package (20 mohm in each of VBAT, PGND and VX, 1 nH in VX), IBIAS (1 uA from VDD18) and the
testbench's interface delays (0.15 ns into the sequencer, 0.6 ns out of it). The oscillator's
period, running current and first-edge delay come from its testbench (benches/blocks/osc.sp, 34.0
MHz, 12.4 uA and 2.2 ns at tt), and the damper is taken at its design value of 1 kohm, since no
testbench measures it.

## 3. Model against transistors

The model bench prints the figures below at tt, 3.3 V, 5 mA, with the stage testbench run at the
same point on the extracted core and the stage's own oscillator, in the CI run of commit f1e4b56.
The other corners are compared in the datasheet, section 8.

| Figure                            | Model           | Transistors |
|-----------------------------------|-----------------|-------------|
| turn-off current, pulses 17 to 20 | 1.74 mA         | 0.89 mA     |
| difference (ioff_diff_ma)         | 0.84 mA         |             |
| code after the last pulse         | 9               | 8           |
| peak current                      | 43.5 mA         |             |
| efficiency at 5 mA                | 92.28 %         | 91.59 %     |
| efficiency at 1 mA, 2.2 / 3.3 V   | 93.54 / 91.24 % |             |

## 4. Records

`make model-efficiency CORNER=...` sweeps the model's efficiency from 0.5 to 10 mA at both VBAT
ends, and `make model-startup CORNER=...` runs the start-up from VOUT = 0 with VBAT and VDD18
present and no load, at 3.3 V, until 20 us after the set comparator first falls. Both first run
the model bench at the corner (`make model`), take its parameters, and write a plot and a table
in doc/, each named after the record and the corner. These figures come from the model.

The datasheet, section 8, gives these records at every corner from the runs on the tree of commit
f1e4b56, beside the transistor points of the CI run of that commit. Every model efficiency lies
within 1 point of the stage's, and the model's turn-off current at 3.3 V, 5 mA lies 0.34 to
1.32 mA above the stage's. The start-up reaches regulation in 390 to 415 us, with the code at 8
over the first 30 pulses at every corner, because each low side ends on its timeout while VOUT is
low.

## 5. Limits

The model leaves out the switches' gate transitions (each switch changes state at one instant),
the body diode's series resistance and recovery, the VX package inductance's ring against C_VX, and
the kit buffers between the comparators, the sequencer and the drivers. VXH and the set
comparator are delay filters, not integrators. VBAT-dependent parameters are measured at 2.2 and
3.3 V only, so the model runs at those two supplies.
