* loizcd stage: PFM pulses at one load and battery voltage

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_stage.spice
.include $ROOT/spice/loizcd_core.spice
.include $ROOT/spice/loizcd_drv.spice

xstage vbat_pin pgnd_pin vx_pin vout_board vdd18_pin vss_pin vref_pin ibias_pin
+      set ipk zc vxn vxh
+      hs_on ls_on azcd_en ipk_en vxneg_en damp_en code0 code1 code2 code3
+      loizcd_stage

* input and output capacitors, also used by the energy figures
.param cin_f = 10u cout_f = 4.7u

* ------------------------------------------------------------------------------
* Supplies and package
* ------------------------------------------------------------------------------

vbat_src  bat_src    0          {vbat}
rbat_src  bat_src    bat_board  50m
cbat      bat_board  0          {cin_f}
lbat      bat_board  bat_pkg    1n
rbat      bat_pkg    vbat_pin   20m

vdd_src   vdd_src    0          {vdd}
lvdd      vdd_src    vdd_pkg    1n
rvdd      vdd_pkg    vdd18_pin  20m
cvdd      vdd18_pin  0          100p

lpgnd     pgnd_pin   pgnd_pkg   1n
rpgnd     pgnd_pkg   0          20m
lvss      vss_pin    vss_pkg    1n
rvss      vss_pkg    0          20m

* bias and reference
ibias     vdd_src    ibias_pin  1u
vref_src  vref_src   0          0.85
rref      vref_src   vref_pin   10k

* ------------------------------------------------------------------------------
* Coil, output capacitor and load
* ------------------------------------------------------------------------------

lvx       vx_pin     vx_pkg     1n
rvx       vx_pkg     vx_board   20m
lcoil     vx_board   coil_mid   3u
rcoil     coil_mid   vout_board 0.314
resr      vout_board vcap       10m
cout      vcap       0          {cout_f}
vload     vout_board load_mid   0
rload     load_mid   0          {1.7/iload}

.ic v(vcap)=1.7 v(vout_board)=1.7

* A relative tolerance of 1e-2 moved the turn-off currents of the first
* three pulses by less than 0.1 mA against 1e-3 at tt, 3.3 V, 5 mA, and
* runs 2.5 times faster.
.option klu reltol=1e-2

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

vrst_src  rst_src    0          pwl(0 0 100n 0 101n {vdd})
rrst      rst_src    rst_n      100
ven_src   en_src     0          {vdd}
ren       en_src     en         100

* start code, -1 for the reset code
.param start_code = -1
.param start3 = {start_code >= 8 ? 1 : 0}
.param start2 = {start_code - 8 * start3 >= 4 ? 1 : 0}
.param start1 = {start_code - 8 * start3 - 4 * start2 >= 2 ? 1 : 0}
.param start0 = {start_code - 8 * start3 - 4 * start2 - 2 * start1 >= 1 ? 1 : 0}
vstart_load start_load 0 {start_code >= 0 ? vdd : 0}
vstart3     start3     0 {start3 * vdd}
vstart2     start2     0 {start2 * vdd}
vstart1     start1     0 {start1 * vdd}
vstart0     start0     0 {start0 * vdd}

aseq_in  [rst_n en set ipk zc vxn vxh start_load start3 start2 start1 start0]
+        [d_rst_n d_en d_set d_ipk d_zc d_vxn d_vxh
+         d_start_load d_start3 d_start2 d_start1 d_start0] seq_in
aseq     [d_rst_n d_en d_set d_ipk d_zc d_vxn d_vxh
+         d_start_load d_start3 d_start2 d_start1 d_start0]
+        [d_done_long d_done_short d_hs_on d_ls_on d_azcd_en d_ipk_en d_vxneg_en
+         d_damp_en d_code3 d_code2 d_code1 d_code0] sequencer
aseq_out [d_done_long d_done_short d_hs_on d_ls_on d_azcd_en d_ipk_en d_vxneg_en
+         d_damp_en d_code3 d_code2 d_code1 d_code0]
+        [done_long done_short hs_on ls_on azcd_en ipk_en vxneg_en
+         damp_en code3 code2 code1 code0] seq_out

* Bridge delays stand for the kit cells of the synthesised fast paths.
.model seq_in  adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+                         rise_delay=0.15n fall_delay=0.15n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                         t_rise=0.2n t_fall=0.2n

* The co-simulator's output delay stands for a kit flop and gate (0.5 ns).
.model sequencer d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/pfm_cosim.vvp" "+short=10" "+long=20"]

* judged pulses: 17 to 20 at 1 mA and above, 3 to 10 below
.csparam pulses = {iload < 1e-3 ? 10 : 20}
.csparam first  = {iload < 1e-3 ? 3 : 17}

* A pulse of 60 mA peak bounds the run length from above.
.csparam tmax = {20u + 20 * 0.5 * 3u * 0.06 * 0.06 * (1 / (vbat - 1.7) + 1 / 1.7) / iload}
.csparam vdd_v = {vdd}
.csparam cin_v = {cin_f}
.csparam cout_v = {cout_f}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(xstage.lsg) i(lcoil) v(vout_board) v(vcap) v(bat_src) v(bat_board) i(vbat_src) v(vdd_src) i(vdd_src) i(vload) v(done_short) v(done_long) v(set) v(code3) v(code2) v(code1) v(code0)
* 1.8 V device terminals, for vmax_lv_v
* begin generated save lines (scripts/lv_probe.tcl)
save v(azcd_en) v(code0) v(code1) v(code2) v(code3) v(damp_en)
save v(hs_on) v(ibias_pin) v(ipk) v(ipk_en) v(ls_on) v(set)
save v(vdd18_pin) v(vref_pin) v(vss_pin) v(vxh) v(vxn) v(vxneg_en)
save v(xstage.azcd_en_core) v(xstage.code0_core) v(xstage.code1_core) v(xstage.code2_core) v(xstage.code3_core) v(xstage.damp_en_core)
save v(xstage.hs_on_core) v(xstage.ib_azcd) v(xstage.ib_set) v(xstage.ib_vxneg) v(xstage.ipk_core) v(xstage.ipk_en_core)
save v(xstage.ls_on_core) v(xstage.set_core) v(xstage.vxh_core) v(xstage.vxn_core) v(xstage.vxneg_en_core) v(xstage.xbias.ipksrc)
save v(xstage.xbias.vxnegsrc) v(xstage.xcore.xazcd.compare) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.ls_on) v(xstage.xcore.xazcd.mask_stack1) v(xstage.xcore.xazcd.mask_stack2)
save v(xstage.xcore.xazcd.mirror) v(xstage.xcore.xazcd.out2) v(xstage.xcore.xazcd.ready) v(xstage.xcore.xazcd.ready_b) v(xstage.xcore.xazcd.ready_ramp) v(xstage.xcore.xazcd.reset_stack)
save v(xstage.xcore.xazcd.select0) v(xstage.xcore.xazcd.select0_stack) v(xstage.xcore.xazcd.select1) v(xstage.xcore.xazcd.select1_stack) v(xstage.xcore.xazcd.select2) v(xstage.xcore.xazcd.select2_stack)
save v(xstage.xcore.xazcd.select3) v(xstage.xcore.xazcd.select3_stack) v(xstage.xcore.xazcd.tail) v(xstage.xcore.xazcd.zc_b) v(xstage.xcore.xvxneg.high_flag) v(xstage.xcore.xvxneg.low_flag)
save v(xstage.xcore.xvxneg.vxh_b) v(xstage.xcore.xvxneg.vxh_stack) v(xstage.xcore.xvxneg.vxn_b) v(xstage.xcore.xvxneg.vxn_stack) v(xstage.xdrv.xshifths.inb) v(xstage.xdrv.xshiftls.inb)
save v(xstage.xipk.andstk) v(xstage.xipk.enlate) v(xstage.xipk.ipkn) v(xstage.xipk.kick) v(xstage.xipk.kickn) v(xstage.xipk.kickstk)
save v(xstage.xipk.lat) v(xstage.xipk.latn) v(xstage.xipk.nbias) v(xstage.xset.copy) v(xstage.xset.first) v(xstage.xset.half)
save v(xstage.xset.mirror) v(xstage.xset.second) v(xstage.xset.setn) v(xstage.zc_core) v(zc)
* end generated save lines
if pulses lt 15
  stop when v(done_short) > 0.9
else
  stop when v(done_long) > 0.9
end
tran 1n $&tmax 0 20n

* window of whole periods
let before = first - 1
meas tran t_start when v(xstage.lsg)=1.0 fall=$&before
meas tran t_end   when v(xstage.lsg)=1.0 fall=$&pulses
echo "window_start_s = $&t_start"
echo "window_end_s = $&t_end"

* turn-off current per judged pulse
let k = first
let total = 0
while k le pulses
  meas tran ioff find i(lcoil) when v(xstage.lsg)=1.0 fall=$&k
  let ioff_ma = ioff * 1000
  let total = total + ioff_ma
  echo "ioff_ma = $&ioff_ma"
  let k = k + 1
end
let ioff_mean_ma = total / (pulses - first + 1)
echo "ioff_mean_ma = $&ioff_mean_ma"

* output voltage
meas tran vout_mean avg v(vout_board) from=$&t_start to=$&t_end
echo "vout_mean_v = $&vout_mean"

* energies over the window
let p_bat  = -v(bat_src) * i(vbat_src)
let p_vdd  = -v(vdd_src) * i(vdd_src)
let p_load = v(vout_board) * i(vload)
meas tran e_bat  integ p_bat  from=$&t_start to=$&t_end
meas tran e_vdd  integ p_vdd  from=$&t_start to=$&t_end
meas tran e_load integ p_load from=$&t_start to=$&t_end
meas tran vcap_start find v(vcap) at=$&t_start
meas tran vcap_end   find v(vcap) at=$&t_end
let e_cap = 0.5 * cout_v * (vcap_end * vcap_end - vcap_start * vcap_start)

* The 10 uF input capacitor carries a pulse's charge and recovers through
* 50 mohm, so its energy differs between the window's ends. What it gives up
* is input energy that the source did not deliver inside the window.
meas tran vin_start find v(bat_board) at=$&t_start
meas tran vin_end   find v(bat_board) at=$&t_end
let e_cin = 0.5 * cin_v * (vin_start * vin_start - vin_end * vin_end)
echo "e_bat_j = $&e_bat"
echo "e_vdd_j = $&e_vdd"
echo "e_load_j = $&e_load"
echo "e_cap_j = $&e_cap"
echo "e_cin_j = $&e_cin"

* SET must fall at least once after the second pulse, or the stage is not
* regulating. A burst near full load can outlast the four judged pulses, so
* the check starts earlier than the judged window.
let set_low = v(set) lt 0.5 * vdd_v
meas tran t_settled when v(xstage.lsg)=1.0 fall=2
meas tran set_low_s integ set_low from=$&t_settled to=$&t_end
let regulating = set_low_s gt 1e-9
echo "regulating = $&regulating"

* largest voltage across any 1.8 V device over the run
* begin generated stress lines (scripts/lv_probe.tcl)
let vmax_lv = 0
let stress = vecmax(abs(v(azcd_en) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(azcd_en) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(azcd_en) - v(xstage.azcd_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code0) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code0) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code0) - v(xstage.code0_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code1) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code1) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code1) - v(xstage.code1_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code2) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code2) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code2) - v(xstage.code2_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code3) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code3) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(code3) - v(xstage.code3_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(damp_en) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(damp_en) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(damp_en) - v(xstage.damp_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(hs_on) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(hs_on) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(hs_on) - v(xstage.hs_on_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ibias_pin) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ibias_pin) - v(xstage.ib_azcd)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ibias_pin) - v(xstage.ib_set)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ibias_pin) - v(xstage.xbias.ipksrc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ibias_pin) - v(xstage.xbias.vxnegsrc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ipk) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ipk) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ipk) - v(xstage.ipk_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ipk_en) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ipk_en) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ipk_en) - v(xstage.ipk_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ls_on) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ls_on) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(ls_on) - v(xstage.ls_on_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(set) - v(vdd18_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(set) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(set) - v(xstage.set_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(vxh)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(vxn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(vxneg_en)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.azcd_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.code0_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.code1_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.code2_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.code3_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.damp_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.hs_on_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.ipk_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.ipk_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.ls_on_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.set_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.vxh_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.vxn_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.vxneg_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.compare)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.en_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.ls_on)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.out2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.ready)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.ready_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.ready_ramp)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.select0)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.select1)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.select2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.select3)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xazcd.zc_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xvxneg.high_flag)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xvxneg.low_flag)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xvxneg.vxh_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xcore.xvxneg.vxn_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xdrv.xshifths.inb)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xdrv.xshiftls.inb)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.enlate)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.ipkn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.kick)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.kickn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.lat)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.latn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xipk.nbias)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xset.copy)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xset.first)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xset.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xset.second)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.xset.setn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(xstage.zc_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vdd18_pin) - v(zc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vref_pin) - v(vss_pin)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vref_pin) - v(xstage.ib_set)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vref_pin) - v(xstage.xset.first)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(vxh)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(vxn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(vxneg_en)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.azcd_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.code0_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.code1_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.code2_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.code3_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.damp_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.hs_on_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.ib_azcd)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.ib_set)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.ib_vxneg)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.ipk_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.ipk_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.ls_on_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.set_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.vxh_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.vxn_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.vxneg_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xbias.ipksrc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xbias.vxnegsrc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.compare)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.en_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.ls_on)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.mask_stack1)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.mask_stack2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.ready)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.ready_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.ready_ramp)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.reset_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select0)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select0_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select1)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select1_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select2_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select3)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.select3_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.tail)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xazcd.zc_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xvxneg.high_flag)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xvxneg.low_flag)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xvxneg.vxh_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xvxneg.vxh_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xvxneg.vxn_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xcore.xvxneg.vxn_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xdrv.xshifths.inb)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xdrv.xshiftls.inb)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.andstk)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.enlate)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.ipkn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.kick)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.kickn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.kickstk)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xipk.lat)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xset.copy)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xset.first)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xset.half)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xset.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xset.second)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.xset.setn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(xstage.zc_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vss_pin) - v(zc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vxh) - v(xstage.vxh_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vxn) - v(xstage.vxn_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(vxneg_en) - v(xstage.vxneg_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.en_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.reset_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select0)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select0_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select1)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select1_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select2_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select3)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.select3_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.azcd_en_core) - v(xstage.xcore.xazcd.tail)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code0_core) - v(xstage.xcore.xazcd.select0)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code0_core) - v(xstage.xcore.xazcd.select0_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code1_core) - v(xstage.xcore.xazcd.select1)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code1_core) - v(xstage.xcore.xazcd.select1_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code2_core) - v(xstage.xcore.xazcd.select2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code2_core) - v(xstage.xcore.xazcd.select2_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code3_core) - v(xstage.xcore.xazcd.select3)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.code3_core) - v(xstage.xcore.xazcd.select3_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.hs_on_core) - v(xstage.xdrv.xshifths.inb)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ib_set) - v(xstage.xset.first)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ib_set) - v(xstage.xset.half)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ib_set) - v(xstage.xset.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ib_vxneg) - v(xstage.vxneg_en_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ib_vxneg) - v(xstage.xbias.vxnegsrc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ipk_core) - v(xstage.xipk.ipkn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ipk_en_core) - v(xstage.xipk.andstk)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ipk_en_core) - v(xstage.xipk.enlate)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ipk_en_core) - v(xstage.xipk.ipkn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ipk_en_core) - v(xstage.xipk.kickn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ipk_en_core) - v(xstage.xipk.kickstk)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.ls_on_core) - v(xstage.xdrv.xshiftls.inb)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.set_core) - v(xstage.xset.setn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxh_core) - v(xstage.xcore.xvxneg.vxh_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxn_core) - v(xstage.xcore.xvxneg.vxn_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxneg_en_core) - v(xstage.xbias.vxnegsrc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxneg_en_core) - v(xstage.xcore.xvxneg.vxh_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxneg_en_core) - v(xstage.xcore.xvxneg.vxh_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxneg_en_core) - v(xstage.xcore.xvxneg.vxn_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.vxneg_en_core) - v(xstage.xcore.xvxneg.vxn_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.compare) - v(xstage.xcore.xazcd.mask_stack1)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.compare) - v(xstage.xcore.xazcd.out2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.compare) - v(xstage.xcore.xazcd.ready_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.compare) - v(xstage.xcore.xazcd.reset_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.compare) - v(xstage.xcore.xazcd.zc_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.en_b) - v(xstage.xcore.xazcd.ready_ramp)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.ls_on) - v(xstage.xcore.xazcd.mask_stack2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.ls_on) - v(xstage.xcore.xazcd.zc_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.mask_stack1) - v(xstage.xcore.xazcd.mask_stack2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.mask_stack1) - v(xstage.xcore.xazcd.ready)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.mask_stack1) - v(xstage.xcore.xazcd.zc_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.mask_stack2) - v(xstage.xcore.xazcd.ready)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.mirror) - v(xstage.xcore.xazcd.out2)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.out2) - v(xstage.xcore.xazcd.ready)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.ready) - v(xstage.xcore.xazcd.ready_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.ready) - v(xstage.xcore.xazcd.zc_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.ready_b) - v(xstage.xcore.xazcd.ready_ramp)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.ready_b) - v(xstage.xcore.xazcd.reset_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.select0) - v(xstage.xcore.xazcd.select0_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.select1) - v(xstage.xcore.xazcd.select1_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.select2) - v(xstage.xcore.xazcd.select2_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.select3) - v(xstage.xcore.xazcd.select3_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xazcd.zc_b) - v(xstage.zc_core)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xvxneg.high_flag) - v(xstage.xcore.xvxneg.vxh_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xvxneg.high_flag) - v(xstage.xcore.xvxneg.vxh_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xvxneg.low_flag) - v(xstage.xcore.xvxneg.vxn_b)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xvxneg.low_flag) - v(xstage.xcore.xvxneg.vxn_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xvxneg.vxh_b) - v(xstage.xcore.xvxneg.vxh_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xcore.xvxneg.vxn_b) - v(xstage.xcore.xvxneg.vxn_stack)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.andstk) - v(xstage.xipk.ipkn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.andstk) - v(xstage.xipk.lat)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.enlate) - v(xstage.xipk.kickn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.enlate) - v(xstage.xipk.kickstk)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.ipkn) - v(xstage.xipk.lat)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.kick) - v(xstage.xipk.kickn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.kickn) - v(xstage.xipk.kickstk)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.kickn) - v(xstage.xipk.nbias)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xipk.lat) - v(xstage.xipk.latn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xset.copy) - v(xstage.xset.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xset.copy) - v(xstage.xset.second)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xset.first) - v(xstage.xset.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xset.first) - v(xstage.xset.second)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xset.half) - v(xstage.xset.mirror)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.xset.second) - v(xstage.xset.setn)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
let stress = vecmax(abs(v(xstage.zc_core) - v(zc)))
let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
* end generated stress lines
echo "vmax_lv_v = $&vmax_lv"

* code after the last pulse
let last = length(time) - 1
let half = 0.5 * vdd_v
let code_final = 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code_final = $&code_final"
.endc

.end
