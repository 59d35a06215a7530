* ------------------------------------------------------------------------------
* loizcd_core.spice  drawn core, AZCD and VX detectors
* ------------------------------------------------------------------------------

.subckt loizcd_core VX LSG PGND EN_AZCD EN_VXNEG C0 C1 C2 C3 ZC VXN VXH
+ IB_AZCD IB_VXNEG VDD18 VSS

xazcd   VX LSG PGND EN_AZCD C0 C1 C2 C3 ZC IB_AZCD VDD18 VSS  loizcd_azcd
xvxneg  VX EN_VXNEG LSG VXN VXH IB_VXNEG VDD18 VSS PGND       loizcd_vxneg

.ends loizcd_core
