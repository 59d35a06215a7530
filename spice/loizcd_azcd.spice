* ------------------------------------------------------------------------------
* loizcd_azcd.spice  adaptive zero-current detector with bipolar offset
* ------------------------------------------------------------------------------

.subckt loizcd_azcd VX LSG PGND EN C0 C1 C2 C3 ZC IB VDD18 VSS

* Every NMOS body and resistor body sits on PGND, the one substrate net of the
* core, and VSS is a source net only.

* ------------------------------------------------------------------------------
* bias and standby trickle
* ------------------------------------------------------------------------------

* 1 uA reference diode, always biased
* Every mirror below is built from the same 0.42/2 um finger, because the kit's
* width bins break W-ratioed mirrors, and L 2 keeps the load and IDAC fingers
* in strong inversion for matching. Each enable switch has one 2 um finger per
* mirror finger, and the diode has an always-on twin, so the drops match.
xbias_switch        bias_top       VSS            VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=2 m=2
xbias               IB             IB             bias_top       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=2 m=2

* The switched sources of the IDAC and loads kick the bias line at every
* enable, and a 1 uA diode needs hundreds of ns to pull it back.
xbias_decap_a       IB             VDD18          sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbias_decap_b       IB             VDD18          sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* about 0.1 uA into each common-gate drain, equal so that they add no offset
xtrickle_ref        gate           IB             VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=8    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xtrickle_sense      out1           IB             VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=8    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* enable and code decode
* ------------------------------------------------------------------------------

xen_inv_n           en_b           EN             VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xen_inv_p           en_b           EN             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* select0 to select3 are active low: EN and the code bit. The code steps
* while EN is low, so a keeper holds each stack node at VSS then. A floating
* stack node was kicked 0.3 V below VSS by the falling code bit.
xselect0_n1         select0        EN             select0_stack  PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect0_n2         select0_stack  C0             VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect0_keep       select0_stack  en_b           VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xselect0_p1         select0        EN             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect0_p2         select0        C0             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

xselect1_n1         select1        EN             select1_stack  PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect1_n2         select1_stack  C1             VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect1_keep       select1_stack  en_b           VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xselect1_p1         select1        EN             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect1_p2         select1        C1             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

xselect2_n1         select2        EN             select2_stack  PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect2_n2         select2_stack  C2             VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect2_keep       select2_stack  en_b           VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xselect2_p1         select2        EN             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect2_p2         select2        C2             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

xselect3_n1         select3        EN             select3_stack  PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect3_n2         select3_stack  C3             VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect3_keep       select3_stack  en_b           VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xselect3_p1         select3        EN             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xselect3_p2         select3        C3             VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* low-side replicas and their stand-ins
* ------------------------------------------------------------------------------

* one 10 um finger of the 2 mm switch, 200 x its Ron
xreplica_sense      sense          LSG            VX             PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10    l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xreplica_ref        ref            LSG            PGND           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10    l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

* While LSG is low the replicas are open and the loads would pull both
* inputs up. The stand-ins hold them near PGND instead, the sense side about
* 24 times stiffer than the reference side, so the first stage rests biased
* and on the no-trip side until the replicas take over.
xstandin_sense      sense          stand_in       PGND           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10    l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  mult=6 m=6
xstandin_ref        ref            stand_in       PGND           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10    l=2    nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* common-gate input pair
* ------------------------------------------------------------------------------

* switched supply of both loads
xload_switch        load_supply    en_b           VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=56 m=56

* 14 uA each, thick because out1 follows VX in the dead time
xload_ref           gate           IB             load_supply    VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=28 m=28
xload_sense         out1           IB             load_supply    VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=28 m=28

* Wide for weak inversion, where the load mismatch enters at its least,
* and 90 um2 each for about 1.2 mV of offset between them.
xinput_ref          gate           gate           ref            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10    l=1    nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  mult=9 m=9
xinput_sense        out1           gate           sense          PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10    l=1    nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  mult=9 m=9

* The resistor from out1 to the diode node sets the first-stage gain and
* its time constant. It carries no current at balance, so it adds no offset.
xgain_set           out1           gate           PGND           sky130_fd_pr__res_high_po w=0.35 l=40

* The enable edge lifts the diode node about 0.3 V through this capacitor,
* past its operating point. The diode then discharges the excess within a
* nanosecond, whereas the 14 uA load alone would need about 7 ns to charge
* the pair's gates from the trickle level. An unsettled diode node errs on
* the no-trip side.
xkick_n             kick           en_b           VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xkick_p             kick           en_b           VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgate_kick          kick           gate           sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ------------------------------------------------------------------------------
* bipolar offset current DAC
* ------------------------------------------------------------------------------

* 2 uA into the reference replica sets code 0 near -1 mA. The loop settles
* at codes 7 to 10 over the corners (stage runs on the schematic), which
* leaves 3 sigma of offset and one code at each end inside the span.
xfloor_switch       dac_floor      en_b           VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=4 m=4
xfloor              ref            IB             dac_floor      VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=4 m=4

* code units, 6.5 uA each, one switch per unit
xbit0_switch        dac_bit0       select0        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit0_unit          sense          IB             dac_bit0       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13

xbit1_switch_a      dac_bit1       select1        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit1_switch_b      dac_bit1       select1        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit1_unit_a        sense          IB             dac_bit1       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit1_unit_b        sense          IB             dac_bit1       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13

xbit2_switch_a      dac_bit2       select2        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit2_switch_b      dac_bit2       select2        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit2_switch_c      dac_bit2       select2        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit2_switch_d      dac_bit2       select2        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit2_unit_a        sense          IB             dac_bit2       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit2_unit_b        sense          IB             dac_bit2       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit2_unit_c        sense          IB             dac_bit2       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit2_unit_d        sense          IB             dac_bit2       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13

xbit3_switch_a      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_b      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_c      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_d      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_e      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_f      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_g      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_switch_h      dac_bit3       select3        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13
xbit3_unit_a        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_b        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_c        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_d        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_e        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_f        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_g        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13
xbit3_unit_h        sense          IB             dac_bit3       VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=13 m=13

* ------------------------------------------------------------------------------
* second gain stage
* ------------------------------------------------------------------------------

* thick pair because out1 follows VX, about 8 uA a side
xgain_in            out2           out1           tail           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=21    l=0.5  nf=1 ad=6.09   as=6.09   pd=42.58  ps=42.58
xgain_ref           mirror         gate           tail           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=21    l=0.5  nf=1 ad=6.09   as=6.09   pd=42.58  ps=42.58
xgain_diode         mirror         mirror         VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgain_load          out2           mirror         VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* The third stage copies the mirror diode and xgain_ref, so it balances
* where out2 equals the mirror node and no inverter threshold enters the
* trip point. Its source is on VSS, so no path runs from the out2 pull-up
* through the floating tail to the compare reset in standby.
xcompare_up         compare        out2           VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcompare_down       compare        gate           VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10.5  l=0.5  nf=1 ad=3.045  as=3.045  pd=21.58  ps=21.58

xtail_switch        tail           EN             VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* Holds out2 high until ready, not just until EN. The mirror diode is
* unbiased in standby, so xgain_in would pull out2 low before the mirror
* turns on.
xgain_reset         out2           ready          VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* ready flag
* ------------------------------------------------------------------------------

* about 2.5 uA into 8 fF and the inverter gates sets the mask
xready_switch       ready_top      en_b           VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=5 m=5
xready_source       ready_ramp     IB             ready_top      VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   mult=5 m=5
xready_cap          ready_ramp     VSS            sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* Weak on purpose, so that the disable edge ramps ready down over about a
* nanosecond. A hard reset kicked ready_b, zc_b and ZC up to 0.2 V past the
* rails through the gates that follow.
xready_reset        ready_ramp     en_b           VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=1    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42

* Also held while LSG is low, so the mask counts from the later of EN and
* LSG, and the stand-ins have handed over to the replicas before it ends.
xready_hold         ready_ramp     lsg_low        VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42  l=0.5  nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42

xready_inv1_n       ready_b        ready_ramp     VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xready_inv1_p       ready_b        ready_ramp     VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
* 8 fF on ready_b and ready holds the disable edges within the rails
xready_b_filter     ready_b        VSS            sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xready_inv2_n       ready          ready_b        VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xready_inv2_p       ready          ready_b        VDD18          VDD18  sky130_fd_pr__pfet_01v8
+ w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xready_filter       ready          VSS            sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------------------------
* low-side gate qualifier
* ------------------------------------------------------------------------------

* LSG swings to VBAT, so both devices are thick. The weak pull-down delays
* ls_on until the replicas conduct, and the strong pull-up drops it at once.
xlsg_up             lsg_low        LSG            VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xlsg_down           lsg_low        LSG            VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42  l=2    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42

* The 3.3 V LSG edge couples into lsg_low through both overlaps and lifts it
* past VDD18. About 12 fF holds the bump to a few tens of mV.
xlsg_filter         lsg_low        VSS            sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* thick, since lsg_low can still sit a little above VDD18
xls_on_n            ls_on          lsg_low        VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42  l=0.5  nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
xls_on_p            ls_on          lsg_low        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* stand-in drive, one gate after ls_on so that the replicas conduct first
xstandin_inv_n      stand_in       ls_on          VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xstandin_inv_p      stand_in       ls_on          VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=4     l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* output
* ------------------------------------------------------------------------------

* Holds compare low until ready, in standby too, so compare never floats.
xcompare_reset      compare        ready_b        VSS            PGND   sky130_fd_pr__nfet_01v8
+ w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42

* ZC needs compare, ready and ls_on. Thick devices, because the stack nodes
* float between edges and ls_on is kicked past VDD18 when LSG falls.
xmask_n1            zc_b           compare        mask_stack1    PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmask_n2            mask_stack1    ready          mask_stack2    PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmask_n3            mask_stack2    ls_on          VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmask_p1            zc_b           compare        VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmask_p2            zc_b           ready          VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmask_p3            zc_b           ls_on          VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* About 12 fF on zc_b and a thick output stage, because the NAND's channel
* charge kicks zc_b 0.2 V below VSS when EN falls. The filter keeps the
* kick off ZC, which drives a buf_2 input and about 20 fF of wire.
xzc_filter          zc_b           VSS            sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xzc_n               ZC             zc_b           VSS            PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xzc_p               ZC             zc_b           VDD18          VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=4     l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends loizcd_azcd
