# loizcd

loizcd is the PFM power stage of a 1.7 V buck converter that supplies a microcontroller's LDOs
from a 2.2 to 3.3 V battery, designed at transistor level on SKY130. Each pulse is set when VOUT
falls below 1.70 V, ends its high-side phase at a 40 mA peak and ends its low-side phase when an
adaptive zero-current detector (AZCD) trips. The AZCD trips at a coil current chosen by a 4-bit
offset code, and the sign of the first VX excursion after every low-side turn-off steps that code,
so the loop cancels the delay of comparator, logic and driver without trim. The technique follows
Park et al., "A Design of a 92.4% Efficiency Triple Mode Control DC-DC Buck Converter With Low Power
Retention Mode and Adaptive Zero Current Detector for IoT/Wearable Applications", IEEE Transactions
on Power Electronics, 2017, section III.C.

## 1. Block diagram

The blocks of the stage and the signals between them are shown below.

```
  VBAT ──────────┬───────────────────────────┐
                 │ loizcd_drv                ├┐ loizcd_hs  pfet_g5v0d10v5 4 mm
  RST_N ┐   ┌────┴──────┐ HSG ───────────────┤│
  EN   ─┤   │ shifters  │                    ├┘
        ▼   │ dead time │                    VX ── 3 uH, 0.314 ohm ──┬── VOUT ── load
  ┌─────────┤ VDD18 ok  │ LSG ───────────────┤┐         │             4.7 uF, 10 mohm
  │ pfm_seq └───────────┘                    ├┘ loizcd_ls  nfet_g5v0d10v5 2 mm
  │ (RTL)   ◄── set    loizcd_set   VOUT/2 (res_high_po) against VREF 0.85 V
  │         ◄── ipk    loizcd_ipk   VX against a 1:1000 sense FET (VBAT domain)
  │         ◄── zc     loizcd_azcd  common-gate VX through a 1:200 replica, 4-bit IDAC
  │         ◄── vxn vxh loizcd_vxneg VX below -150 mV, VX above 1 V
  │         ◄── clk    loizcd_osc   gated ring, 26 to 40 MHz, runs only within a pulse
  │         ──► damp   loizcd_damp  VX to VOUT through about 1 kohm between pulses
  └──────── hs_on ls_on azcd_en ipk_en vxneg_en osc_en code[3:0]  loizcd_bias  mirrors of IBIAS
```

## 2. Getting started

The first command builds the co-simulated sequencer and runs the whole stage at the typical corner
(3.0 V, 5 mA). The second runs the unit tests and `signoff run` on every configuration in
signoff/, then prints the open items of signoff/pending.

```
make setup stage
make test
```

`make setup` installs the Debian packages that the flow uses (make and tcl, gnuplot for the plots,
xvfb and netpbm for the layout picture). The machine must also provide ngspice 45 with its XSPICE
code models and Icarus Verilog libraries, Icarus Verilog, Magic, the SKY130 PDK under `$PDK_ROOT`
and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending.

## 3. Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit f1e4b56 on
2026-12-23, with nothing else running. `signoff run signoff/core.toml` and `signoff run
signoff/loizcd.toml` both ended `SIGNOFF PASS`, and the pending list was empty. Every stage run and
every run of the vxneg and model testbenches used the drawn core (loizcd_azcd with loizcd_vxneg)
taken from its extracted layout, every other block its schematic, and the stage's own oscillator,
so the source column says "extracted core". The corners are tt (3.0 V), ss_hot (85 C), ss_cold
(-40 C) and ff_cold (-40 C), each at the VBAT ends named in the row.

| Row                   | Limit           | Measured (least to greatest)        | Points                               | Source         |
|-----------------------|-----------------|-------------------------------------|--------------------------------------|----------------|
| function_tt           | -3 to 10 mA     | -0.35 to 1.90 mA                    | tt, 5 mA                             | extracted core |
| function              | -3 to 10 mA     | -0.35 to 1.94 mA                    | 5 mA, every corner                   | extracted core |
| turnoff               | -3 to 10 mA     | -0.33 to 1.97 mA                    | 2.2 and 3.3 V, 1 and 10 mA, corners  | extracted core |
| turnoff_sigma         | at most 5 mA    | 0.24 mA (30 mismatch samples)       | tt, 5 mA                             | extracted core |
| vout_mean             | 1.66 to 1.74 V  | 1.7001 to 1.7013 V                  | 2.2 and 3.3 V, 0.5 and 10 mA         | extracted core |
| efficiency            | at least 78 %   | 91.4 to 94.0 %                      | 2.2 and 3.3 V, 5 mA, corners         | extracted core |
| rail_current          | at most 40 uA   | 7.0 to 10.2 uA                      | tt, 2.2 and 3.3 V, 1 mA              | extracted core |
| model_agreement       | -2 to 2 mA      | 0.84 mA (model 1.74, stage 0.89 mA) | tt, 3.3 V, 5 mA                      | model, extracted core |
| logic_bench           | at most 0       | 0 failures of 4943 checks           | Icarus, no corner                    | RTL and model  |
| logic_reset           | at most 0       | 0 unknown outputs                   | Icarus, no corner                    | RTL            |
| slack_slow            | at least 0 ns   | 0.455 ns                            | slow Liberty, 5 % derate             | routed sequencer |
| slack_fast            | at least 0 ns   | 0.189 ns                            | fast Liberty, 5 % derate             | routed sequencer |
| route_violations      | at most 0       | 0                                   | stock flow, sky130hd                 | routed sequencer |
| eff_1ma_model         | at least 85 %   | 91.2 % (stretch, met)               | tt, the worse of 2.2 and 3.3 V       | model          |
| reverse_current       | at least -1 mA  | -0.33 mA (stretch, met)             | 2.2 and 3.3 V, 1 and 10 mA, corners  | extracted core |
| turnoff_from_code0    | -3 to 10 mA     | -0.27 to 1.04 mA                    | tt, 3.3 V, 5 mA, started at code 0   | extracted core |
| turnoff_from_code15   | -3 to 10 mA     | 0.80 to 1.98 mA                     | tt, 3.3 V, 5 mA, started at code 15  | extracted core |
| regulating            | at least 1      | 1 at every point                    | 2.2 and 3.3 V, 0.5 and 10 mA         | extracted core |
| load_headroom         | 1.66 to 1.74 V  | 1.6997 to 1.7005 V                  | 3.3 V, 12 mA, corners                | extracted core |
| load_headroom_set     | at least 1      | 1 at every corner                   | 3.3 V, 12 mA, corners                | extracted core |
| code_headroom         | 3 to 12         | 8 to 10                             | every stage point, both start codes  | extracted core |
| turnoff_mismatch_ff   | -3 to 10 mA     | -0.96 to 2.07 mA                    | ff_cold, 3.3 V, 1 mA, 10 samples     | extracted core |
| turnoff_mismatch_ss   | -3 to 10 mA     | -0.60 to 2.02 mA                    | ss_cold, 2.2 V, 10 mA, 10 samples    | extracted core |
| lv_stress             | at most 1.95 V  | 1.75 to 1.94 V                      | every stage point and sample         | extracted core |
| vxneg_threshold       | -225 to -75 mV  | -190.6 to -119.9 mV                 | vxneg testbench, corners, 30 samples | extracted core |
| vxneg_recovery        | at most 30 ns   | 14.6 to 22.2 ns                     | vxneg testbench, corners, 30 samples | extracted core |
| osc_frequency         | 20 to 45 MHz    | 25.8 to 35.9 MHz                    | oscillator testbench, corners        | schematic      |
| osc_start             | at most 1 period | 0.054 to 0.102 periods             | oscillator testbench, corners        | schematic      |
| osc_runts, _rests_low, _stops | 0       | 0                                   | oscillator testbench, corners        | schematic      |
| osc_stopped_current   | at most 100 nA  | 0.03 to 1.3 nA                      | oscillator testbench, corners        | schematic      |
| osc_running_current   | at most 25 uA   | 10.0 to 12.6 uA                     | oscillator testbench, corners        | schematic      |
| idle_vx_drain         | at most 1 uA    | 0.0002 to 0.014 uA                  | VOUT 1.76 V at rest, corners         | extracted core |
| dead_time_hl / _lh    | 3 to 8 ns       | 3.45 to 7.37 / 3.15 to 7.29 ns      | driver testbench, corners            | schematic      |
| switch_overlap        | at most 0 ns    | 0 ns                                | driver testbench, corners            | schematic      |
| ipk_trip              | 34 to 46 mA     | 38.3 to 41.7 mA                     | ipk testbench, corners               | schematic      |
| ipk_blanking          | 20 to 30 ns     | 22.0 to 28.7 ns                     | ipk testbench, corners               | schematic      |
| startup_peak          | at most 60 mA   | 52.7 to 54.4 mA                     | VOUT from 0, 3.3 V, 30 pulses        | extracted core |
| startup_start_current | at most 1 mA    | 0.36 to 0.52 mA                     | tt, ss_cold, ff_cold                 | extracted core |
| startup_vout_rose     | at least 1      | 1 (VOUT rose on every pulse)        | tt, ss_cold, ff_cold                 | extracted core |
| startup_code_min/_max | 8               | 8 throughout                        | tt, ss_cold, ff_cold                 | extracted core |
| core_turnoff          | -3 to 10 mA     | -0.27 to 2.10 mA                    | tt, ss_hot, ff_cold, 5 mA            | extracted core |

The 1.8 V stress figure includes the inner nets of the extracted core, which the layout script
labels with their schematic names. Four planted faults were caught in the same run: the driver's
wait net of the wrong polarity failed dead_time_hl, the missing contact in the core failed its LVS,
the sense FET of loizcd_ipk drawn 3 um wide failed ipk_trip at every corner, and the swapped code
steps failed logic_bench. The sequencer synthesised to 161 cells against the plan's 300. The same
run also printed the figures below, which no row judges.

| Figure                          | tt            | ss_hot        | ss_cold       | ff_cold       |
|---------------------------------|---------------|---------------|---------------|---------------|
| code_final at 5 mA              | 8             | 10            | 10            | 8             |
| eff_pct at 0.5 mA, 2.2 / 3.3 V  | 92.3 / 90.9 % | 91.6 / 90.5 % | 92.3 / 91.0 % | 93.1 / 91.6 % |
| eff_pct at 1 mA, 2.2 / 3.3 V    | 92.7 / 91.6 % | 92.0 / 91.2 % | 92.8 / 90.6 % | 93.5 / 92.2 % |

Over the 30 mismatch samples at tt, 5 mA and the 10 samples at each of ff_cold and ss_cold, every
turn-off current stayed within the rows above. No row judges the code of a mismatch sample.

The whole `.ci/run` took 38.0 minutes of wall time and 256 CPU-minutes of user time (15380 s, with
99 s of system time) on 8 cores (`/usr/bin/time -v`). This misses the aim of 30 minutes and the
budget of 200 CPU-minutes, which keep a 2-core machine within 120 minutes. The stage's own
oscillator makes each stage run 1.5 to 1.7 times slower than the ideal ring that the testbenches
used before, and the miss stands in signoff/pending as `ci-budget` (failure log, note 9.8).

![Turn-off current and code per pulse](doc/turnoff_per_pulse.png)

The plot shows the turn-off current and the code of every pulse at 5 mA, each corner at its own
VBAT, from the stage runs of the same CI run (extracted core), drawn by scripts/plot_turnoff.tcl
(`make plots` after `make test`).

![Offset code per pulse](doc/code_convergence.png)

The plot shows the code per pulse at tt, 3.3 V, 5 mA from the reset code and from both ends of the
code, taken from the stage runs at that point of the CI run of commit f1e4b56 (extracted core). It
is drawn by scripts/plot_code.tcl, which `make plots` also runs on the runs of `signoff sim
signoff/loizcd.toml stage --corner tt --at vbat=3.3 --at iload=5e-3 --samples 0`.

![Drawn core](doc/core_layout.png)

The drawn core (loizcd_azcd with loizcd_vxneg) measures 246 by 123 um. The IDAC units and the load
mirrors sit in a four-row common-centroid array with dummies, the common-gate input pair is
interdigitated with dummies, and the two replicas sit side by side at the edge that faces the
low-side switch, with guard rings on every device that touches VX. The picture is drawn by
`make doc/core_layout.png` from the built layout.

## 4. Files

The sources are listed below.

| Path                          | Contents                                                        |
|-------------------------------|-----------------------------------------------------------------|
| spice/                        | one hand-written subcircuit per block, and the stage            |
| rtl/pfm_seq.sv                | PFM sequencer, synthesisable SystemVerilog                      |
| model/loizcd_rnm.sv           | timed real-number model of the analog stage                     |
| layout/core.tcl               | Magic drawing of the AZCD core from the kit's generators        |
| layout/extract.tcl            | flat extraction of the core with parallel fingers merged        |
| flow/                         | stock OpenROAD flow of the sequencer, its SDC and timing, `make flow` |
| benches/stage.sp              | stage testbench, the deck of every transistor row               |
| benches/stage_fixture.spice   | stage on its board with supplies and the co-simulated sequencer |
| benches/idle.sp               | stage at rest, current drawn through VX                         |
| benches/startup.sp            | stage from VOUT = 0, the first 30 pulses                        |
| benches/model.tcl             | model bench: block testbenches, model and stage at one point    |
| benches/model/                | model testbench and the C_VX and VXN ring testbenches           |
| benches/logic/                | sequencer testbenches (directed and on the model), reset test   |
| benches/logic.tcl             | runs them in Icarus and prints their figures, `make logic`      |
| benches/stage_post.tcl        | efficiency and rail current with the logic power estimate       |
| benches/osc_post.tcl          | frequency, start, runts and currents of the oscillator          |
| benches/cosim/pfm_cosim.sv    | d_cosim wrapper: activity log, pulse count, start code          |
| benches/blocks/               | block testbenches, run by `make bench-NAME CORNER=tt`           |
| benches/blocks/vxneg_core.sp  | VX detector on the extracted core, the deck of the vxneg rows   |
| scripts/model.tcl             | model parameters from the block testbenches, model figures      |
| scripts/model_sweep.tcl       | model efficiency sweep and start-up records                     |
| scripts/flow_report.tcl       | slack, routing violations and cells from the flow's reports     |
| scripts/clock_edges.tcl       | clock edge measurements of the oscillator testbench             |
| scripts/plot_turnoff.tcl      | turn-off current and code per pulse by corner, `make plots`     |
| scripts/loss_breakdown.tcl    | stage losses by block, `make losses`                            |
| scripts/logic_bench.tcl       | figures of the sequencer testbenches                            |
| signoff/                      | sign-off configurations, locked limits and pending list         |
| tests/                        | unit tests, test cases and planted faults                       |
| doc/                          | datasheet, model description, design review, failure log and pictures |
