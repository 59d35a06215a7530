* ------------------------------------------------------------------------------
* loizcd_damp.spice  VX ring damper across the coil
* ------------------------------------------------------------------------------

.subckt loizcd_damp VX VOUT EN VBAT VDD18 VSS PGND

* gate drive
* The switch is a PMOS with its gate pulled to PGND, because the ring sits
* around VOUT, where an NMOS on a 1.8 V gate has no drive at all. The shifter
* holds the gate at VBAT while a pulse runs. Its reset is unused: with VDD18
* absent the drivers hold both switches off, and either damper state is safe.
xshift  EN  dampoff  gate  PGND  VDD18  VBAT  VSS  PGND  loizcd_lvlsh

* switch
* Body on VBAT, since VX reaches VBAT while the high side conducts. W 80 keeps
* Ron at 200 to 600 ohm with 1.7 V of gate drive and up to 1.6 V of body bias.
xsw     VX    gate  damp  VBAT  sky130_fd_pr__pfet_g5v0d10v5  w=10  l=0.5  nf=1
+       ad=2.9 as=2.9 pd=20.58 ps=20.58  mult=8 m=8

* with the switch 0.8 to 1.2 kohm, near the ring's 600 to 900 ohm impedance
xres    damp  VOUT  PGND      sky130_fd_pr__res_high_po     w=1.41  l=1.2

.ends loizcd_damp
