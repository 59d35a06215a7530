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
  │ (RTL,   ◄── set    loizcd_set   VOUT/2 (res_high_po) against VREF 0.85 V
  │  32 MHz)◄── ipk    loizcd_ipk   VX against a 1:1000 sense FET (VBAT domain)
  │         ◄── zc     loizcd_azcd  common-gate VX through a 1:200 replica, 4-bit IDAC
  │         ◄── vxn vxh loizcd_vxneg VX below -150 mV, VX above 1 V
  │         ──► damp   loizcd_damp  VX to VOUT through about 1 kohm between pulses
  └──────── hs_on ls_on azcd_en ipk_en vxneg_en code[3:0]      loizcd_bias  mirrors of IBIAS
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

Every figure below comes from one run of `.ci/run` in a fresh clone of commit 4b0b52b on
2026-12-22, with nothing else running. `signoff run signoff/loizcd.toml` ended `SIGNOFF OPEN` and
`signoff run signoff/core.toml` ended `SIGNOFF PASS`. Every stage row ran with the drawn core
(loizcd_azcd with loizcd_vxneg) taken from its extracted layout and every other block from its
schematic, so the source column says "extracted core". The driver rows come from the driver's block
testbench on the schematic. The corners are tt (3.0 V), ss_hot (85 C), ss_cold (-40 C) and ff_cold
(-40 C), each at the VBAT ends named in the row.

| Row                   | Limit           | Measured (least to greatest)        | Points                               | Source         |
|-----------------------|-----------------|-------------------------------------|--------------------------------------|----------------|
| function_tt           | -3 to 10 mA     | -0.30 to 0.87 mA                    | tt, 5 mA                             | extracted core |
| function              | -3 to 10 mA     | -0.30 to 1.94 mA                    | 5 mA, every corner                   | extracted core |
| turnoff               | -3 to 10 mA     | -0.34 to 2.03 mA                    | 2.2 and 3.3 V, 1 and 10 mA, corners  | extracted core |
| turnoff_sigma         | at most 5 mA    | 0.52 mA (30 mismatch samples)       | tt, 5 mA                             | extracted core |
| vout_mean             | 1.66 to 1.74 V  | 1.6997 to 1.7006 V                  | 2.2 and 3.3 V, 0.5 and 10 mA         | extracted core |
| efficiency            | at least 78 %   | 91.0 to 94.0 %                      | 2.2 and 3.3 V, 5 mA, corners         | extracted core |
| rail_current          | at most 40 uA   | 7.3 to 9.3 uA                       | tt, 2.2 and 3.3 V, 1 mA              | extracted core |
| reverse_current       | at least -1 mA  | -0.34 mA (stretch, met)             | 2.2 and 3.3 V, 1 and 10 mA, corners  | extracted core |
| turnoff_from_code0    | -3 to 10 mA     | -0.53 to 2.32 mA                    | tt, 3.3 V, 5 mA, started at code 0   | extracted core |
| turnoff_from_code15   | -3 to 10 mA     | -0.37 to 1.17 mA                    | tt, 3.3 V, 5 mA, started at code 15  | extracted core |
| regulating            | at least 1      | 1 at every point                    | 2.2 and 3.3 V, 0.5 and 10 mA         | extracted core |
| code_headroom         | 3 to 12         | 7 to 11                             | every stage point, both start codes  | extracted core |
| turnoff_mismatch_ff   | -3 to 10 mA     | -1.14 to 1.87 mA                    | ff_cold, 3.3 V, 1 mA, 10 samples     | extracted core |
| lv_stress             | at most 1.95 V  | 1.75 to 1.94 V                      | every stage point and sample         | extracted core |
| idle_vx_drain         | at most 1 uA    | 0.0002 to 0.014 uA                  | VOUT 1.76 V at rest, corners         | extracted core |
| dead_time_hl / _lh    | 3 to 8 ns       | 3.45 to 7.37 / 3.15 to 7.29 ns      | driver bench, corners                | schematic      |
| switch_overlap        | at most 0 ns    | 0 ns                                | driver bench, corners                | schematic      |
| startup_peak          | at most 60 mA   | 51.5 to 53.3 mA                     | VOUT from 0, 3.3 V, 30 pulses        | extracted core |
| startup_start_current | at most 1 mA    | 0.32 to 0.37 mA                     | tt, ss_cold, ff_cold                 | extracted core |
| startup_vout_rose     | at least 1      | 1 (VOUT rose on every pulse)        | tt, ss_cold, ff_cold                 | extracted core |
| startup_code_min/_max | 8               | 8 throughout                        | tt, ss_cold, ff_cold                 | extracted core |
| logic_bench           | at most 0       | 0 failures of 494 checks            | Icarus, no corner                    | RTL            |
| logic_reset           | at most 0       | 0 unknown outputs                   | Icarus, no corner                    | RTL            |
| core_turnoff          | -3 to 10 mA     | -0.37 to 1.92 mA                    | tt, ss_hot, ff_cold, 5 mA            | extracted core |

The 1.8 V stress figure of the stage leaves out the inner nets of the extracted core, which are
judged in the block testbenches of loizcd_azcd and loizcd_vxneg on the schematic. That gap stands
in signoff/pending as `core-inner-stress`. The stage and start-up testbenches still clock the
sequencer from an ideal gated ring, because the stage's own oscillator is not in the stage yet. The
rows of the model and the flow were not measured in this run, because those parts are not built.
Three planted faults were caught in the same run: the driver's wait net of the wrong polarity failed
dead_time_hl, the missing contact in the core failed its LVS, and the swapped code steps failed
logic_bench. The same run also printed the figures below, which no row
judges.

| Figure                          | tt            | ss_hot        | ss_cold       | ff_cold       |
|---------------------------------|---------------|---------------|---------------|---------------|
| code_final                      | 9             | 11            | 11            | 7             |
| timeouts                        | 0             | 0             | 0             | 0             |
| eff_pct at 0.5 mA, 2.2 / 3.3 V  | 92.3 / 90.8 % | 91.5 / 90.4 % | 92.3 / 89.4 % | 93.0 / 90.0 % |
| eff_pct at 1 mA, 2.2 / 3.3 V    | 92.7 / 91.3 % | 91.7 / 90.8 % | 92.8 / 91.2 % | 93.6 / 92.0 % |

Over the 30 mismatch samples at tt, 5 mA the code settled between 5 and 13, and over the 10 samples
at ff_cold, 3.3 V, 1 mA between 5 and 11. No row judges the code of a mismatch sample.

Light-load efficiency rose from 75.5 % to 92.3 % at tt, 2.2 V, 0.5 mA once the peak-current
comparator stopped draining VOUT through VX between pulses. The loss breakdown is in the design
review (`make losses`).

The whole `.ci/run` took 22.2 minutes of wall time and 148 CPU-minutes of user time (8855 s, with
105 s of system time) on 8 cores (`/usr/bin/time -v`), within the aim of 30 minutes and the budget
of 200 CPU-minutes.

![Offset code per pulse](doc/code_convergence.png)

The plot shows the code per pulse at tt, 3.3 V, 5 mA from the reset code and from both ends of the
code, taken from the stage runs at tt, 3.3 V, 5 mA of the CI run of commit 67e6137 (extracted
core, with the same sequencer behaviour in normal pulses), and drawn by scripts/plot_code.tcl, which `make plots` runs on the runs of `signoff sim
signoff/loizcd.toml stage --corner tt --at vbat=3.3 --at iload=5e-3 --samples 0`.

![Drawn core](doc/core_layout.png)

The drawn core (loizcd_azcd with loizcd_vxneg) measures 220 by 120 um. The IDAC units and the load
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
| layout/core.tcl               | Magic drawing of the AZCD core from the kit's generators        |
| layout/extract.tcl            | flat extraction of the core with parallel fingers merged        |
| benches/stage.sp              | stage testbench, the deck of every transistor row               |
| benches/stage_fixture.spice   | stage on its board with supplies and the co-simulated sequencer |
| benches/idle.sp               | stage at rest, current drawn through VX                         |
| benches/startup.sp            | stage from VOUT = 0, the first 30 pulses                        |
| benches/logic/                | sequencer testbench and reset test, Icarus                      |
| benches/logic.tcl             | runs both and prints their figures, `make logic`                |
| benches/stage_post.tcl        | efficiency and rail current with the logic power estimate       |
| benches/cosim/pfm_cosim.sv    | d_cosim wrapper: activity log, pulse count, start code          |
| benches/blocks/               | block testbenches, run by `make bench-NAME CORNER=tt`           |
| scripts/loss_breakdown.tcl    | stage losses by block, `make losses`                            |
| scripts/logic_bench.tcl       | figures of the sequencer testbenches                            |
| signoff/                      | sign-off configurations, locked limits and pending list         |
| tests/                        | unit tests, test cases and planted faults                       |
| doc/                          | datasheet, design review, failure log and pictures              |
