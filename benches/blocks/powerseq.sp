loizcd power sequencing testbench
* ------------------------------------------------------------------------------
* powerseq.sp  supply ramps and VDD18 loss on the power path
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_lvlsh.spice
.include spice/loizcd_drv.spice
.include spice/loizcd_hs.spice
.include spice/loizcd_ls.spice

* command buffer, the devices of sky130_fd_sc_hd__buf_2
.subckt cmdbuf A X VPWR VGND
xn1  X    mid  VGND  VGND  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15
+ ad=0.17 as=0.17 pd=1.82 ps=1.82
xn2  VGND mid  X     VGND  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15
+ ad=0.17 as=0.17 pd=1.82 ps=1.82
xp1  X    mid  VPWR  VPWR  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15
+ ad=0.26 as=0.26 pd=2.52 ps=2.52
xp2  VPWR mid  X     VPWR  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15
+ ad=0.26 as=0.26 pd=2.52 ps=2.52
xp3  mid  A    VPWR  VPWR  sky130_fd_pr__pfet_01v8_hvt  w=0.64  l=0.15
+ ad=0.17 as=0.17 pd=1.8 ps=1.8
xn3  mid  A    VGND  VGND  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15
+ ad=0.11 as=0.11 pd=1.36 ps=1.36
.ends cmdbuf

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------

* VBAT ramps first with VDD18 at 0. VDD18 then ramps with both commands low,
* is cut twice, once in a high-side phase and once in a low-side phase, and
* at last falls slowly with both commands low.
vbatsrc  batsrc  0  pwl(0 0  2u {vbat})
rbat     batsrc  batcap  50m
cbat     batcap  0       10u
lbat     batcap  batpin  1n
rbatpin  batpin  vbatp   20m
vbatdrv  vbatp   vbatd   0

vvdd  vddsrc  0  pwl(0 0  5u 0  5.5u {vdd}
+                    7.54u {vdd}  7.56u 0  8.5u 0  9u {vdd}
+                    9.61u {vdd}  9.63u 0  10.5u 0  11u {vdd}
+                    11.5u {vdd}  12.5u 0)
rvdd  vddsrc  vdd18i  1
vvddm vdd18i  vdd18   0

vpgnd  pgnd  0  0
vvss   vss   0  0

* ------------------------------------------------------------------------------
* commands
* ------------------------------------------------------------------------------

* a normal pulse at 6.5 us, the high-side cut at 7.5 us, the low-side cut at
* 9.5 us
vhscmd  hscmd  0  pwl(0 0  6.5u 0  6.5003u 1.8  6.58u 1.8  6.5803u 0
+                          7.5u 0  7.5003u 1.8  8u 1.8  8.0003u 0
+                          9.5u 0  9.5003u 1.8  9.58u 1.8  9.5803u 0)
vlscmd  lscmd  0  pwl(0 0  6.58u 0  6.5803u 1.8  6.64u 1.8  6.6403u 0
+                          9.58u 0  9.5803u 1.8  10u 1.8  10.0003u 0)
xbufhs  hscmd  hson  vdd18  vss  cmdbuf
xbufls  lscmd  lson  vdd18  vss  cmdbuf
chson   hson  0  20f
clson   lson  0  20f

* ------------------------------------------------------------------------------
* driver, switches and output
* ------------------------------------------------------------------------------

xdrv  hson  lson  hsg  lsg  vdd18  vbatd  vss  pgnd  loizcd_drv
chsg  hsg  0  0.5p
clsg  lsg  0  0.5p

xhs  vx  hsg  vbatp  loizcd_hs
xls  vx  lsg  pgnd   loizcd_ls
cvx  vx  0    1p

vcoil  vx    vxl   0
lcoil  vxl   vxr   3u
rcoil  vxr   vout  0.314

* The ground side of the output capacitor steps to 1.7 V between 2.5 and 3 us,
* which charges the output after the VBAT ramp and before VDD18 comes up.
* Charged any earlier, it would feed the empty battery through the high-side
* body diode.
cout   vout   vesr  4.7u
resr   vesr   vlift 10m
vlift  vlift  0     pwl(0 0  2.5u 0  3u 1.7)
rload  vout   0     1k

.csparam vbatc={vbat}

.control
set num_threads=1
save v(lsg) v(hsg) v(vbatp) v(vdd18) v(xdrv.rst) i(vcoil) i(vbatdrv) i(vvddm)
save @m.xdrv.xdetp.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 50p 12.6u

let vb = vbatc
let vhi = vb - 1
let abscoil = abs(i(vcoil))

* coil current averaged over 100 ns windows away from the commanded pulses,
* which removes the free VX ring left by every pulse
let worst = 0
let start = 0.1u
repeat 124
  let stop = start + 100n
  let normal = stop gt 6.45u and start lt 7.1u
  let hscut = stop gt 7.45u and start lt 8.1u
  let lscut = stop gt 9.45u and start lt 10.1u
  if (normal or hscut or lscut) eq 0
    meas tran window avg i(vcoil) from=$&start to=$&stop
    if abs(window) gt worst
      let worst = abs(window)
    end
  end
  let start = stop
end
let icoil_idle_max_ma = worst * 1e3

* raw peak away from the pulses, mostly that free ring
meas tran ring1 max abscoil from=0.1u to=6.45u
meas tran ring2 max abscoil from=7.1u to=7.45u
meas tran ring3 max abscoil from=8.1u to=9.45u
meas tran ring4 max abscoil from=10.1u to=12.6u
let icoil_ring_peak_ma = max(max(ring1, ring2), max(ring3, ring4)) * 1e3

* peak coil current, gate drive and supply currents through the power-up
meas tran ipos_up max i(vcoil) from=0.1u to=6.45u
meas tran ineg_up min i(vcoil) from=0.1u to=6.45u
let icoil_powerup_max_ma = max(abs(ipos_up), abs(ineg_up)) * 1e3
meas tran lsg_up max v(lsg) from=0.1u to=6.45u
let hsdrive = v(vbatp) - v(hsg)
meas tran hsg_up max hsdrive from=0.1u to=6.45u
meas tran ibat_off avg i(vbatdrv) from=4.5u to=4.95u
meas tran idet_on  avg @m.xdrv.xdetp.msky130_fd_pr__pfet_g5v0d10v5[id] from=6u to=6.45u
meas tran ivdd_on  avg i(vvddm) from=6u to=6.45u
let ibat_vdd18_absent_na = ibat_off * 1e9
let idet_na = abs(idet_on) * 1e9
let ivdd_idle_na = ivdd_on * 1e9

* detector trip on the slow fall, release on the first ramp
meas tran vdd_release find v(vdd18) when v(xdrv.rst)=$&vb/2 fall=1
meas tran vdd_trip    find v(vdd18) when v(xdrv.rst)=$&vb/2 rise=4

* cut in the high-side phase
meas tran ihs_cut max i(vcoil) from=7.45u to=8.1u
meas tran t_hs_cut trig v(vdd18) val=1.2 fall=1 targ v(hsg) val=$&vhi rise=3
let icoil_hs_cut_peak_ma = ihs_cut * 1e3
let t_hs_cut_ns = t_hs_cut * 1e9

* cut in the low-side phase
meas tran t_ls_cut trig v(vdd18) val=1.2 fall=2 targ v(lsg) val=1.0 fall=2
let t_ls_cut_ns = t_ls_cut * 1e9

* gate drive after each VDD18 return and through the slow fall
meas tran lsg_ret max v(lsg) from=8.1u to=9.45u
meas tran hsg_ret max hsdrive from=8.1u to=9.45u
meas tran lsg_ret2 max v(lsg) from=10.1u to=12.6u
meas tran hsg_ret2 max hsdrive from=10.1u to=12.6u
let lsg_idle_max_v = max(lsg_up, max(lsg_ret, lsg_ret2))
let hsg_drive_idle_max_v = max(hsg_up, max(hsg_ret, hsg_ret2))

echo "icoil_idle_max_ma = $&icoil_idle_max_ma"
echo "icoil_ring_peak_ma = $&icoil_ring_peak_ma"
echo "icoil_powerup_max_ma = $&icoil_powerup_max_ma"
echo "lsg_idle_max_v = $&lsg_idle_max_v"
echo "hsg_drive_idle_max_v = $&hsg_drive_idle_max_v"
echo "vdd18_trip_v = $&vdd_trip"
echo "vdd18_release_v = $&vdd_release"
echo "t_hs_cut_ns = $&t_hs_cut_ns"
echo "icoil_hs_cut_peak_ma = $&icoil_hs_cut_peak_ma"
echo "t_ls_cut_ns = $&t_ls_cut_ns"
echo "ibat_vdd18_absent_na = $&ibat_vdd18_absent_na"
echo "idet_vbat_na = $&idet_na"
echo "ivdd_idle_na = $&ivdd_idle_na"
.endc

.end
