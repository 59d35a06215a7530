loizcd power switches testbench
* ------------------------------------------------------------------------------
* switches.sp  power switch on-resistance and gate charge
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_hs.spice
.include spice/loizcd_ls.spice

* ------------------------------------------------------------------------------
* on-resistance, 10 mA through each switch
* ------------------------------------------------------------------------------

vbat22  bat22  0  2.2
vbat33  bat33  0  3.3

xhs22   vxh22  0  bat22  loizcd_hs
ihs22   vxh22  0  10m
xhs33   vxh33  0  bat33  loizcd_hs
ihs33   vxh33  0  10m

vgl22   gl22   0  2.2
vgl33   gl33   0  3.3
vls22   lsd22  vxl22  0
vls33   lsd33  vxl33  0
xls22   vxl22  gl22  0  loizcd_ls
ils22   0  lsd22  10m
xls33   vxl33  gl33  0  loizcd_ls
ils33   0  lsd33  10m

* ------------------------------------------------------------------------------
* gate charge, high side switching 40 mA
* ------------------------------------------------------------------------------

* The off-state body diode of the low side catches the coil current, so VX
* swings from VBAT to -0.7 V and the Miller charge is counted.
vsup    sup    0  3.3
vgate   gsrc   0  pwl(0 3.3  10n 3.3  10.5n 0  60n 0  60.5n 3.3  120n 3.3)
rgate   gsrc   hsg  5
vqg     hsg    hsgi  0
xhsq    vxq    hsgi  sup  loizcd_hs
xlsq    vxq    0     0    loizcd_ls
icoil   vxq    0  40m

.control
set num_threads=1
tran 20p 120n

let rhs22 = (2.2 - v(vxh22)) / 10m
let rhs33 = (3.3 - v(vxh33)) / 10m
let rls22 = v(vxl22) / 10m
let rls33 = v(vxl33) / 10m
meas tran ron_hs_2v2 find rhs22 at=5n
meas tran ron_hs_3v3 find rhs33 at=5n
meas tran ron_ls_2v2 find rls22 at=5n
meas tran ron_ls_3v3 find rls33 at=5n

* charge drawn from VBAT to turn the gate off
meas tran qg_off integ i(vqg) from=60n to=110n
let qg_hs_pc = qg_off * 1e12

echo "ron_hs_2v2_ohm = $&ron_hs_2v2"
echo "ron_hs_3v3_ohm = $&ron_hs_3v3"
echo "ron_ls_2v2_ohm = $&ron_ls_2v2"
echo "ron_ls_3v3_ohm = $&ron_ls_3v3"
echo "qg_hs_pc = $&qg_hs_pc"
.endc

.end
