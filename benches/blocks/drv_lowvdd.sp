loizcd gate driver at low VDD18
* ------------------------------------------------------------------------------
* drv_lowvdd.sp  detector release against shifter operation
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_lvlsh.spice
.include $ROOT/spice/loizcd_drv.spice
.include $ROOT/spice/loizcd_hs.spice
.include $ROOT/spice/loizcd_ls.spice

* ------------------------------------------------------------------------------
* supplies and command
* ------------------------------------------------------------------------------

.param vlow = 1.0

vbatsrc  vbatp  0      {vbat}
vvdd     vdd18  0      {vlow}
vpgnd    pgnd   0      0
vvss     vss    0      0

* one high-side request from 50 to 150 ns, swinging to the low VDD18
vhs      hssrc  0      pwl(0 0  50n 0  50.3n {vlow}  150n {vlow}  150.3n 0)
rhs      hssrc  hson   1k
vls      lson   0      0
chson    hson   0      20f

* ------------------------------------------------------------------------------
* driver and switches
* ------------------------------------------------------------------------------

xdrv  hson  lson  hsg  lsg  vdd18  vbatp  vss  pgnd  loizcd_drv
xhs   vx    hsg   vbatp  loizcd_hs
xls   vx    lsg   pgnd   loizcd_ls
rvx   vx    0     1k

.csparam vbatc = {vbat}

* ------------------------------------------------------------------------------
* sweep of VDD18
* ------------------------------------------------------------------------------

.control
set num_threads=1
option noinit

* Each level holds VDD18 still, so the detector and the shifter are seen in
* their static state. A level counts as released when the detector's reset
* is low, as driving when HSG falls below VBAT - 1 V during the request, and
* as stuck when HSG is still low 100 ns after the request has ended.
let release = 0
let driving = 0
let stuck = 0
let level = 0.6
while level le 1.5001
  alterparam vlow = $&level
  reset
  tran 0.1n 250n
  let vb = vbatc
  meas tran rst_mid avg v(xdrv.rst) from=20n to=45n
  meas tran hsg_on min v(hsg) from=60n to=150n
  meas tran hsg_after min v(hsg) from=240n to=250n
  let released = rst_mid lt 0.5 * vb
  let on = hsg_on lt vb - 1
  let held = hsg_after lt vb - 1
  if released and release eq 0
    let release = level
  end
  if on and driving eq 0
    let driving = level
  end
  if on and held
    let stuck = 1
  end
  let level = level + 0.02
end

* a level never reached leaves its figure out, so that the run fails
if release gt 0
  echo "vdd18_release_v = $&release"
end
if driving gt 0
  echo "hs_drive_min_v = $&driving"
end
echo "hs_stuck_on = $&stuck"
.endc

.end
