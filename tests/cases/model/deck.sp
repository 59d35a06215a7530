mini testbench
.include corner.spice
.include spice/loizcd_ipk.spice
.include spice/loizcd_hs.spice
.include $ROOT/tests/cases/model/fixture.spice
.param idle = 6u
xdut a b loizcd_ipk
.end
