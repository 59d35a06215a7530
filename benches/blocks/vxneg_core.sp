loizcd_vxneg threshold and recovery in the drawn core
* ------------------------------------------------------------------------------
* vxneg_core.sp  VXN threshold and recovery on the drawn core
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_core.spice
.include $ROOT/spice/loizcd_azcd.spice
.include $ROOT/spice/loizcd_vxneg.spice
.include $ROOT/spice/loizcd_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

vsupply   vdd_source 0       {vdd}
rsupply   vdd_source vdd18   0.5
cdecap    vdd18      0       100p

ibias     vdd18      ibias   1u
xbias     ibias en 0 0 ib_set ib_azcd ib_vxneg ib_ipk ib_osc vdd18 0 loizcd_bias
vset_load ib_set     vdd18   0
vipk_load ib_ipk     vdd18   0
vosc_load ib_osc     vdd18   0

* ------------------------------------------------------------------------------
* enable, low-side gate and loads
* ------------------------------------------------------------------------------

* The detector is enabled at 20 ns, as at the start of a pulse, and the AZCD
* stays disabled with its code at 0.
ven_in    en_in      0       pwl(0 0 20n 0 20.2n {vdd})
xen_buf   en_in 0 0 vdd18 vdd18 en sky130_fd_sc_hd__buf_2
cen       en         0       20f

rlsg      lsg        0       100
clsg      lsg        0       0.5p

xvxn_buf  vxn 0 0 vdd18 vdd18 vxn_out sky130_fd_sc_hd__buf_1
xvxh_buf  vxh 0 0 vdd18 vdd18 vxh_out sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* switch node
* ------------------------------------------------------------------------------

* 150 ns  5 ns dip to -0.85 V in 1 ns edges, for the recovery
* 250 ns  1 mV/ns ramp to -0.3 V, for the threshold
vvx       vx_source  0       pwl(0 0 150n 0 151n -0.85 156n -0.85 157n 0
+                            250n 0 550n -0.3 552n 0)
rvx       vx_source  vx      5
cvx       vx         0       1p

* ------------------------------------------------------------------------------
* core
* ------------------------------------------------------------------------------

xcore     vx lsg 0 0 en 0 0 0 0 zc vxn vxh ib_azcd ib_vxneg vdd18 0 loizcd_core

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

* Every measure is preset to a sentinel and checked before anything is
* printed, because a failed meas keeps the old value.
.control
set num_threads=1
option method=gear
save v(vx) v(vxn)
tran 0.05n 600n 0 0.2n

let missing = -1e30
let vxn_rise = missing
let vxn_threshold = missing
let dip_return = missing
let dip_release = missing

meas tran vxn_rise when v(vxn) = 0.9 rise = 1 from = 250n to = 552n
meas tran vxn_threshold find v(vx) at = vxn_rise
if (vxn_threshold eq missing)
  echo "vxneg_core: threshold measure failed"
  quit 1
end

meas tran dip_return when v(vx) = $&vxn_threshold rise = 1 from = 152n to = 200n
meas tran dip_release when v(vxn) = 0.9 fall = 1 from = 152n to = 250n
if (dip_return eq missing) or (dip_release eq missing)
  echo "vxneg_core: recovery measure failed"
  quit 1
end

let value = vxn_threshold * 1e3
echo "vxn_threshold_mv = $&value"
let value = (dip_release - dip_return) * 1e9
echo "vxn_recovery_ns = $&value"
.endc

.end
