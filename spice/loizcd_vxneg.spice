* ------------------------------------------------------------------------------
* loizcd_vxneg.spice  VX below ground and VX high detectors
* ------------------------------------------------------------------------------

.subckt loizcd_vxneg VX EN VXN VXH IB VDD18 VSS PGND

* Every NMOS body and resistor body sits on PGND, the one substrate net of the
* core, and VSS is a source net only.

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* 1 uA from IB only while enabled, mirrored in 0.42 um fingers of 0.5 uA
xbias           IB           IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42   mult=2 m=2

* 1 uA, half into the reference diode and half into the level shift
xref_load       ref_gate     IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42   mult=2 m=2

* ------------------------------------------------------------------------------
* threshold reference
* ------------------------------------------------------------------------------

* diode on PGND, the same device as the VX input
xref_diode      ref_gate     ref_gate     PGND         PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2    l=1   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

* 0.5 uA through 370 kohm drops 185 mV, which sets the VXN threshold near
* -150 mV once the input's body effect and drain bias are counted
xshift          ref_gate     input_gate   PGND         sky130_fd_pr__res_high_po w=0.35 l=370
xshift_sink     input_gate   ref_gate     PGND         PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2    l=1   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* VX below ground
* ------------------------------------------------------------------------------

* Common gate with its source on VX, so it carries the load current once VX
* is 150 mV below PGND. A dip discharges low_drain at once and the 0.5 uA
* load recharges it slowly, which stretches short dips for the latch.
xlow_input      low_drain    input_gate   VX           PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2    l=1   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
xlow_load       low_drain    IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

* keeps low_drain high while disabled
xlow_reset      low_drain    EN           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

* thick because low_drain follows VX down to -0.8 V
xlow_inv_n      low_flag     low_drain    VSS          PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xlow_inv_p      low_flag     low_drain    VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* VX high
* ------------------------------------------------------------------------------

* gate on VX, 1 uA at about 1 V of VX
xhigh_input     high_drain   VX           high_source  PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=1.26 l=2   nf=1 ad=0.37  as=0.37  pd=3.1    ps=3.1

* Footer cuts the input while disabled, because VX rests at VOUT between
* pulses. Thick, since high_source follows VX up when it is off.
xhigh_footer    high_source  EN           VSS          PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

xhigh_load      high_drain   IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42   mult=2 m=2

* VX edges couple through the input channel and swing high_drain from about
* -0.7 V to 2.3 V, so every device on it is thick.
xhigh_reset     high_drain   EN           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xhigh_inv_n     high_flag    high_drain   VSS          PGND   sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xhigh_inv_p     high_flag    high_drain   VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=3    l=0.5 nf=1 ad=0.87  as=0.87  pd=6.58   ps=6.58

* About 12 fF keeps the high_drain edges, coupled through the inverter, off
* the 1.8 V gates that follow.
xhigh_filter    high_flag    VSS          sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ------------------------------------------------------------------------------
* outputs, low while disabled
* ------------------------------------------------------------------------------

* EN sits at the top of each stack. With EN at the bottom, its falling edge
* kicked the stack node 0.2 V below VSS while the output rose to VDD18.

xvxn_nand_n1    vxn_b        EN           vxn_stack      PGND   sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxn_nand_n2    vxn_stack      low_flag     VSS          PGND   sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxn_nand_p1    vxn_b        low_flag     VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98
xvxn_nand_p2    vxn_b        EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98
xvxn_n          VXN          vxn_b        VSS          PGND   sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxn_p          VXN          vxn_b        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58   ps=4.58

xvxh_nand_n1    vxh_b        EN           vxh_stack      PGND   sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxh_nand_n2    vxh_stack      high_flag    VSS          PGND   sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxh_nand_p1    vxh_b        high_flag    VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98
xvxh_nand_p2    vxh_b        EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.7  l=0.15 nf=1 ad=0.2  as=0.2   pd=1.98   ps=1.98
xvxh_n          VXH          vxh_b        VSS          PGND   sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxh_p          VXH          vxh_b        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58   ps=4.58

.ends loizcd_vxneg
