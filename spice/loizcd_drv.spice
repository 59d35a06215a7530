* ------------------------------------------------------------------------------
* loizcd_drv.spice  power gate drivers with break-before-make
* ------------------------------------------------------------------------------

.subckt loizcd_drv HS_ON LS_ON HSG LSG VDD18 VBAT VSS PGND

* ------------------------------------------------------------------------------
* VDD18-present detector
* ------------------------------------------------------------------------------

* Ratioed inverter of VDD18 on VBAT. The pull-up shares the input, so with
* VDD18 present it passes 0.03 uA at VBAT 3.0 V (0.14 uA at 3.3 V), and with
* VDD18 absent it is fully on. The trip follows VBAT: 0.94 V at 2.2 V, 1.20 V
* at 3.0 V and 1.29 V at 3.3 V. Gate charge of the long devices pulls det below
* ground on a fast cut, which costs about 20 ns of delay.
xdetn  det  VDD18  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=12  nf=1
+ ad=0.12 as=0.12 pd=1.68 ps=1.68
xdetp  det  VDD18  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1
+ ad=0.12 as=0.12 pd=1.68 ps=1.68

* detector buffer
* The first stage trips near 1 V, so the weak pull-up of det has less to swing.
xdb1p  detb  det   VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1    nf=1
+ ad=0.12 as=0.12 pd=1.68 ps=1.68
xdb1n  detb  det   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb2p  rst   detb  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb2n  rst   detb  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* level shifters
* ------------------------------------------------------------------------------

* OUTB rises fast when the input falls, so it carries the turn-off
xshifths  HS_ON  hsreq  hsoff  rst  VDD18  VBAT  VSS  PGND  loizcd_lvlsh
xshiftls  LS_ON  lsreq  lsoff  rst  VDD18  VBAT  VSS  PGND  loizcd_lvlsh

* ------------------------------------------------------------------------------
* dead time after the high side opens
* ------------------------------------------------------------------------------

* The strong pull-up holds hsgsense high until HSG is within a threshold of
* VBAT. The weak pull-down then discharges it through 34 kohm into 100 fF,
* and the low side is released when that ramp crosses the next inverter. A
* rising hsgsense is not delayed, so the low side is blocked at once.
xhsgp  hsgsense  HSG  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=0.5  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xhsgn  hsgtail   HSG  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsgr  hsgsense  hsgtail  PGND  sky130_fd_pr__res_high_po  w=0.35  l=33
xhsgc  hsgsense  PGND     sky130_fd_pr__cap_mim_m3_1  w=7  l=7

* threshold and buffer, small because each drives one NOR input
xlsw1p  lswaitb  hsgsense  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsw1n  lswaitb  hsgsense  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsw2p  lswait   lswaitb   VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsw2n  lswait   lswaitb   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* dead time after the low side opens
* ------------------------------------------------------------------------------

* Mirror image of the block above. The strong pull-down holds lsgsense low
* until LSG is below a threshold, then the weak pull-up charges it through
* 41 kohm. The two resistors differ so that both dead times sit between 3 and
* 8 ns from ff_cold to ss_hot.
xlsgn  lsgsense  LSG  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsgp  lsgtail   LSG  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsgr  lsgtail   lsgsense  PGND  sky130_fd_pr__res_high_po  w=0.35  l=40
xlsgc  lsgsense  PGND      sky130_fd_pr__cap_mim_m3_1  w=7  l=7

* threshold, small because it drives one NOR input
xhswp  hswait  lsgsense  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhswn  hswait  lsgsense  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* high-side gate
* ------------------------------------------------------------------------------

* NOR of the off request, the wait and the reset
* three stacked 6 um pull-ups roughly match one 2 um pull-down
xhsnp1  hsnor1  hsoff   VBAT    VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhsnp2  hsnor2  hswait  hsnor1  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhsnp3  hsnor   rst     hsnor2  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhsnn1  hsnor   hsoff   PGND    PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsnn2  hsnor   hswait  PGND    PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsnn3  hsnor   rst     PGND    PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper of about five per stage
* pull-ups favoured because HSG rising is the turn-off
xhs1p  hs1  hsnor  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6   l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhs1n  hs1  hsnor  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=3   l=0.5  nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xhs2p  hs2  hs1    VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=10  l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=3 m=3
xhs2n  hs2  hs1    PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xhs3p  HSG  hs2    VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=10  l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
xhs3n  HSG  hs2    PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6

* ------------------------------------------------------------------------------
* low-side gate
* ------------------------------------------------------------------------------

* NOR of the off request, the wait and the reset
xlsnp1  lsnor1  lsoff   VBAT    VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsnp2  lsnor2  lswait  lsnor1  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsnp3  lsnor   rst     lsnor2  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsnn1  lsnor   lsoff   PGND    PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsnn2  lsnor   lswait  PGND    PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsnn3  lsnor   rst     PGND    PGND  sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper of about six per stage
* pull-downs favoured because LSG falling is the turn-off
xls1p  ls1  lsnor  VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=6   l=0.5  nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xls1n  ls1  lsnor  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=4   l=0.5  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xls2p  LSG  ls1    VBAT  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=10  l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6
xls2n  LSG  ls1    PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=5 m=5

.ends loizcd_drv
