* ------------------------------------------------------------------------------
* loizcd_osc.spice  gated current-starved ring oscillator
* ------------------------------------------------------------------------------

.subckt loizcd_osc EN CLK IB RUN VDD18 VSS

* ------------------------------------------------------------------------------
* Run flag
* ------------------------------------------------------------------------------

* EN sets the flag at once. With EN low it is cleared only while ring0 and
* ring1 are both high, just after ring0 has risen, which begins a low phase
* of CLK, so a high phase that has begun always ends at full width. RUN then
* holds the bias on until ring2 has risen, and the ring comes to rest by
* itself before it is parked.
xenbp     enb     EN      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbn     enb     EN      VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcenb     enb     VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Set and clear, both well above the keeper. The EN device sits inside the
* clear stack, because enb falls at a start while ring1 holds the bottom
* device off: next to go, the nodes below it would float at ground and be
* kicked under it, 2.28 V across it once go rose.
xset      go      enb     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear0   go      ring0   clear1  VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear    clear1  enb     clear2  VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear1   clear2  ring1   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* About 10 fF on each stack node, so that a gate edge kicks it by tens of
* mV. Bare, clear1 went 0.35 V below VSS when EN rose with ring0 low, and
* 2.15 V lay across xclear0 with go high.
xcclear1  clear1  VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcclear2  clear2  VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xgobp     gob     go      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xgobn     gob     go      VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcgob     gob     VSS     sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* long keeper, about a twentieth of the set and clear paths
xkeepp    go      gob     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeepn    go      gob     VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* RUN = go or not ring2
* RUN rises over about 1 ns, so that the PMOS parks hand their channel
* charge to VDD18 and ring2 is not lifted above it.
xrunpa    RUN     gob     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunpb    RUN     ring2   VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* ring2 on top, because it falls while gob holds the stack open
xrunnb    RUN     ring2   run1    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunna    run1    gob     VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrun1    run1    VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xparkp    park    RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* Slow park edge, about 1 ns, so that the parked nodes give their channel
* charge back to VSS at a start instead of going below it. The capacitor
* keeps the edge of RUN from lifting park while the long device is slow.
xparkn    park    RUN     VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpark    park    VSS     sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* IB sinks 2 uA from the PMOS diode, and a copy feeds the NMOS diode. Short
* devices keep the gate nodes small, so that both settle within a few ns.
xpdiode   IB      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcopy    nbias   IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode   nbias   nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* parked fully off, so that no starving device leaks while stopped
xparkib   IB      RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xparknb   nbias   park    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Gate stage. Its pull-down is not starved, so the first CLK edge follows EN
* within a gate delay while the bias is still settling. The flag sits on top
* of the stack because it falls while ring2 is low: below, the node between
* the two would float at ground and be kicked under it.
xp0s      p0      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0       ring0   ring2   p0      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xp0go     ring0   go      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0go     ring0   go      n0      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0       n0      ring2   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0       ring0   VSS     sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* starved inverters, two units of each diode
xp1s      p1      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1       ring1   ring0   p1      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1       ring1   ring0   n1      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1s      n1      nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1       ring1   VSS     sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

xp2s      p2      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2       ring2   ring1   p2      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2       ring2   ring1   n2      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2s      n2      nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2       ring2   VSS     sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* Rest levels while parked. The starving nodes that the rest state leaves
* between two off devices are held as well, because the bias gates kick them
* past the rails as they park (p1 reached 2.17 V above ring1).
xpark1    ring1   park    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark2    ring2   RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xparkp0   p0      RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xparkp1   p1      RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xparkn2   n2      park    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn2      n2      VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* long first inverter, so that the slow ring edge draws little crossover
xsqp      square  ring0   VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xsqn      square  ring0   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds the Miller kick of the fast middle stage off the rails
xcsquare  square  VSS     sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmidp     mid     square  VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmidn     mid     square  VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives the clock gate and about 100 um of route within 0.3 ns
xoutp     CLK     mid     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn     CLK     mid     VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends loizcd_osc
