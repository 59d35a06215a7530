* ------------------------------------------------------------------------------
* loizcd_ipk.spice  high-side peak-current comparator
* ------------------------------------------------------------------------------

.subckt loizcd_ipk VX HSG VBAT EN IPK IB VDD18 VSS PGND

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* 1 uA reference, small so that the enable settles fast
xref      IB       IB       VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 8 uA into the NMOS bias diode
xnsrc     nbias    IB       VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xndiode   nbias    nbias    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

* sinks run at the diode's drain voltage under cascodes held by VDD18
* 8 uA for the gate bias diode
xcgsink   cgcas    nbias    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xcgcas    cgbias   VDD18    cgcas    PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 12 uA straight from the sense node, trims the trip to 40 mA
xsink     sinkcas  nbias    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xsinkcas  sense    VDD18    sinkcas  PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4 uA PMOS bias for the comparator load
xpsink    pcas     nbias    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas     pbias    VDD18    pcas     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode   pbias    pbias    VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4

* enable kick, one pulse of about 3 ns charges both bias nodes
* The delay comes from the MIM capacitor and short devices. An L 8 pull-down
* dumped its channel charge on each EN edge and threw enlate 0.6 V past the
* rails.
xdelayp   enlate   EN       VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelayn   enlate   EN       VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelaycap enlate   VSS      sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xkickp1   kickn    EN       VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickp2   kickn    enlate   VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickn1   kickn    EN       kickstk  VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickn2   kickstk  enlate   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* The kick drivers are thick, because the gates that they drive sit on PGND,
* whose bounce against VSS lifted thin drivers' outputs 0.15 V past VDD18.
xkickip   kick     kickn    VDD18    VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickin   kick     kickn    VSS      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickbp   kickb    kick     VDD18    VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickbn   kickb    kick     VSS      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpushn    nbias    kickn    VDD18    VDD18  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpullib   IB       kick     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* sense FET and common-gate input
* ------------------------------------------------------------------------------

* 1:1000 replica of the 4 mm switch, 40 uA in all
xsense    sense    HSG      VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate bias diode on the sense node, one unit at 8 uA
xcgdiode  cgbias   cgbias   sense    VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* matched pairs of units, sources on the sense node and on VX
* wells on VBAT because VX swings below ground
xcgref1   refd     cgbias   sense    VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcgref2   refd     cgbias   sense    VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcgvx1    vxp      cgbias   VX       VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcgvx2    vxp      cgbias   VX       VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* VX side opened between pulses
* cgbias is at ground while ipk is off, and VX at rest drove the diode loads
* through xcgvx. HSG keeps this switch off with VX below VBAT. In a pulse
* it drops about 0.5 V at the trip, which leaves xcgvx saturated. The gates
* are not pulled up instead, because a VX side that starts off reads as a
* trip until the bias settles.
xvxswitch vxd      HSG      vxp      VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads keep both drains at low swing
xrefd1    refd     refd     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefd2    refd     refd     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xvxd1     vxd      vxd      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xvxd2     vxd      vxd      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* ------------------------------------------------------------------------------
* current comparison
* ------------------------------------------------------------------------------

* reference current folded up to VBAT
xrefc1    refc     refd     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefc2    refc     refd     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefp1    refc     refc     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefp2    refc     refc     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* over rises once the reference current exceeds the VX current
xoutp1    over     refc     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xoutp2    over     refc     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xoutn1    over     vxd      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xoutn2    over     vxd      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* low threshold of one NMOS gate voltage keeps the swing of over short
xcmpn     cmp      over     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpp     cmp      pbias    VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* each pulse starts on the side of no trip
* The 2 uA pull-up of cmp needs about 20 ns to recover once cmp has fallen.
* over is held low as well, so that the hold on cmp draws no current.
xoverhold over     HSG      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmphold  cmp      hsgn     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* blanking timer
* ------------------------------------------------------------------------------

* HSG inverted for the switches that act between pulses
xhsgp     hsgn     HSG      VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsgn     hsgn     HSG      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer, held at VBAT while HSG is high
* It falls from VBAT by one PMOS gate voltage, so a cascoded sink discharges
* it at the same rate at any VBAT. The capacitor is a thick NMOS gate, which
* stays in inversion over that swing. A MIM capacitor charged from VBAT
* spread the blank from 21 to 36 ns over the corners.
xtclear   timer    hsgn     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 36 fF, about 24 ns at tt
xtcap     PGND     timer    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=3.5 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58

* one bias unit of 4 uA
* kickb stops the sink during the kick, whose bias overshoot would shorten
* the blank. Its switch sits at the foot, because at the top the timer reset
* lifted its gate 0.1 V above VDD18.
xtcas     timer    VDD18    tcas     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsink    tcas     nbias    tsink    PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtswitch  tsink    kickb    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* done rises once the timer is one PMOS gate voltage below VBAT
* At 4 uA the L 2 device runs near its zero temperature coefficient, where
* its gate voltage spreads by 0.2 V over the corners, against about 0.3 V
* for a W 1 L 1 device at 1 uA.
xdetp     done     timer    VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetsink  done     nbias    PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* holds the blank while the high side is off, biased or not
xdonehold done     HSG      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* low threshold, so done need rise only one NMOS gate voltage
xheldp    held     done     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xheldn    held     done     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* gating and level shift to VDD18
* ------------------------------------------------------------------------------

* trip when cmp and held are both low
xnorp1    norstk   cmp      VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorp2    trip     held     norstk   VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn1    trip     cmp      PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn2    trip     held     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xtripp    tripn    trip     VBAT     VBAT   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripn    tripn    trip     PGND     PGND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* thick pull-downs take the VBAT swing, the 1.8 V latch never sees it
* The cascodes keep the gate edges off a latch node that is high. A
* pull-down that turns off under a low node still leaves its channel charge
* there, 0.44 V below ground with W 2 and fast edges, so the pull-downs are
* W 1 and trip and tripn move slowly (L 8 in the NOR, L 2 and L 4 above).
xdownn    downn    trip     VSS      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownp    downp    tripn    VSS      VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasn     latn     VDD18    downn    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasp     lat      VDD18    downp    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatn     latn     lat      VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* short, since lat carries the trip and rose 2 ns late at L 0.5
xlatp     lat      latn     VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* The latch flips fast, and the edge of one node, coupled through the gate
* of the other PMOS, pulled the low node 0.12 V below ground at ff_cold.
xlatncap  latn     VSS      sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xlatcap   lat      VSS      sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* IPK low whenever EN is low
xandp1    ipkn     EN       VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xandp2    ipkn     lat      VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xandn1    ipkn     lat      andstk   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xandn2    andstk   EN       VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* With lat low the stack node floats when EN falls, and the channel charge
* of xandn2 pulled it 0.25 V below ground.
xandcap   andstk   VSS      sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xoutbp    IPK      ipkn     VDD18    VDD18  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
xoutbn    IPK      ipkn     VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
+ ad=0.189 as=0.189 pd=1.88 ps=1.88

.ends loizcd_ipk
