* ------------------------------------------------------------------------------
* loizcd_ls.spice  low-side NMOS power switch
* ------------------------------------------------------------------------------

.subckt loizcd_ls VX LSG PGND

* 2 mm in 200 fingers of 10 um
* L at the 0.5 um minimum keeps Ron near 1.6 ohm at 2.2 V gate drive
* copies made with m share one mismatch draw, which a power switch tolerates
xsw VX LSG PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=200 m=200

.ends loizcd_ls
