loizcd_azcd testbench
* ------------------------------------------------------------------------------
* azcd.sp  AZCD on the real low-side switch
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_ls.spice
.include spice/loizcd_azcd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* run parameters
* ------------------------------------------------------------------------------

* coil current ramp (A, s, A/s), enable time, code bits and LSG dead time
.param current_start = 35m
.param current_end   = -5m
.param ramp_time     = 100n
.param slope         = -0.57e6
.param enable_time   = 20n
.param enable        = 1
.param bit0          = 0
.param bit1          = 0
.param bit2          = 0
.param bit3          = 0
.param gate_off      = 10u
.param gate_on       = 10.1u

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

vsupply   vdd_source 0       {vdd}
rsupply   vdd_source vdd18   0.5
cdecap    vdd18      0       100p

* stands in for the loizcd_bias mirror output
ibias     ib         0       1u

* ------------------------------------------------------------------------------
* low-side switch, gate driver and coil
* ------------------------------------------------------------------------------

* LSG high from the start, with an optional dead time from gate_off to gate_on
vdrive    lsg_drive  0       pwl(0 {vbat} {gate_off} {vbat} {gate_off + 2n} 0
+                            {gate_on} 0 {gate_on + 2n} {vbat})
rdrive    lsg_drive  lsg     10
clsg      lsg        0       0.5p

xls       vx lsg 0 loizcd_ls
cvx       vx         0       1p

* positive current leaves VX toward the output, as in the low-side phase
vout      coil       0       1.7
vcoil     vx         coil_side 0
icoil     coil_side  coil    pwl(0 {current_start} {ramp_time} {current_start}
+                            {ramp_time + (current_end - current_start) / slope} {current_end})

* ------------------------------------------------------------------------------
* logic drivers and load
* ------------------------------------------------------------------------------

ven_in    en_in      0       pwl(0 0 {enable_time} 0 {enable_time + 0.2n} {enable * vdd})
vc0_in    c0_in      0       {bit0 * vdd}
vc1_in    c1_in      0       {bit1 * vdd}
vc2_in    c2_in      0       {bit2 * vdd}
vc3_in    c3_in      0       {bit3 * vdd}

xen_buf   en_in 0 0 vdd18 vdd18 en sky130_fd_sc_hd__buf_2
xc0_buf   c0_in 0 0 vdd18 vdd18 c0 sky130_fd_sc_hd__buf_2
xc1_buf   c1_in 0 0 vdd18 vdd18 c1 sky130_fd_sc_hd__buf_2
xc2_buf   c2_in 0 0 vdd18 vdd18 c2 sky130_fd_sc_hd__buf_2
xc3_buf   c3_in 0 0 vdd18 vdd18 c3 sky130_fd_sc_hd__buf_2

cen       en         0       20f
czc       zc         0       20f
xzc_buf   zc 0 0 vdd18 vdd18 zc_out sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* detector
* ------------------------------------------------------------------------------

xazcd     vx lsg 0 en c0 c1 c2 c3 zc ib vdd18 0 loizcd_azcd

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
option noinit

* targets in mA: 2.5, 14.5 and 25
let codes  = vector(3)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 15
let target = vector(3)
let target[0] = 2.5e-3
let target[1] = 14.5e-3
let target[2] = 25e-3
let trip = vector(3)

let k = 0
repeat 3
  let code = codes[k]
  let b3 = floor(code / 8)
  let b2 = floor((code - 8 * b3) / 4)
  let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3

  * static trip, 10 uA/ns from 6 mA above the target, crossed near 700 ns
  let start = target[k] + 6e-3
  alterparam current_start = $&start
  alterparam current_end = -5m
  alterparam slope = -1e4
  alterparam ramp_time = 100n
  reset
  save i(vcoil) v(zc) i(vsupply)
  tran 0.1n 900n 0 0.5n
  meas tran zc_rise when v(zc) = 0.9 rise = 1
  meas tran trip_static find i(vcoil) when v(zc) = 0.9 rise = 1
  meas tran supply_on avg i(vsupply) from = 60n to = 100n
  let trip[k] = trip_static
  let value = trip_static * 1e3
  echo "trip_static_code{$&code}_ma = $&value"
  let value = -supply_on * 1e6
  echo "ivdd_on_code{$&code}_ua = $&value"
  destroy all

  * falling ramp at 0.57 mA/ns from 35 mA
  alterparam current_start = 35m
  alterparam current_end = -15m
  alterparam slope = -0.57e6
  reset
  save i(vcoil) v(zc) v(vx)
  tran 0.05n 200n 0 0.2n
  meas tran zc_rise when v(zc) = 0.9 rise = 1
  meas tran trip_fast find i(vcoil) when v(zc) = 0.9 rise = 1
  meas tran vx_on find v(vx) at = 90n
  let ron = -vx_on / 35m
  set ron_value = $&ron
  let cross = 100n + (35m - trip[k]) / 0.57e6
  let value = trip_fast * 1e3
  echo "trip_fall_code{$&code}_ma = $&value"
  let value = (zc_rise - cross) * 1e9
  echo "delay_fall_code{$&code}_ns = $&value"
  destroy all

  * rising ramp at 0.57 mA/ns from -5 mA
  alterparam current_start = -5m
  alterparam current_end = 35m
  alterparam slope = 0.57e6
  reset
  save i(vcoil) v(zc)
  tran 0.05n 200n 0 0.2n
  meas tran zc_fall when v(zc) = 0.9 fall = 1
  meas tran trip_rise find i(vcoil) when v(zc) = 0.9 fall = 1
  let cross = 100n + (trip[k] + 5m) / 0.57e6
  let value = trip_rise * 1e3
  echo "trip_rise_code{$&code}_ma = $&value"
  let value = (zc_fall - cross) * 1e9
  echo "delay_rise_code{$&code}_ns = $&value"
  destroy all
  let k = k + 1
end

* code 8 with VX ramping at 1 mV/ns
echo "ron_ohm = $ron_value"
let ramp = -1e6 / $ron_value
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
alterparam current_start = 35m
alterparam current_end = -15m
alterparam slope = $&ramp
alterparam ramp_time = 100n
reset
save i(vcoil) v(zc)
tran 0.05n 200n 0 0.2n
meas tran zc_rise when v(zc) = 0.9 rise = 1
let cross = 100n + (35m - trip[1]) / (-ramp)
let value = (zc_rise - cross) * 1e9
echo "delay_1mv_code8_ns = $&value"
destroy all

* standby supply with the switch conducting 35 mA
alterparam enable = 0
alterparam current_start = 35m
alterparam current_end = 35m
alterparam slope = -0.57e6
reset
save i(vsupply) v(zc)
tran 0.5n 600n 0 2n
meas tran supply_standby avg i(vsupply) from = 400n to = 600n
let value = -supply_standby * 1e6
echo "ivdd_standby_ua = $&value"
destroy all

* ready with LSG high: enable at 100 ns, code-15 trip crossed 15 ns later
alterparam enable = 1
alterparam enable_time = 100n
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
let start = 100n - (35m - trip[2]) / 0.57e6 + 15n
alterparam current_start = 35m
alterparam current_end = -5m
alterparam ramp_time = $&start
alterparam slope = -0.57e6
reset
save i(vcoil) v(zc) v(en) v(xazcd.ready)
tran 0.05n 200n 0 0.2n
meas tran en_rise when v(en) = 0.9 rise = 1
meas tran ready_rise when v(xazcd.ready) = 0.9 rise = 1
let value = (ready_rise - en_rise) * 1e9
echo "ready_ns = $&value"
meas tran zc_before max v(zc) from = 100n to = 115n
meas tran zc_rise when v(zc) = 0.9 rise = 1
meas tran trip_ready find i(vcoil) when v(zc) = 0.9 rise = 1
echo "ready_zc_max_before_v = $&zc_before"
let value = (zc_rise - en_rise) * 1e9
echo "ready_en_to_zc_ns = $&value"
let value = trip_ready * 1e3
echo "ready_trip_code15_ma = $&value"
destroy all

* ready in a dead time: LSG falls at 90 ns, enable at 94 ns, LSG rises at 97 ns
* and the mask counts from LSG
alterparam enable_time = 94n
alterparam gate_off = 90n
alterparam gate_on = 97n
let start = 94n - (35m - trip[2]) / 0.57e6 + 15n
alterparam ramp_time = $&start
reset
save i(vcoil) v(zc) v(en) v(vx) v(xazcd.ready)
tran 0.05n 200n 0 0.2n
meas tran en_rise when v(en) = 0.9 rise = 1
meas tran ready_rise when v(xazcd.ready) = 0.9 rise = 1
let value = (ready_rise - en_rise) * 1e9
echo "dead_ready_ns = $&value"
meas tran vx_min min v(vx) from = 90n to = 100n
meas tran zc_before max v(zc) from = 94n to = 109n
meas tran zc_rise when v(zc) = 0.9 rise = 1
meas tran trip_ready find i(vcoil) when v(zc) = 0.9 rise = 1
echo "dead_vx_min_v = $&vx_min"
echo "dead_zc_max_before_v = $&zc_before"
let value = (zc_rise - en_rise) * 1e9
echo "dead_en_to_zc_ns = $&value"
let value = trip_ready * 1e3
echo "dead_trip_code15_ma = $&value"
.endc

.end
