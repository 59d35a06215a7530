* fixture included by the adapted deck
.include $ROOT/spice/loizcd_ipk.spice
rfix a 0 1k
