* ------------------------------------------------------------------------------
* loizcd_vxneg.spice  VX below ground and VX high detectors
* ------------------------------------------------------------------------------

.subckt loizcd_vxneg VX EN LSG VXN VXH IB VDD18 VSS PGND

* Every NMOS body and resistor body sits on VSS, the one substrate net of the
* core, and PGND is a source net only. With the bodies on PGND its package
* bounce put up to 2.19 V across the 1.8 V devices at ff_cold.

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* Every PMOS mirror is built from 0.5/4 units of 0.5 uA. Thick PMOS matching
* follows length far more than area here: 0.42/0.5 pairs drew 56 % current
* sigma at ss_cold and 0.5/4 pairs 5 %, with little gate to slow the start.
xbias           IB           IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.5  l=4   nf=1 ad=0.145 as=0.145 pd=1.58   ps=1.58   mult=2 m=2

* 1 uA, a quarter into the reference diode and three quarters into the shift
xref_load       ref_gate     IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.5  l=4   nf=1 ad=0.145 as=0.145 pd=1.58   ps=1.58   mult=2 m=2

* ------------------------------------------------------------------------------
* threshold reference
* ------------------------------------------------------------------------------

* Diode on PGND at the current density of the VX input. The shift sink is
* three of its units, so a mismatch between them moves the shift current by
* a quarter of it.
xref_diode      ref_gate     ref_gate     PGND         VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1    l=4   nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xshift_sink     input_gate   ref_gate     PGND         VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1    l=4   nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58   mult=3 m=3

* 0.75 uA through 236 kohm drops 177 mV, which sets the VXN threshold near
* -150 mV once the input's body effect is counted
xshift          ref_gate     input_gate   VSS          sky130_fd_pr__res_high_po w=0.35 l=254

* ------------------------------------------------------------------------------
* VX below ground
* ------------------------------------------------------------------------------

* Common gate with its source on VX, so it carries the 2 uA load once VX is
* 150 mV below PGND. Short, because its gate charge kicks input_gate on
* every VX edge. A dip discharges low_drain at once, and the load, sized
* for the drawn wiring on low_drain, recharges it within 15 ns of VX
* returning.
xlow_input      low_drain    input_gate   VX           VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=2    l=1   nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
xlow_load       low_drain    IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.5  l=4   nf=1 ad=0.145 as=0.145 pd=1.58   ps=1.58   mult=4 m=4

* keeps low_drain high while disabled
xlow_reset      low_drain    EN           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

* Holds low_drain high while the low-side switch conducts, so that VXN reads
* no current during the low side and starts clear when it ends. It pulls
* only while low_drain sits a threshold below LSG, so it lets go early in
* the LSG fall, before the switch opens. With LSG low it also clamps
* low_drain about a threshold below VSS.
xlow_hold       VDD18        LSG          low_drain    VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* Thick because low_drain follows VX down to -0.7 V. The strong NMOS sets
* the trip near 0.7 V, so the load recharges low_drain less far after a dip.
xlow_inv_n      low_flag     low_drain    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xlow_inv_p      low_flag     low_drain    VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* VX high
* ------------------------------------------------------------------------------

* gate on VX, 1 uA at about 1 V of VX
xhigh_input     high_drain   VX           high_source  VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1.26 l=2   nf=1 ad=0.37  as=0.37  pd=3.1    ps=3.1

* Footer cuts the input while disabled, because VX rests at VOUT between
* pulses. Thick, since high_source follows VX up when it is off.
xhigh_footer    high_source  EN           VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

xhigh_load      high_drain   IB           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.5  l=4   nf=1 ad=0.145 as=0.145 pd=1.58   ps=1.58   mult=2 m=2

* VX edges couple through the input channel and swing high_drain from about
* -0.7 V to 2.3 V, so every device on it is thick.
xhigh_reset     high_drain   EN           VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xhigh_inv_n     high_flag    high_drain   VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xhigh_inv_p     high_flag    high_drain   VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=3    l=0.5 nf=1 ad=0.87  as=0.87  pd=6.58   ps=6.58

* About 12 fF slows the high_drain edges that couple through the inverter.
xhigh_filter    high_flag    VSS          sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ------------------------------------------------------------------------------
* outputs, low while disabled
* ------------------------------------------------------------------------------

* The flag devices of each NAND are thick, so no 1.8 V device sees a flag,
* and the flag device sits on top, so the stack node reaches only the thin
* EN device below it. With a thin flag device at the bottom, the flag fell
* after EN had opened the top device, and its channel charge pulled the
* isolated stack node 0.16 V below VSS while the output sat at VDD18. The
* stack node may still swing below VSS or up to VDD18 less a threshold, but
* that voltage falls across the thick device alone.

* The thick flag devices couple each flag edge into the output node, the gate
* of the thin inverter, and a flag rising in 0.1 ns pushed it 0.1 V above
* VDD18. About 12 fF and the wider inverter hold that to 30 mV.
xvxn_nand_n1    vxn_b        low_flag     vxn_stack    VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xvxn_nand_n2    vxn_stack    EN           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxn_nand_p1    vxn_b        low_flag     VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xvxn_nand_p2    vxn_b        EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42
xvxn_filter     vxn_b        VSS          sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xvxn_n          VXN          vxn_b        VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58   ps=4.58
xvxn_p          VXN          vxn_b        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=4    l=0.15 nf=1 ad=1.16 as=1.16  pd=8.58   ps=8.58

xvxh_nand_n1    vxh_b        high_flag    vxh_stack    VSS    sky130_fd_pr__nfet_g5v0d10v5
+ w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xvxh_nand_n2    vxh_stack    EN           VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58   ps=2.58
xvxh_nand_p1    vxh_b        high_flag    VDD18        VDD18  sky130_fd_pr__pfet_g5v0d10v5
+ w=0.42 l=0.5 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
xvxh_nand_p2    vxh_b        EN           VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 nf=1 ad=0.12 as=0.12  pd=1.42   ps=1.42
xvxh_filter     vxh_b        VSS          sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xvxh_n          VXH          vxh_b        VSS          VSS    sky130_fd_pr__nfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58   ps=4.58
xvxh_p          VXH          vxh_b        VDD18        VDD18  sky130_fd_pr__pfet_01v8
+ w=4    l=0.15 nf=1 ad=1.16 as=1.16  pd=8.58   ps=8.58

.ends loizcd_vxneg
