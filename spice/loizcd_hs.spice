* ------------------------------------------------------------------------------
* loizcd_hs.spice  high-side PMOS power switch
* ------------------------------------------------------------------------------

.subckt loizcd_hs VX HSG VBAT

* 4 mm in 400 fingers of 10 um
* twice the low side's width offsets the PMOS mobility, Ron near 2 ohm at 2.2 V
* copies made with m share one mismatch draw, which a power switch tolerates
xsw VX HSG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=400 m=400

.ends loizcd_hs
