* ------------------------------------------------------------------------------
* loizcd_bias.spice  IBIAS mirrors with gated branches
* ------------------------------------------------------------------------------

.subckt loizcd_bias IBIAS EN_VXNEG EN_IPK EN_OSC IB_SET IB_AZCD IB_VXNEG IB_IPK IB_OSC
+ VDD18 VSS

* ------------------------------------------------------------------------------
* reference
* ------------------------------------------------------------------------------

* weak inversion at 1 uA keeps the outputs saturated down to 0.2 V,
* where the set comparator's tail sits
xdiode    IBIAS     IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* always-on branches
* ------------------------------------------------------------------------------

xset      IB_SET    IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xazcd     IB_AZCD   IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* gated branches
* ------------------------------------------------------------------------------

* switched in the drain so that the mirror gate never moves and the
* branch starts at once
xvxneg    vxnegsrc  IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xvxnegsw  IB_VXNEG  EN_VXNEG  vxnegsrc VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* IB_IPK sits near VBAT - 1 V, so its switch is thick-oxide and shields
* the 1.8 V mirror below it
xipk      ipksrc    IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xipksw    IB_IPK    EN_IPK    ipksrc   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* two units, so that the oscillator's own mirror gates slew at 2 uA when it
* starts
xosca     oscsrc    IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xoscb     oscsrc    IBIAS     VSS      VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xoscsw    IB_OSC    EN_OSC    oscsrc   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends loizcd_bias
