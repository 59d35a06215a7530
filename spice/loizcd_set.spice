* ------------------------------------------------------------------------------
* loizcd_set.spice  VOUT set comparator
* ------------------------------------------------------------------------------

.subckt loizcd_set VOUT VREF SET IB VDD18 VSS

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------

* 2 x 650 kohm in matched 130 kohm segments, 1.3 uA from VOUT, so that the
* whole block stays within 3 uA with the resistors at their low corner
xtop1     VOUT    top1    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xtop2     top1    top2    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xtop3     top2    top3    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xtop4     top3    top4    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xtop5     top4    half    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xbottom1  half    bottom1 VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xbottom2  bottom1 bottom2 VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xbottom3  bottom2 bottom3 VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xbottom4  bottom3 bottom4 VSS    sky130_fd_pr__res_high_po w=0.35 l=130
xbottom5  bottom4 VSS     VSS    sky130_fd_pr__res_high_po w=0.35 l=130

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------

* IB itself is the tail, so the 1 uA of the bias mirror does all the work
* long pair in weak inversion for offset and headroom at 0.85 V
xinhalf   mirror  half    IB      VSS    sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref    first   VREF    IB      VSS    sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

xmirror   mirror  mirror  VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload     first   mirror  VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* second stage
* ------------------------------------------------------------------------------

* long narrow copies bias the second stage near 0.1 uA, balanced at the
* mirror voltage so that it adds no systematic offset
xcopyp    copy    mirror  VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcopyn    copy    copy    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xgainp    second  first   VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xgainn    second  copy    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* output
* ------------------------------------------------------------------------------

* long devices bound the crossover current while VOUT sits at the trip
xslowp    setn    second  VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xslown    setn    second  VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

xoutp     SET     setn    VDD18   VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xoutn     SET     setn    VSS     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends loizcd_set
