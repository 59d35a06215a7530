* ------------------------------------------------------------------------------
* loizcd_damp.spice  VX ring damper across the coil
* ------------------------------------------------------------------------------

.subckt loizcd_damp VX VOUT EN PGND

* Thick device because VX reaches -0.7 V and VBAT + 0.7 V while EN is low.
* W 20 keeps Ron near 200 ohm at a 1.8 V gate, well below the resistor.
xsw     VX    EN  damp  PGND  sky130_fd_pr__nfet_g5v0d10v5  w=20    l=0.5
+       ad=5.8 as=5.8 pd=40.58 ps=40.58

* about 600 ohm, so with the switch the ring's 600 to 900 ohm impedance is met
xres    damp  VOUT  PGND      sky130_fd_pr__res_high_po     w=1.41  l=1.5

.ends loizcd_damp
