loizcd_vxneg first ring dips in the drawn core
* ------------------------------------------------------------------------------
* vxn_ring.sp  smallest turn-off current whose ring fires VXN
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_core.spice
.include $ROOT/spice/loizcd_azcd.spice
.include $ROOT/spice/loizcd_vxneg.spice
.include $ROOT/spice/loizcd_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Each slot of 200 ns holds one turn-off: the low side conducts with VX at
* 0 V from 20 ns, LSG falls at 49 ns, and from 50 ns VX follows the first
* quarter of the ring that the left current drives through the coil and the
* node capacitance, down and back up to VOUT, where it is held. The current
* rises by 0.25 mA a slot from 0.25 mA. The node capacitance cvx is not
* set here: it comes with the corner, from the charge of cvx.sp, for example
* `tclsh scripts/blockbench.tcl benches/model/vxn_ring.sp tt cvx=4.46p`.
.param lcoil   = 3u
.param vout_v  = 1.7
.param first   = 0.25m
.param step    = 0.25m
.param slots   = 16
.param slot    = 200n
.param start   = 100n

.param z0      = {sqrt(lcoil / cvx)}
.param w0      = {1 / sqrt(lcoil * cvx)}

* ngspice found no function nested three deep in a B source, so each
* function here calls at most one other.
.func slot_of(t)    {max(floor((t - start) / slot), 0)}
.func time_in(t)    {t - start - slot * max(floor((t - start) / slot), 0)}
.func swing_of(t)   {z0 * (first + step * slot_of(t))}
.func phase_of(t)   {atan(swing_of(t) / vout_v)}

bvx       vx_source  0       v = {time_in(time) < 20n ? vout_v : time_in(time) < 50n ? 0 :
+                                 w0 * (time_in(time) - 50n) > 1.5708 + phase_of(time) ? vout_v :
+                                 vout_v - sqrt(vout_v * vout_v + swing_of(time) * swing_of(time))
+                                 * cos(w0 * (time_in(time) - 50n) - phase_of(time))}
rvx       vx_source  vx      5
cvx_load  vx         0       1p

vlsg      lsg_source 0       pulse(0 {vbat} {start + 20n} 1n 1n 28n {slot})
rlsg      lsg_source lsg     100
clsg      lsg        0       0.5p

* ------------------------------------------------------------------------------
* Supplies, bias and enable
* ------------------------------------------------------------------------------

vsupply   vdd_source 0       {vdd}
rsupply   vdd_source vdd18   0.5
cdecap    vdd18      0       100p

ibias     vdd18      ibias   1u
xbias     ibias en 0 0 ib_set ib_azcd ib_vxneg ib_ipk ib_osc vdd18 0 loizcd_bias
vset_load ib_set     vdd18   0
vipk_load ib_ipk     vdd18   0

ven_in    en_in      0       pwl(0 0 20n 0 20.2n {vdd})
xen_buf   en_in 0 0 vdd18 vdd18 en sky130_fd_sc_hd__buf_2
cen       en         0       20f

xvxn_buf  vxn 0 0 vdd18 vdd18 vxn_out sky130_fd_sc_hd__buf_1
xvxh_buf  vxh 0 0 vdd18 vdd18 vxh_out sky130_fd_sc_hd__buf_1

xcore     vx lsg 0 0 en 0 0 0 0 zc vxn vxh ib_azcd ib_vxneg vdd18 0 loizcd_core

.csparam first_a = {first}
.csparam step_a  = {step}
.csparam slots_n = {slots}
.csparam slot_s  = {slot}
.csparam start_s = {start}
.csparam vdd_v   = {vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* VXN is read from the dip to the end of its slot. The smallest current that
* fires it is printed once every larger one fires too and the smallest
* tried does not.
.control
set num_threads=1
option method=gear
save v(vx) v(vxn)
let stop = start_s + slots_n * slot_s
tran 0.05n $&stop 0 0.1n

let k = 0
let fired = vector(slots_n)
while k lt slots_n
  let from = start_s + k * slot_s + 50n
  let to = start_s + (k + 1) * slot_s - 1n
  let peak = -1
  meas tran peak max v(vxn) from = $&from to = $&to
  if peak lt 0
    echo "vxn_ring: measure failed in slot $&k"
    quit 1
  end
  let fired[k] = peak gt 0.5 * vdd_v
  let k = k + 1
end

let smallest = -1
let k = slots_n - 1
while k ge 0
  if fired[k] eq 0
    break
  end
  let smallest = k
  let k = k - 1
end
if smallest le 0
  echo "vxn_ring: no slot brackets the smallest current that fires VXN"
  quit 1
end
let k = 0
while k lt smallest
  if fired[k] ne 0
    echo "vxn_ring: a smaller current fired VXN too"
    quit 1
  end
  let k = k + 1
end
let value = (first_a + step_a * smallest - 0.5 * step_a) * 1e3
echo "vxn_ring_fire_ma = $&value"
.endc

.end
