* ------------------------------------------------------------------------------
* loizcd_decap.spice  damped decoupling of the 1.8 V rail
* ------------------------------------------------------------------------------

.subckt loizcd_decap VDD18 VSS

* VDD18 against VSS rose to 1.948 V at ff_cold, 1.89 V, because both wires
* carry the logic's switching current and nothing on the die joined them.
* about 3 ohm, which damps 2 nH of supply and return against 100 pF
xres    VDD18  plate  sky130_fd_pr__res_generic_po  w=16  l=1

* thin-oxide MOS capacitor, about 100 pF
xcap    VSS  plate  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10  l=10  nf=1
+       ad=2.9 as=2.9 pd=20.58 ps=20.58  mult=127 m=127

.ends loizcd_decap
