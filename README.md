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

`make setup` installs the Debian packages that the flow uses (make, tcl and gnuplot for the plots). The machine must
also provide ngspice 45 with its XSPICE code models and Icarus Verilog libraries, Icarus Verilog,
the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failing item is listed in signoff/pending.

## 3. Results

RESULTS_TABLE

## 4. Files

The sources are listed below.

| Path                        | Contents                                                      |
|-----------------------------|---------------------------------------------------------------|
| spice/                      | one hand-written subcircuit per block, and the stage          |
| rtl/pfm_seq.sv              | PFM sequencer, synthesisable SystemVerilog                    |
| benches/stage.sp            | stage testbench, the deck of every transistor row             |
| benches/stage_post.tcl      | efficiency and rail current with the logic power estimate     |
| benches/cosim/pfm_cosim.sv  | d_cosim wrapper: clock, activity log, pulse count             |
| benches/blocks/             | block testbenches, run by `make bench-NAME CORNER=tt`         |
| signoff/                    | sign-off configuration, locked limits and pending list        |
| tests/                      | unit tests of the project's own measurements, and test cases  |
| doc/                        | design review and failure log                                 |
