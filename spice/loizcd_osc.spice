* ------------------------------------------------------------------------------
* loizcd_osc.spice  gated current-starved ring oscillator
* ------------------------------------------------------------------------------

.subckt loizcd_osc EN CLK IB RUN VDD18 VSS

* ------------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------------

* EN sets the run flag at once and clears it only on the rise of ring0,
* which begins a low phase of CLK, so a high phase that has begun always
* ends at full width. RUN then holds the bias on until ring4 has risen, and
* the ring comes to rest by itself before it is parked.
xenb      EN      VSS VSS VDD18 VDD18 enb          sky130_fd_sc_hd__inv_1
xflag     sharp   EN  enb VSS VSS VDD18 VDD18 go gob sky130_fd_sc_hd__dfsbp_1
xrun      gob     ring4 VSS VSS VDD18 VDD18 RUN    sky130_fd_sc_hd__nand2_1
xpark     RUN     VSS VSS VDD18 VDD18 park         sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* IB sinks 2 uA from the PMOS diode, and a copy feeds the NMOS diode
xpdiode   IB      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcopy    nbias   IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode   nbias   nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* parked fully off, so that no starving device leaks while stopped
xpparkb   IB      RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xnparkb   nbias   park    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Gate stage. Its pull-down is not starved, so the first CLK edge follows EN
* within a gate delay while the bias is still settling. The run flag sits on
* top: it falls while ring4 is low, and below it n0 would be left floating
* at ground and kicked 0.35 V under it, 2.14 V across xn0 once ring0 is high.
xp0s      p0      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0       ring0   ring4   p0      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xp0go     ring0   go      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0go     ring0   go      n0      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0       n0      ring4   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0       ring0   VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* starved inverters
xp1s      p1      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1       ring1   ring0   p1      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1       ring1   ring0   n1      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1s      n1      nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1       ring1   VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xp2s      p2      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2       ring2   ring1   p2      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2       ring2   ring1   n2      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2s      n2      nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2       ring2   VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xp3s      p3      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3       ring3   ring2   p3      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3       ring3   ring2   n3      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3s      n3      nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3       ring3   VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xp4s      p4      IB      VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4       ring4   ring3   p4      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4       ring4   ring3   n4      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4s      n4      nbias   VSS     VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4       ring4   VSS     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* rest levels while parked
xpark1    ring1   park    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark2    ring2   RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark3    ring3   park    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark4    ring4   RUN     VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* long first inverter, so that the slow ring edge draws little crossover
xsqp      square  ring0   VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xsqn      square  ring0   VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xsharp    square  VSS VSS VDD18 VDD18 sharp        sky130_fd_sc_hd__inv_1
xout      square  VSS VSS VDD18 VDD18 CLK          sky130_fd_sc_hd__clkbuf_2

.ends loizcd_osc
