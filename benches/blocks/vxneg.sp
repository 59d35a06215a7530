loizcd_vxneg testbench
* ------------------------------------------------------------------------------
* vxneg.sp  VX-negative and VX-high detector thresholds, delays, current
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_vxneg.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

vsupply   vdd_source 0       {vdd}
rsupply   vdd_source vdd18   0.5
cdecap    vdd18      0       100p

* stands in for the loizcd_bias branch, which follows the enable
ibias     ib         0       pwl(0 0 50n 0 51n 1u 1900n 1u 1901n 0)

* ------------------------------------------------------------------------------
* enable and loads
* ------------------------------------------------------------------------------

ven_in    en_in      0       pwl(0 0 50n 0 50.2n {vdd} 1900n {vdd} 1900.2n 0)
xen_buf   en_in 0 0 vdd18 vdd18 en sky130_fd_sc_hd__buf_2
cen       en         0       20f

cvxn      vxn        0       20f
cvxh      vxh        0       20f
xvxn_buf  vxn 0 0 vdd18 vdd18 vxn_out sky130_fd_sc_hd__buf_2
xvxh_buf  vxh 0 0 vdd18 vdd18 vxh_out sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* switch node
* ------------------------------------------------------------------------------

* 97 ns   2 ns fall to -0.65 V, 0.5 V past the VXN threshold, 48 ns after EN
* 250 ns  low-side conduction at -0.1 V for 100 ns, LSG high
* 400 ns  2 ns dip to -0.3 V
* 500 ns  2 ns rise to 1.5 V, 0.5 V past the VXH threshold
* 620 ns  5 ns dip to -0.85 V for the VXN recovery
* 700 ns  1 mV/ns ramp to -0.3 V for the VXN threshold
* 1100 ns 5 mV/ns ramp to 1.5 V for the VXH threshold
* 1420 ns low-side conduction at -0.05 V, then a 3 ns dip to -0.3 V as LSG
*         falls through 0.7 V, which the hold must release in time to see
* 1500 ns 10 ns edges to -0.5 V and to 1.5 V, then VOUT
* 1845 ns full swing, VBAT + 0.9 V then -0.8 V in 1 ns edges
vvx       vx_source  0       pwl(0 1.7 97n 1.7 99n -0.65 150n -0.65 152n 0
+                            250n 0 252n -0.1 350n -0.1 352n 0
+                            400n 0 400.5n -0.3 402n -0.3 402.5n 0
+                            500n 0 502n 1.5 600n 1.5 602n 0
+                            620n 0 621n -0.85 626n -0.85 627n 0
+                            700n 0 1000n -0.3 1002n 0
+                            1100n 0 1400n 1.5 1402n 0
+                            1420n 0 1421n -0.05 1446.4n -0.05 1446.9n -0.3
+                            1449.9n -0.3 1450.9n 0
+                            1500n 0 1510n -0.5 1600n -0.5 1610n 0
+                            1700n 0 1710n 1.5 1800n 1.5 1802n 1.7
+                            1845n 1.7 1846n {vbat + 0.9} 1860n {vbat + 0.9}
+                            1861n -0.8 1875n -0.8 1876n 1.7)
rvx       vx_source  vx      5
cvx       vx         0       1p

* low-side gate around the conduction intervals, VBAT high
vlsg      lsg_source 0       pwl(0 0 247n 0 249n {vbat} 353n {vbat} 355n 0
+                            1418n 0 1420n {vbat} 1445n {vbat} 1447n 0)
rlsg      lsg_source lsg     100
clsg      lsg        0       0.5p

* ------------------------------------------------------------------------------
* detector
* ------------------------------------------------------------------------------

xvxneg    vx en lsg vxn vxh ib vdd18 0 0 loizcd_vxneg

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

* Every measure is preset to a sentinel and checked before anything is
* printed, because a failed meas keeps the old value. A failed measure ends
* ngspice with exit 1.
.control
set num_threads=1
option noinit
option method=gear
save v(vx) v(vxn) v(vxh) v(en) v(lsg) i(vsupply)
* begin 1.8 V device nodes of loizcd_vxneg
save v(en) v(vdd18) v(vxh) v(vxn) v(xvxneg.vxh_b) v(xvxneg.vxh_stack)
save v(xvxneg.vxn_b) v(xvxneg.vxn_stack)
* end 1.8 V device nodes
tran 0.05n 2000n 0 0.1n
let missing = -1e30
let vxn_rise = missing
let vxn_threshold = missing
let vxh_rise = missing
let vxh_threshold = missing
let cross_low = missing
let out_low = missing
let en_rise = missing
let cross_high = missing
let out_high = missing
let cross_low_slow = missing
let out_low_slow = missing
let cross_high_slow = missing
let out_high_slow = missing
let dip_peak = missing
let dip_width = missing
let conduction_peak = missing
let dip_return = missing
let release_peak = missing
let dip_release = missing
let supply_idle = missing
let supply_low = missing
let supply_high = missing
let supply_off = missing
let supply_before = missing

* thresholds from the slow ramps
meas tran vxn_rise when v(vxn) = 0.9 rise = 1 from = 700n to = 1000n
meas tran vxn_threshold find v(vx) at = vxn_rise
meas tran vxh_rise when v(vxh) = 0.9 rise = 1 from = 1100n to = 1400n
meas tran vxh_threshold find v(vx) at = vxh_rise
if (vxn_threshold eq missing) or (vxh_threshold eq missing)
  echo "vxneg: threshold measure failed"
  quit 1
end

* delays from the threshold crossing at 0.5 V overdrive, 2 ns edges
meas tran cross_low when v(vx) = $&vxn_threshold fall = 1 from = 95n to = 110n
meas tran out_low when v(vxn) = 0.9 rise = 1 from = 95n to = 150n
meas tran en_rise when v(en) = 0.9 rise = 1
meas tran cross_high when v(vx) = $&vxh_threshold rise = 1 from = 500n to = 510n
meas tran out_high when v(vxh) = 0.9 rise = 1 from = 500n to = 550n

* slower edges, 10 ns
meas tran cross_low_slow when v(vx) = $&vxn_threshold fall = 1 from = 1500n to = 1520n
meas tran out_low_slow when v(vxn) = 0.9 rise = 1 from = 1500n to = 1550n
meas tran cross_high_slow when v(vx) = $&vxh_threshold rise = 1 from = 1700n to = 1720n
meas tran out_high_slow when v(vxh) = 0.9 rise = 1 from = 1700n to = 1750n

* 2 ns dip must fire, conduction must not
meas tran dip_peak max v(vxn) from = 400n to = 450n
meas tran dip_width trig v(vxn) val = 0.9 rise = 1 from = 400n targ v(vxn) val = 0.9 fall = 1 from = 400n
meas tran conduction_peak max v(vxn) from = 255n to = 350n

* recovery from a 5 ns dip to -0.85 V
meas tran dip_return when v(vx) = $&vxn_threshold rise = 1 from = 621n to = 650n
meas tran dip_release when v(vxn) = 0.9 fall = 1 from = 621n to = 700n

* dip right after the low-side turn-off
meas tran release_peak max v(vxn) from = 1445n to = 1470n

* supply current: idle, VXN load on, VXH load on, disabled
meas tran supply_idle avg i(vsupply) from = 450n to = 495n
meas tran supply_low avg i(vsupply) from = 130n to = 148n
meas tran supply_high avg i(vsupply) from = 1810n to = 1840n
meas tran supply_off avg i(vsupply) from = 1950n to = 2000n
meas tran supply_before avg i(vsupply) from = 20n to = 48n

if (cross_low eq missing) or (out_low eq missing) or (en_rise eq missing) or (cross_high eq missing) or (out_high eq missing)
  echo "vxneg: delay measure failed"
  quit 1
end
if (cross_low_slow eq missing) or (out_low_slow eq missing) or (cross_high_slow eq missing) or (out_high_slow eq missing)
  echo "vxneg: slow-edge delay measure failed"
  quit 1
end
if (dip_peak eq missing) or (dip_width eq missing) or (conduction_peak eq missing) or (dip_return eq missing) or (dip_release eq missing) or (release_peak eq missing)
  echo "vxneg: dip measure failed"
  quit 1
end
if (supply_idle eq missing) or (supply_low eq missing) or (supply_high eq missing) or (supply_off eq missing) or (supply_before eq missing)
  echo "vxneg: supply measure failed"
  quit 1
end

echo "vxh_threshold_v = $&vxh_threshold"
let value = vxn_threshold * 1e3
echo "vxn_threshold_mv = $&value"
let value = (out_low - cross_low) * 1e9
echo "vxn_delay_ns = $&value"
let value = (cross_low - en_rise) * 1e9
echo "vxn_after_enable_ns = $&value"
let value = (out_high - cross_high) * 1e9
echo "vxh_delay_ns = $&value"
let value = (out_low_slow - cross_low_slow) * 1e9
echo "vxn_delay_slow_ns = $&value"
let value = (out_high_slow - cross_high_slow) * 1e9
echo "vxh_delay_slow_ns = $&value"
let value = dip_width * 1e9
echo "vxn_dip_peak_v = $&dip_peak"
echo "vxn_dip_width_ns = $&value"
echo "vxn_conduction_peak_v = $&conduction_peak"
let value = (dip_release - dip_return) * 1e9
echo "vxn_recovery_ns = $&value"
echo "vxn_release_peak_v = $&release_peak"
let value = -supply_idle * 1e6
echo "ivdd_idle_ua = $&value"
let value = -supply_low * 1e6
echo "ivdd_vx_low_ua = $&value"
let value = -supply_high * 1e6
echo "ivdd_vx_high_ua = $&value"
let value = -supply_off * 1e6
echo "ivdd_disabled_ua = $&value"
let value = -supply_before * 1e6
echo "ivdd_before_enable_ua = $&value"

* largest voltage across any 1.8 V device terminal pair
set lv_value = 0
* begin 1.8 V device pairs of loizcd_vxneg
let lv_run = 0
let stress = vecmax(abs(0 - v(en)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(0 - v(vxh)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(0 - v(vxn)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(0 - v(xvxneg.vxh_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(0 - v(xvxneg.vxh_stack)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(0 - v(xvxneg.vxn_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(0 - v(xvxneg.vxn_stack)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(en) - v(vdd18)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(en) - v(xvxneg.vxh_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(en) - v(xvxneg.vxh_stack)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(en) - v(xvxneg.vxn_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(en) - v(xvxneg.vxn_stack)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(vdd18) - v(vxh)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(vdd18) - v(vxn)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(vdd18) - v(xvxneg.vxh_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(vdd18) - v(xvxneg.vxn_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(vxh) - v(xvxneg.vxh_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let stress = vecmax(abs(v(vxn) - v(xvxneg.vxn_b)))
let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
let lv_prev = $lv_value
let lv_run = 0.5 * (lv_run + lv_prev + abs(lv_run - lv_prev))
set lv_value = "$&lv_run"
* end 1.8 V device pairs
echo "lv_stress_v = $lv_value"
.endc

.end
