loizcd_set testbench
* ------------------------------------------------------------------------------
* set.sp  set comparator testbench
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_set.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------

* slow ramp down and up through 1.70 V at 5 mV/us, then steps of 20 mV
* beyond the trip, which is 10 mV of overdrive at the comparator input
.param high    = 1.75
.param low     = 1.65
.param above   = 1.72
.param below   = 1.68
.param edge    = 1n

vdd18src  vdd18   0       {vdd}
vidd      vdd18   vddset  0
vrefsrc   vrefsrc 0       0.85
rref      vrefsrc vref    10k
voutsrc   voutsrc 0       pwl(0 {high} 5u {high} 25u {low} 30u {low} 50u {high}
+                             60u {above} 70u {above} {70u + edge} {below}
+                             80u {below} {80u + edge} {above})
rout      voutsrc vouts   0.1
vivout    vouts   vout    0
ib        ib      0       1u

xset      vout    vref    set     ib      vddset  0       loizcd_set

xload     set     0       0       vdd18   vdd18   setbuf  sky130_fd_sc_hd__buf_2
cload     setbuf  0       20f

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vout) v(set) v(vdd18) i(vidd) i(vivout)
tran 10n 90u

let setrel = v(set) - v(vdd18) / 2

* trip points on the slow ramp
meas tran tfall when setrel=0 rise=1
meas tran trise when setrel=0 fall=1
meas tran vfall find v(vout) at=$&tfall
meas tran vrise find v(vout) at=$&trise
let vtrip_fall_v = vfall
let vtrip_rise_v = vrise
let error_fall_mv = (vfall / 2 - 0.85) * 1e3
let error_rise_mv = (vrise / 2 - 0.85) * 1e3
let hysteresis_mv = (vrise - vfall) * 1e3

* delay with 10 mV of overdrive at the comparator input
meas tran dfall trig at=70u targ setrel val=0 rise=2
meas tran drise trig at=80u targ setrel val=0 fall=2
let delay_set_ns   = dfall * 1e9
let delay_clear_ns = drise * 1e9

* supply currents in both states
meas tran iddhigh avg i(vidd)   from=1u to=4u
meas tran iddlow  avg i(vidd)   from=26u to=29u
meas tran idiv    avg i(vivout) from=1u to=4u
let ivdd_clear_ua = iddhigh * 1e6
let ivdd_set_ua   = iddlow * 1e6
let idivider_ua   = idiv * 1e6
let itotal_ua     = (max(iddhigh, iddlow) + idiv) * 1e6

echo "vtrip_fall_v = $&vtrip_fall_v"
echo "vtrip_rise_v = $&vtrip_rise_v"
echo "error_fall_mv = $&error_fall_mv"
echo "error_rise_mv = $&error_rise_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_set_ns = $&delay_set_ns"
echo "delay_clear_ns = $&delay_clear_ns"
echo "ivdd_clear_ua = $&ivdd_clear_ua"
echo "ivdd_set_ua = $&ivdd_set_ua"
echo "idivider_ua = $&idivider_ua"
echo "itotal_ua = $&itotal_ua"
.endc

.end
