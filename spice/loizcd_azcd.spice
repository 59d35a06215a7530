* ------------------------------------------------------------------------------
* loizcd_azcd.spice  adaptive zero-current detector with 4-bit offset
* ------------------------------------------------------------------------------

.subckt loizcd_azcd VX LSG PGND EN C0 C1 C2 C3 ZC IB VDD18 VSS

* ------------------------------------------------------------------------------
* bias and standby trickle
* ------------------------------------------------------------------------------

* 1 uA reference diode, always biased
* Every mirror below is built from the same 0.42 um finger, because the kit's
* width bins break W-ratioed mirrors. Each enable switch has one 2 um finger
* per mirror finger, and the diode has an always-on twin, so that the switch
* drops match. A few mV of unmatched drop moves these mirrors by tens of %.
xbias_switch    bias_top     VSS          VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=2 m=2
xbias           IB           IB           bias_top     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=2 m=2

* The bias line is decoupled to VDD18 because the switched sources of the
* IDAC and loads kick it at every enable, and a 1 uA diode needs hundreds of
* ns to pull it back. The small fingers keep that gate charge low as well.
xbias_decap_a   IB           VDD18        sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbias_decap_b   IB           VDD18        sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* about 0.1 uA into each common-gate drain, equal so that they add no offset
xtrickle_ref    gate         IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=1   nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xtrickle_sense  out1         IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=1   nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* enable and code decode
* ------------------------------------------------------------------------------

xen_inv_n       en_b         EN           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xen_inv_p       en_b         EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58   ps=4.58

* select0 to select3 are active low: EN and the code bit
xselect0_n1        select0      EN           select0_stack     VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect0_n2        select0_stack     C0           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect0_p1        select0      EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect0_p2        select0      C0           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

xselect1_n1        select1      EN           select1_stack     VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect1_n2        select1_stack     C1           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect1_p1        select1      EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect1_p2        select1      C1           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

xselect2_n1        select2      EN           select2_stack     VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect2_n2        select2_stack     C2           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect2_p1        select2      EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect2_p2        select2      C2           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

xselect3_n1        select3      EN           select3_stack     VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect3_n2        select3_stack     C3           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect3_p1        select3      EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xselect3_p2        select3      C3           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* low-side replicas
* ------------------------------------------------------------------------------

* one 10 um finger of the 2 mm switch, 200 x its Ron
xreplica_sense      sense        LSG          VX           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10   l=0.5 nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58
xreplica_ref        ref          LSG          PGND         PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=10   l=0.5 nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* common-gate input pair
* ------------------------------------------------------------------------------

* switched supply of both loads
xload_switch    load_supply  en_b         VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=60 m=60

* about 14 uA each, thick because out1 follows VX in the dead time
xload_ref       gate         IB           load_supply  VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=30 m=30
xload_sense     out1         IB           load_supply  VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=30 m=30

* wide for gm in moderate inversion at 14 uA
xinput_ref         gate         gate         ref          PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=20   l=1   nf=1 ad=5.8   as=5.8   pd=40.58  ps=40.58
xinput_sense       out1         gate         sense        PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=20   l=1   nf=1 ad=5.8   as=5.8   pd=40.58  ps=40.58

* About 61 kohm from out1 to the diode node sets the first-stage gain near 8
* and its time constant near 1.3 ns. It carries no current at balance, so it
* adds no offset, and it keeps out1 off the rail far from the trip.
xgain_set       out1         gate         VSS          sky130_fd_pr__res_high_po w=0.35 l=60

* ------------------------------------------------------------------------------
* offset current DAC into the sense node
* ------------------------------------------------------------------------------

* floor unit, 12.5 uA
xfloor_switch   dac_floor    en_b         VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=22 m=22
xfloor          sense        IB           dac_floor    VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=22 m=22

* code units, 7.5 uA each, one switch per unit
xbit0_switch    dac_bit0     select0      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit0_unit      sense        IB           dac_bit0     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13

xbit1_switch_a  dac_bit1     select1      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit1_switch_b  dac_bit1     select1      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit1_unit_a    sense        IB           dac_bit1     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit1_unit_b    sense        IB           dac_bit1     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13

xbit2_switch_a  dac_bit2     select2      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit2_switch_b  dac_bit2     select2      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit2_switch_c  dac_bit2     select2      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit2_switch_d  dac_bit2     select2      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit2_unit_a    sense        IB           dac_bit2     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit2_unit_b    sense        IB           dac_bit2     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit2_unit_c    sense        IB           dac_bit2     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit2_unit_d    sense        IB           dac_bit2     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13

xbit3_switch_a  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_b  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_c  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_d  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_e  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_f  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_g  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_switch_h  dac_bit3     select3      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=13 m=13
xbit3_unit_a    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_b    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_c    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_d    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_e    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_f    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_g    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13
xbit3_unit_h    sense        IB           dac_bit3     VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=13 m=13

* ------------------------------------------------------------------------------
* second gain stage
* ------------------------------------------------------------------------------

* thick pair because out1 follows VX, about 5 uA a side
xgain_in        out2         out1         tail         VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=4    l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
xgain_ref       mirror       gate         tail         VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=4    l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
xgain_diode     mirror       mirror       VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
xgain_load      out2         mirror       VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

* The third stage copies the mirror diode and xgain_ref, so it balances
* exactly where out2 equals the mirror node and no inverter threshold enters
* the trip point.
xcompare_up         compare          out2         VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
xcompare_down       compare          gate         tail         VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=4    l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58

xtail_switch    tail         EN           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=4    l=0.15 nf=1 ad=1.16 as=1.16  pd=8.58   ps=8.58

* Holds out2 high until ready, not just until EN. The mirror diode is
* unbiased in standby, so xgain_in would pull out2 low before the mirror
* turns on. The pull-up outruns xgain_in for the few ns before ready.
xgain_reset     out2         ready        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* ready flag
* ------------------------------------------------------------------------------

* about 2 uA into 8 fF and the inverter gates sets the mask near 6 ns
xready_switch   ready_top    en_b         VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58 mult=4 m=4
xready_source   ready_ramp   IB           ready_top    VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42 mult=4 m=4
xready_cap      ready_ramp   VSS          sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xready_reset    ready_ramp   en_b         VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

* Also held while LSG is low, so the mask counts from the later of EN and
* LSG. Enabled in a dead time, the sense and reference nodes float up with
* the replicas off, and the comparator needs a few ns after LSG rises.
xready_hold     ready_ramp   lsg_low      VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

xready_inv1_n   ready_b      ready_ramp   VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42
xready_inv1_p   ready_b      ready_ramp   VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42
xready_inv2_n   ready        ready_b      VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42
xready_inv2_p   ready        ready_b      VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* low-side gate qualifier
* ------------------------------------------------------------------------------

* LSG swings to VBAT, so both devices are thick. The weak pull-down delays
* ls_on until the replicas conduct, and the strong pull-up drops it at once.
xlsg_up         lsg_low      LSG          VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
xlsg_down       lsg_low      LSG          VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42 l=2   nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

* The 3.3 V LSG edge couples into lsg_low through both overlaps and lifts it
* past VDD18. About 12 fF holds the bump to a few tens of mV.
xlsg_filter     lsg_low      VSS          sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* thick, since lsg_low can still sit a little above VDD18
xls_on_n        ls_on        lsg_low      VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xls_on_p        ls_on        lsg_low      VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* output
* ------------------------------------------------------------------------------

* Holds compare low until ready, only while EN is high. In standby the tail
* floats, and with VX at VOUT the first-stage output turns xgain_in on, so an
* ungated reset would draw about 100 uA from xgain_reset through the tail.
xcompare_reset      compare          ready_b      reset_stack  VSS    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42
xcompare_reset_en   reset_stack      EN           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42

* ZC needs compare, ready and ls_on
xmask_n1        zc_b         compare          mask_stack1    VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmask_n2        mask_stack1    ready        mask_stack2    VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmask_n3        mask_stack2    ls_on        VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmask_p1        zc_b         compare          VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98
xmask_p2        zc_b         ready        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98
xmask_p3        zc_b         ls_on        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98

* drives a buf_2 input and about 20 fF of wire
xzc_n           ZC           zc_b         VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xzc_p           ZC           zc_b         VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58   ps=4.58

.ends loizcd_azcd
