loizcd_azcd testbench
* ------------------------------------------------------------------------------
* azcd.sp  AZCD on the real low-side switch
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_hs.spice
.include spice/loizcd_ls.spice
.include spice/loizcd_azcd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* run parameters
* ------------------------------------------------------------------------------

* coil current ramp (A, s, A/s) with a floor, enable time, code bits, LSG
* dead time, a later LSG fall, a code toggle, a VX rest resistor and a
* high-side phase
.param current_start = 35m
.param current_end   = -5m
.param ramp_time     = 100n
.param slope         = -0.57e6
.param enable_time   = 20n
.param disable_time  = 10
.param enable        = 1
.param bit0          = 0
.param bit1          = 0
.param bit2          = 0
.param bit3          = 0
.param toggle_time   = 10
.param gate_off      = 10u
.param gate_on       = 10.1u
.param gate_last     = 20u
.param rest_r        = 1e12
.param hs_on         = 10
.param hs_off        = 10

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

* LSG high from the start, with an optional dead time from gate_off to
* gate_on and a final fall at gate_last
vdrive    lsg_drive  0       pwl(0 {vbat} {gate_off} {vbat} {gate_off + 2n} 0
+                            {gate_on} 0 {gate_on + 2n} {vbat}
+                            {gate_last} {vbat} {gate_last + 2n} 0)
rdrive    lsg_drive  lsg     10
clsg      lsg        0       0.5p

xls       vx lsg 0 loizcd_ls

* high side, off unless a run gives it a phase from hs_on to hs_off
vbattery  battery    0       {vbat}
vhsg      hsg_drive  0       pwl(0 {vbat} {hs_on} {vbat} {hs_on + 1n} 0
+                            {hs_off} 0 {hs_off + 1n} {vbat})
rhsg      hsg_drive  hsg     10
xhs       vx hsg battery loizcd_hs
cvx       vx         0       1p

* positive current leaves VX toward the output, as in the low-side phase
vout      coil       0       1.7
vcoil     vx         coil_side 0
icoil     coil_side  coil    pwl(0 {current_start} {ramp_time} {current_start}
+                            {ramp_time + (current_end - current_start) / slope} {current_end})

* VX at VOUT between pulses, through the damper's resistance
vrest     rest       0       1.7
rrest     vx         rest    {rest_r}

* ------------------------------------------------------------------------------
* logic drivers and load
* ------------------------------------------------------------------------------

ven_in    en_in      0       pwl(0 0 {enable_time} 0 {enable_time + 0.2n} {enable * vdd}
+                            {disable_time} {enable * vdd} {disable_time + 0.2n} 0)
vc0_in    c0_in      0       pwl(0 {bit0 * vdd} {toggle_time} {bit0 * vdd} {toggle_time + 0.2n} {(1 - bit0) * vdd})
vc1_in    c1_in      0       pwl(0 {bit1 * vdd} {toggle_time} {bit1 * vdd} {toggle_time + 0.2n} {(1 - bit1) * vdd})
vc2_in    c2_in      0       pwl(0 {bit2 * vdd} {toggle_time} {bit2 * vdd} {toggle_time + 0.2n} {(1 - bit2) * vdd})
vc3_in    c3_in      0       pwl(0 {bit3 * vdd} {toggle_time} {bit3 * vdd} {toggle_time + 0.2n} {(1 - bit3) * vdd})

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

* Every measure is preset to a sentinel and checked after its run, because a
* failed meas keeps the old value. A failed measure ends ngspice with exit 1.
.control
set num_threads=1
option noinit
let missing = -1e30

* Static trip at 20 uA/ns. Each ramp starts 18 mA above the expected trip
* of its code (-1 mA + 1.3 mA x code) to leave room for mismatch.
let codes = vector(5)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 8
let codes[3] = 12
let codes[4] = 15
let trip = vector(16)

let k = 0
repeat 5
  let code = codes[k]
  let b3 = floor(code / 8)
  let b2 = floor((code - 8 * b3) / 4)
  let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  let expected = -1m + 1.3m * code
  let start = expected + 18m
  let stop = expected - 18m
  alterparam current_start = $&start
  alterparam current_end = $&stop
  alterparam slope = -2e4
  alterparam ramp_time = 100n
  reset
  save i(vcoil) v(zc) i(vsupply)
  tran 0.1n 2000n 0 0.5n
  let trip_static = missing
  let supply_on = missing
  meas tran trip_static find i(vcoil) when v(zc) = 0.9 rise = 1
  meas tran supply_on avg i(vsupply) from = 60n to = 100n
  if (trip_static eq missing) or (supply_on eq missing)
    echo "azcd: static trip measure failed at code $&code"
    quit 1
  end
  let trip[code] = trip_static
  let value = trip_static * 1e3
  echo "trip_static_code{$&code}_ma = $&value"
  let value = -supply_on * 1e6
  echo "ivdd_on_code{$&code}_ua = $&value"
  destroy all
  let k = k + 1
end
let value = (trip[15] - trip[0]) / 15 * 1e3
echo "trip_step_ma = $&value"

* falling and rising ramps at 0.567 mA/ns, codes 0, 8 and 15
let fast = vector(3)
let fast[0] = 0
let fast[1] = 8
let fast[2] = 15
let k = 0
repeat 3
  let code = fast[k]
  let b3 = floor(code / 8)
  let b2 = floor((code - 8 * b3) / 4)
  let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  let level = trip[code]

  let stop = level - 20m
  alterparam current_start = 35m
  alterparam current_end = $&stop
  alterparam slope = -0.567e6
  alterparam ramp_time = 100n
  reset
  save i(vcoil) v(zc) v(vx)
  tran 0.05n 200n 0 0.2n
  let zc_rise = missing
  let trip_fast = missing
  let vx_on = missing
  meas tran zc_rise when v(zc) = 0.9 rise = 1
  meas tran trip_fast find i(vcoil) when v(zc) = 0.9 rise = 1
  meas tran vx_on find v(vx) at = 90n
  if (zc_rise eq missing) or (trip_fast eq missing) or (vx_on eq missing)
    echo "azcd: falling ramp measure failed at code $&code"
    quit 1
  end
  let ron = -vx_on / 35m
  set ron_value = $&ron
  let cross = 100n + (35m - level) / 0.567e6
  let value = trip_fast * 1e3
  echo "trip_fall_code{$&code}_ma = $&value"
  let value = (zc_rise - cross) * 1e9
  echo "delay_fall_code{$&code}_ns = $&value"
  destroy all

  let start = level - 20m
  let stop = level + 20m
  alterparam current_start = $&start
  alterparam current_end = $&stop
  alterparam slope = 0.567e6
  reset
  save i(vcoil) v(zc)
  tran 0.05n 200n 0 0.2n
  let zc_fall = missing
  let trip_rise = missing
  meas tran zc_fall when v(zc) = 0.9 fall = 1
  meas tran trip_rise find i(vcoil) when v(zc) = 0.9 fall = 1
  if (zc_fall eq missing) or (trip_rise eq missing)
    echo "azcd: rising ramp measure failed at code $&code"
    quit 1
  end
  let cross = 100n + 20m / 0.567e6
  let value = trip_rise * 1e3
  echo "trip_rise_code{$&code}_ma = $&value"
  let value = (zc_fall - cross) * 1e9
  echo "delay_rise_code{$&code}_ns = $&value"
  destroy all
  let k = k + 1
end
echo "ron_ohm = $ron_value"

* code 8 with VX ramping at 1 mV/ns
let ramp = -1e6 / $ron_value
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
let stop = trip[8] - 20m
alterparam current_start = 35m
alterparam current_end = $&stop
alterparam slope = $&ramp
alterparam ramp_time = 100n
reset
save i(vcoil) v(zc)
tran 0.05n 200n 0 0.2n
let zc_rise = missing
meas tran zc_rise when v(zc) = 0.9 rise = 1
if zc_rise eq missing
  echo "azcd: 1 mV/ns measure failed"
  quit 1
end
let cross = 100n + (35m - trip[8]) / (-ramp)
let value = (zc_rise - cross) * 1e9
echo "delay_1mv_code8_ns = $&value"
destroy all

* standby between pulses: LSG low, no coil current, VX at VOUT
alterparam enable = 0
alterparam current_start = 0
alterparam current_end = 0
alterparam gate_off = 1n
alterparam gate_on = 10u
alterparam rest_r = 1k
reset
save i(vsupply) v(vx)
tran 0.5n 600n 0 2n
let supply_standby = missing
let vx_rest = missing
meas tran supply_standby avg i(vsupply) from = 400n to = 600n
meas tran vx_rest find v(vx) at = 500n
if (supply_standby eq missing) or (vx_rest eq missing)
  echo "azcd: standby measure failed"
  quit 1
end
let value = -supply_standby * 1e6
echo "ivdd_standby_ua = $&value"
echo "standby_vx_v = $&vx_rest"
destroy all

* standby with the switch conducting 35 mA
alterparam current_start = 35m
alterparam current_end = 35m
alterparam gate_off = 10u
alterparam rest_r = 1e12
reset
save i(vsupply)
tran 0.5n 600n 0 2n
let supply_standby = missing
meas tran supply_standby avg i(vsupply) from = 400n to = 600n
if supply_standby eq missing
  echo "azcd: standby measure failed"
  quit 1
end
let value = -supply_standby * 1e6
echo "ivdd_standby_lsg_high_ua = $&value"
destroy all

* ready with LSG high: enable at 100 ns, code-15 trip crossed 15 ns later
alterparam enable = 1
alterparam enable_time = 100n
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
let start = 100n - (35m - trip[15]) / 0.567e6 + 15n
let stop = trip[15] - 20m
alterparam current_start = 35m
alterparam current_end = $&stop
alterparam ramp_time = $&start
alterparam slope = -0.567e6
reset
save i(vcoil) v(zc) v(en) v(xazcd.ready)
tran 0.05n 200n 0 0.2n
let en_rise = missing
let ready_rise = missing
let zc_before = missing
let zc_rise = missing
let trip_ready = missing
meas tran en_rise when v(en) = 0.9 rise = 1
meas tran ready_rise when v(xazcd.ready) = 0.9 rise = 1
meas tran zc_before max v(zc) from = 100n to = 115n
meas tran zc_rise when v(zc) = 0.9 rise = 1
meas tran trip_ready find i(vcoil) when v(zc) = 0.9 rise = 1
if (en_rise eq missing) or (ready_rise eq missing) or (zc_before eq missing) or (zc_rise eq missing) or (trip_ready eq missing)
  echo "azcd: ready measure failed"
  quit 1
end
let value = (ready_rise - en_rise) * 1e9
echo "ready_ns = $&value"
echo "ready_zc_max_before_v = $&zc_before"
let value = (zc_rise - en_rise) * 1e9
echo "ready_en_to_zc_ns = $&value"
let value = trip_ready * 1e3
echo "ready_trip_code15_ma = $&value"
destroy all

* Ready in a dead time after a high-side phase, as in the stage: LSG low
* from the start, the high side on from 5 to 300 ns, enable at 304 ns, LSG
* up at 307 ns, and the code-15 trip crossed 15 ns after enable.
alterparam enable_time = 304n
alterparam gate_off = 0.5n
alterparam gate_on = 307n
alterparam hs_on = 5n
alterparam hs_off = 300n
let start = 304n - (35m - trip[15]) / 0.567e6 + 15n
alterparam ramp_time = $&start
reset
save i(vcoil) v(zc) v(en) v(vx) v(xazcd.ready)
tran 0.05n 400n 0 0.2n
let en_rise = missing
let ready_rise = missing
let vx_min = missing
let zc_before = missing
let zc_rise = missing
let trip_ready = missing
meas tran en_rise when v(en) = 0.9 rise = 1
meas tran ready_rise when v(xazcd.ready) = 0.9 rise = 1
meas tran vx_min min v(vx) from = 300n to = 310n
meas tran zc_before max v(zc) from = 304n to = 319n
meas tran zc_rise when v(zc) = 0.9 rise = 1
meas tran trip_ready find i(vcoil) when v(zc) = 0.9 rise = 1
if (en_rise eq missing) or (ready_rise eq missing) or (vx_min eq missing) or (zc_before eq missing) or (zc_rise eq missing) or (trip_ready eq missing)
  echo "azcd: dead-time ready measure failed"
  quit 1
end
let value = (ready_rise - en_rise) * 1e9
echo "dead_ready_ns = $&value"
echo "dead_vx_min_v = $&vx_min"
echo "dead_zc_max_before_v = $&zc_before"
let value = (zc_rise - en_rise) * 1e9
echo "dead_en_to_zc_ns = $&value"
let value = trip_ready * 1e3
echo "dead_trip_code15_ma = $&value"
destroy all

* Enabled in the same dead time with the coil current far above the trip,
* as after the peak: LSG rises at 307 ns with 35 mA, which then falls at
* 0.567 mA/ns to 10 mA below the trip. A ZC edge while the current still lies above the
* code's static trip is an early trip. Enable falls at 400 ns, LSG at 410 ns
* and the code toggles at 430 ns.
set lv_value = 0
let early = vector(2)
let early[0] = 8
let early[1] = 15
let k = 0
repeat 2
  let code = early[k]
  let b3 = floor(code / 8)
  let b2 = floor((code - 8 * b3) / 4)
  let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam enable_time = 304n
  alterparam disable_time = 400n
  alterparam gate_off = 0.5n
  alterparam gate_on = 307n
  alterparam gate_last = 410n
  alterparam hs_on = 5n
  alterparam hs_off = 300n
  alterparam toggle_time = 430n
  let stop = trip[code] - 10m
  alterparam current_start = 35m
  alterparam current_end = $&stop
  alterparam ramp_time = 307n
  alterparam slope = -0.567e6
  reset
  save i(vcoil) v(zc) v(en) v(xazcd.ready)
* begin 1.8 V device nodes of loizcd_azcd
  save v(c0) v(c1) v(c2) v(c3) v(en) v(vdd18)
  save v(xazcd.compare) v(xazcd.en_b) v(xazcd.kick) v(xazcd.mirror) v(xazcd.out2) v(xazcd.ready)
  save v(xazcd.ready_b) v(xazcd.ready_ramp) v(xazcd.select0) v(xazcd.select0_stack) v(xazcd.select1) v(xazcd.select1_stack)
  save v(xazcd.select2) v(xazcd.select2_stack) v(xazcd.select3) v(xazcd.select3_stack) v(xazcd.tail)
* end 1.8 V device nodes
  tran 0.05n 460n 0 0.2n
  let en_rise = missing
  let ready_rise = missing
  let zc_rise = missing
  let zc_current = missing
  meas tran en_rise when v(en) = 0.9 rise = 1
  meas tran ready_rise when v(xazcd.ready) = 0.9 rise = 1
  meas tran zc_rise when v(zc) = 0.9 rise = 1
  meas tran zc_current find i(vcoil) when v(zc) = 0.9 rise = 1
  if (en_rise eq missing) or (ready_rise eq missing) or (zc_rise eq missing) or (zc_current eq missing)
    echo "azcd: early-trip measure failed at code $&code"
    quit 1
  end
  let value = zc_current * 1e3
  echo "dead_high_zc_code{$&code}_ma = $&value"
  let value = zc_current gt trip[code]
  echo "dead_high_early_code{$&code} = $&value"
  let value = (ready_rise - en_rise) * 1e9
  echo "dead_high_ready_code{$&code}_ns = $&value"
* begin 1.8 V device pairs of loizcd_azcd
  let lv_run = 0
  let stress = vecmax(abs(0 - v(c0)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(c1)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(c2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(c3)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(en)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.compare)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.en_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.kick)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.ready)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.ready_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.ready_ramp)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select0)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select0_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select1)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select1_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select2_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select3)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.select3_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(0 - v(xazcd.tail)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c0) - v(vdd18)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c0) - v(xazcd.select0)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c0) - v(xazcd.select0_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c1) - v(vdd18)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c1) - v(xazcd.select1)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c1) - v(xazcd.select1_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c2) - v(vdd18)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c2) - v(xazcd.select2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c2) - v(xazcd.select2_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c3) - v(vdd18)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c3) - v(xazcd.select3)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(c3) - v(xazcd.select3_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(vdd18)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.en_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select0)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select0_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select1)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select1_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select2_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select3)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.select3_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(en) - v(xazcd.tail)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.compare)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.en_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.kick)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.mirror)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.out2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.ready)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.ready_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.ready_ramp)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.select0)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.select1)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.select2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(vdd18) - v(xazcd.select3)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.compare) - v(xazcd.out2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.compare) - v(xazcd.ready_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.en_b) - v(xazcd.kick)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.en_b) - v(xazcd.ready_ramp)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.en_b) - v(xazcd.select0_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.en_b) - v(xazcd.select1_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.en_b) - v(xazcd.select2_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.en_b) - v(xazcd.select3_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.mirror) - v(xazcd.out2)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.out2) - v(xazcd.ready)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.ready) - v(xazcd.ready_b)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.ready_b) - v(xazcd.ready_ramp)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.select0) - v(xazcd.select0_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.select1) - v(xazcd.select1_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.select2) - v(xazcd.select2_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let stress = vecmax(abs(v(xazcd.select3) - v(xazcd.select3_stack)))
  let lv_run = 0.5 * (lv_run + stress + abs(lv_run - stress))
  let lv_prev = $lv_value
  let lv_run = 0.5 * (lv_run + lv_prev + abs(lv_run - lv_prev))
  set lv_value = "$&lv_run"
* end 1.8 V device pairs
  destroy all
  let k = k + 1
end
echo "lv_stress_v = $lv_value"
.endc

.end
