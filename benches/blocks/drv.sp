loizcd gate driver testbench
* ------------------------------------------------------------------------------
* drv.sp  gate driver on the real switches and coil
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_lvlsh.spice
.include $ROOT/spice/loizcd_drv.spice
.include $ROOT/spice/loizcd_hs.spice
.include $ROOT/spice/loizcd_ls.spice

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------

vbatsrc  batsrc  0       {vbat}
rbat     batsrc  batcap  50m
cbat     batcap  0       10u
lbat     batcap  batpin  1n
rbatpin  batpin  vbatp   20m
vbatdrv  vbatp   vbatd   0

vpgnd    pgnd    0       0
vvss     vss     0       0
vvdd     vdd18   0       {vdd}

* ------------------------------------------------------------------------------
* commands
* ------------------------------------------------------------------------------

* Two PFM pulses (high side 80 ns, low side 70 ns at once after it), then a
* pulse whose low side hands straight back to the high side, so both dead
* times are seen. The sources swing to VDD18 like the kit buffers.
vhson  hssrc  0  pwl(0 0  100n 0  100.3n {vdd}  180n {vdd}  180.3n 0
+                     800n 0  800.3n {vdd}  880n {vdd}  880.3n 0
+                     1500n 0  1500.3n {vdd}  1540n {vdd}  1540.3n 0
+                     1610n 0  1610.3n {vdd}  1630n {vdd}  1630.3n 0)
vlson  lssrc  0  pwl(0 0  180n 0  180.3n {vdd}  250n {vdd}  250.3n 0
+                     880n 0  880.3n {vdd}  950n {vdd}  950.3n 0
+                     1540n 0  1540.3n {vdd}  1610n {vdd}  1610.3n 0)
rhson  hssrc  hson  100
rlson  lssrc  lson  100
chson  hson   0     20f
clson  lson   0     20f

* ------------------------------------------------------------------------------
* driver, switches and coil
* ------------------------------------------------------------------------------

xdrv  hson  lson  hsg  lsg  vdd18  vbatd  vss  pgnd  loizcd_drv
chsg  hsg  0  0.5p
clsg  lsg  0  0.5p

xhs  vx  hsg  vbatp  loizcd_hs
xls  vx  lsg  pgnd   loizcd_ls
cvx  vx  0    1p

vcoil  vx     vxl    0
lcoil  vxl    vxr    3u
rcoil  vxr    vout   0.314
cout   vout   0      10u

.ic v(vout)=1.7
.csparam vbatc={vbat}

.control
set num_threads=1
tran 20p 2200n

let vb = vbatc
let vhi = vb - 1
let vhigate = vb - 0.7
let v10 = vb * 0.1
let v90 = vb * 0.9

* turn-off delays, second pulse
meas tran t_ls_off_s trig v(lson) val=0.9 fall=2 targ v(lsg) val=1.0 fall=2
meas tran t_hs_off_s trig v(hson) val=0.9 fall=2 targ v(hsg) val=$&vhi rise=2
meas tran t_hs_on_s  trig v(hson) val=0.9 rise=2 targ v(hsg) val=$&vhi fall=2
meas tran t_ls_on_s  trig v(lson) val=0.9 rise=2 targ v(lsg) val=1.0 rise=2

* dead times, high to low on the second pulse and low to high on the third
meas tran dead_hl_s trig v(hsg) val=$&vhigate rise=2 targ v(lsg) val=0.7 rise=2
meas tran dead_lh_s trig v(lsg) val=0.7 fall=3 targ v(hsg) val=$&vhigate fall=4

* gate edges, 10 to 90 %
meas tran hsg_fall_s trig v(hsg) val=$&v90 fall=2 targ v(hsg) val=$&v10 fall=2
meas tran hsg_rise_s trig v(hsg) val=$&v10 rise=2 targ v(hsg) val=$&v90 rise=2
meas tran lsg_rise_s trig v(lsg) val=$&v10 rise=2 targ v(lsg) val=$&v90 rise=2
meas tran lsg_fall_s trig v(lsg) val=$&v90 fall=2 targ v(lsg) val=$&v10 fall=2

* both switches on together
let both = (v(hsg) lt vhigate) and (v(lsg) gt 0.7)
meas tran overlap integ both from=50n to=2200n
let overlap_ns = overlap * 1e9

* supply charge per cycle, and idle current before the first pulse
meas tran qbat integ i(vbatdrv) from=700n to=1400n
let qbat_pc = qbat * 1e12
meas tran ivdd_idle avg i(vvdd) from=20n to=95n
let ivdd_idle_na = -ivdd_idle * 1e9
meas tran ibat_idle avg i(vbatdrv) from=20n to=95n
let ibat_idle_na = ibat_idle * 1e9

let t_ls_off = t_ls_off_s * 1e9
let t_hs_off = t_hs_off_s * 1e9
let t_hs_on  = t_hs_on_s * 1e9
let t_ls_on  = t_ls_on_s * 1e9
let dead_hl  = dead_hl_s * 1e9
let dead_lh  = dead_lh_s * 1e9
let hsg_fall = hsg_fall_s * 1e9
let hsg_rise = hsg_rise_s * 1e9
let lsg_rise = lsg_rise_s * 1e9
let lsg_fall = lsg_fall_s * 1e9

echo "t_ls_off_ns = $&t_ls_off"
echo "t_hs_off_ns = $&t_hs_off"
echo "t_hs_on_ns = $&t_hs_on"
echo "t_ls_on_ns = $&t_ls_on"
echo "dead_hl_ns = $&dead_hl"
echo "dead_lh_ns = $&dead_lh"
echo "hsg_fall_ns = $&hsg_fall"
echo "hsg_rise_ns = $&hsg_rise"
echo "lsg_rise_ns = $&lsg_rise"
echo "lsg_fall_ns = $&lsg_fall"
echo "overlap_ns = $&overlap_ns"
echo "qbat_cycle_pc = $&qbat_pc"
echo "ivdd_idle_na = $&ivdd_idle_na"
echo "ibat_idle_na = $&ibat_idle_na"
.endc

.end
