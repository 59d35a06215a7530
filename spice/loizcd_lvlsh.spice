* ------------------------------------------------------------------------------
* loizcd_lvlsh.spice  1.8 V to VBAT level shifter with reset
* ------------------------------------------------------------------------------

.subckt loizcd_lvlsh IN OUT OUTB RST VDD18 VBAT VSS PGND

* input inverter, sized for one pull-down gate
xinvp  inb  IN  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xinvn  inb  IN  VSS    VSS    sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 nf=1
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

* pull-downs
* 12 um sink fifteen times the pull-up current with 1.71 V of gate drive at
* ss_cold, and still flip the latch with 1.0 V at tt
xpdset  nodea  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=12  l=0.5 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xpdclr  nodeb  inb  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=12  l=0.5 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pull-ups
* 1 um at 1 um length, weak enough to lose and still charge a node in 0.5 ns
xpua  nodea  nodeb  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpub  nodeb  nodea  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* pulls nodeb low so the latch wakes up off, even with no input drive
xrst  nodeb  RST  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output NOR of nodea and RST
xorp1  norm  nodea  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xorp2  OUT   RST    norm  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xorn1  OUT   nodea  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xorn2  OUT   RST    PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* complement
* Taken from nodeb, which falls fast when IN falls, so OUTB leads OUT on that
* edge. Reset holds nodeb low and OUTB high.
xoutbp  OUTB  nodeb  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbn  OUTB  nodeb  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends loizcd_lvlsh
