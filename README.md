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
  │         ──► damp   loizcd_damp  VX to VOUT through 600 ohm between pulses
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

Every figure below comes from the schematic (transistor-level blocks with estimated wire loads, no
extracted layout) in one run of `.ci/run` in a fresh clone on 2026-12-21, whose `signoff run
signoff/loizcd.toml` ended `SIGNOFF OPEN`. The corners are tt (3.0 V), ss_hot (85 C), ss_cold
(-40 C) and ff_cold (-40 C), each at the VBAT ends named in the row.

| Row                  | Limit           | Measured (least to greatest)       | Points                               |
|----------------------|-----------------|------------------------------------|--------------------------------------|
| function_tt          | -3 to 10 mA     | -0.67 to 0.72 mA                   | tt, 5 mA                             |
| function             | -3 to 10 mA     | -0.67 to 1.96 mA                   | 5 mA, every corner                   |
| turnoff              | -3 to 10 mA     | -1.67 to 1.83 mA                   | 2.2 and 3.3 V, 1 and 10 mA, corners  |
| turnoff_sigma        | at most 5 mA    | 1.69 mA (30 mismatch samples)      | tt, 5 mA                             |
| vout_mean            | 1.66 to 1.74 V  | 1.6997 to 1.7006 V                 | 2.2 and 3.3 V, 0.5 and 10 mA         |
| efficiency           | at least 78 %   | 90.3 to 92.4 %                     | 2.2 and 3.3 V, 5 mA, corners         |
| rail_current         | at most 40 uA   | 6.4 to 7.5 uA                      | tt, 2.2 and 3.3 V, 1 mA              |
| reverse_current      | at least -1 mA  | -1.67 mA, missed (stretch)         | ff_cold, 3.3 V, 1 mA                 |
| turnoff_from_code0   | -3 to 10 mA     | -0.82 to 0.95 mA                   | tt, 3.3 V, 5 mA, started at code 0   |
| turnoff_from_code15  | -3 to 10 mA     | -0.94 to 0.95 mA                   | tt, 3.3 V, 5 mA, started at code 15  |
| regulating           | at least 1      | 1 at every point                   | 2.2 and 3.3 V, 0.5 and 10 mA         |

The rows of the model, the logic testbench and the flow are not measured, because those parts are
not built yet. They stand in signoff/pending with the drawn core and the planted faults. The same
run also printed the figures below, which no row judges.

| Figure      | tt              | ss_hot          | ss_cold         | ff_cold         |
|-------------|-----------------|-----------------|-----------------|-----------------|
| code_final  | 1 (2 once)      | 3               | 3               | 1               |
| timeouts    | 0               | 0               | 0               | 0               |
| vmax_lv_v   | 2.42 V          | 2.24 V          | 2.24 V          | 2.60 V          |
| eff_pct at 0.5 mA, 2.2 / 3.3 V | 75.5 / 84.4 % | 75.4 / 82.9 % | 80.2 / 88.0 % | 75.7 / 86.1 % |

`vmax_lv_v`, the largest voltage across any 1.8 V device, is above the plan's 1.95 V at every
corner. The enable one-shot node of `loizcd_ipk` is kicked to -0.6 V when EN falls, and logic stack
nodes overshoot by about 0.2 V. In the mismatch run the code settled at 0 in four of 30 samples,
where the turn-off current stayed between 1.9 and 7.2 mA, because the 2.5 mA floor of the IDAC
then lies above the trip current that the loop asks for.

Run time is the main cost. The stage point at ss_hot, 2.2 V, 1 mA took 11.8 CPU-minutes in a corner
run made while designing (`signoff sim signoff/loizcd.toml stage --corner ss_hot --samples 0 -j 3`),
against a budget of 8, because every pulse and the damped VX ring after it need timesteps near
0.2 ns. The whole `.ci/run` took 52 minutes of wall time on 8 cores (65 stage simulations), against
an aim of 30 and a limit of 120.

![Offset code per pulse](doc/code_convergence.png)

The plot shows the code per pulse at tt, 3.3 V, 5 mA from the reset code and from both ends of the
code, taken from the stage runs of `signoff sim signoff/loizcd.toml stage --corner tt --at vbat=3.3
--at iload=5e-3 --samples 0` on the schematic, and drawn by `make plots`.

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
| benches/stage_post.tcl        | efficiency and rail current with the logic power estimate       |
| benches/cosim/pfm_cosim.sv    | d_cosim wrapper: clock, activity log, pulse count               |
| benches/blocks/               | block testbenches, run by `make bench-NAME CORNER=tt`           |
| scripts/loss_breakdown.tcl    | stage losses by block, `make losses`                            |
| signoff/                      | sign-off configurations, locked limits and pending list         |
| tests/                        | unit tests, test cases and planted faults                       |
| doc/                          | datasheet, design review, failure log and pictures              |
