* loizcd stage: PFM pulses at one load and battery voltage

* ------------------------------------------------------------------------------
* Stage on its board with the sequencer
* ------------------------------------------------------------------------------

.include $ROOT/benches/stage_fixture.spice

* Pulses are counted by the co-simulation, which raises done_short and
* done_long after 10 and 20 of them. Its output delay stands for a kit flop
* and gate (0.5 ns).
.model sequencer d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/pfm_cosim.vvp" "+short=10" "+long=20"]

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

vload     vout_board load_mid   0
rload     load_mid   0          {1.7/iload}

.ic v(vcap)=1.7 v(vout_board)=1.7

* A relative tolerance of 1e-2 moved the turn-off currents of the first
* three pulses by less than 0.1 mA against 1e-3 at tt, 3.3 V, 5 mA, and
* runs 2.5 times faster. Gear integration, because the trapezoidal rule
* overshot fast logic edges by up to 170 mV where a 20 ps step shows 16 mV.
.option klu reltol=1e-2 method=gear

* A node of the core's extraction is nearly floating between edges, and the
* stage then needed five times the Newton iterations of the schematic. A
* 1 Tohm shunt on every node, a few picoamperes each, restores the count.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Run length
* ------------------------------------------------------------------------------

* judged pulses: 17 to 20 at 1 mA and above, 3 to 10 below
.csparam pulses = {iload < 1e-3 ? 10 : 20}
.csparam first  = {iload < 1e-3 ? 3 : 17}

* The run is bounded by a droop of VOUT to 1.66 V before the first pulse,
* because a low set trip delays it that long, and by 20 pulses of 60 mA peak.
.csparam tmax = {20u + cout_f * 0.04 / iload
+               + 20 * 0.5 * 3u * 0.06 * 0.06 * (1 / (vbat - 1.7) + 1 / 1.7) / iload}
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
save v(azcd_en) v(clk) v(code0) v(code1) v(code2) v(code3)
save v(damp_en) v(hs_on) v(ibias_pin) v(ipk) v(ipk_en) v(ls_on)
save v(osc_en) v(set) v(vdd18_pin) v(vref_pin) v(vss_pin) v(vxh)
save v(vxn) v(vxneg_en) v(xstage.azcd_en_core) v(xstage.code0_core) v(xstage.code1_core) v(xstage.code2_core)
save v(xstage.code3_core) v(xstage.damp_en_core) v(xstage.hs_on_core) v(xstage.ib_azcd) v(xstage.ib_osc) v(xstage.ib_set)
save v(xstage.ib_vxneg) v(xstage.ipk_core) v(xstage.ipk_en_core) v(xstage.ls_on_core) v(xstage.osc_en_core) v(xstage.osc_run)
save v(xstage.set_core) v(xstage.vxh_core) v(xstage.vxn_core) v(xstage.vxneg_en_core) v(xstage.xbias.ipksrc) v(xstage.xbias.oscsrc)
save v(xstage.xbias.vxnegsrc) v(xstage.xcore.xazcd.compare) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.kick) v(xstage.xcore.xazcd.mirror) v(xstage.xcore.xazcd.out2)
save v(xstage.xcore.xazcd.ready) v(xstage.xcore.xazcd.ready_b) v(xstage.xcore.xazcd.ready_ramp) v(xstage.xcore.xazcd.select0) v(xstage.xcore.xazcd.select0_stack) v(xstage.xcore.xazcd.select1)
save v(xstage.xcore.xazcd.select1_stack) v(xstage.xcore.xazcd.select2) v(xstage.xcore.xazcd.select2_stack) v(xstage.xcore.xazcd.select3) v(xstage.xcore.xazcd.select3_stack) v(xstage.xcore.xazcd.tail)
save v(xstage.xcore.xvxneg.vxh_b) v(xstage.xcore.xvxneg.vxh_stack) v(xstage.xcore.xvxneg.vxn_b) v(xstage.xcore.xvxneg.vxn_stack) v(xstage.xdamp.xshift.inb) v(xstage.xdecap.plate)
save v(xstage.xdrv.xshifths.inb) v(xstage.xdrv.xshiftls.inb) v(xstage.xipk.andstk) v(xstage.xipk.enlate) v(xstage.xipk.ipkn) v(xstage.xipk.kickn)
save v(xstage.xipk.kickstk) v(xstage.xipk.lat) v(xstage.xipk.latn) v(xstage.xosc.clear1) v(xstage.xosc.clear2) v(xstage.xosc.enb)
save v(xstage.xosc.go) v(xstage.xosc.gob) v(xstage.xosc.mid) v(xstage.xosc.n0) v(xstage.xosc.n1) v(xstage.xosc.n2)
save v(xstage.xosc.nbias) v(xstage.xosc.p0) v(xstage.xosc.p1) v(xstage.xosc.p2) v(xstage.xosc.park) v(xstage.xosc.ring0)
save v(xstage.xosc.ring1) v(xstage.xosc.ring2) v(xstage.xosc.run1) v(xstage.xosc.square) v(xstage.xset.copy) v(xstage.xset.first)
save v(xstage.xset.half) v(xstage.xset.mirror) v(xstage.xset.second) v(xstage.xset.setn) v(xstage.zc_core) v(zc)
* end generated save lines
* Three quarters of VDD18, so that an unknown output, which the bridge
* drives to half of it, never ends the run.
let stop_level = 0.75 * vdd_v
if pulses lt 15
  stop when v(done_short) > $&stop_level
else
  stop when v(done_long) > $&stop_level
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

* turn-off current of every pulse, for the datasheet's plot
let k = 1
while k le pulses
  meas tran ioff_each find i(lcoil) when v(xstage.lsg)=1.0 fall=$&k
  let ioff_each_ma = ioff_each * 1000
  echo "pulse $&k turnoff_ma $&ioff_each_ma"
  let k = k + 1
end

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
set lv_pairs = ( )
set lv_pairs = ( $lv_pairs v(azcd_en) v(vdd18_pin) v(azcd_en) v(vss_pin) v(azcd_en) v(xstage.azcd_en_core) v(clk) v(vdd18_pin) )
set lv_pairs = ( $lv_pairs v(clk) v(vss_pin) v(clk) v(xstage.xosc.mid) v(code0) v(vdd18_pin) v(code0) v(vss_pin) )
set lv_pairs = ( $lv_pairs v(code0) v(xstage.code0_core) v(code1) v(vdd18_pin) v(code1) v(vss_pin) v(code1) v(xstage.code1_core) )
set lv_pairs = ( $lv_pairs v(code2) v(vdd18_pin) v(code2) v(vss_pin) v(code2) v(xstage.code2_core) v(code3) v(vdd18_pin) )
set lv_pairs = ( $lv_pairs v(code3) v(vss_pin) v(code3) v(xstage.code3_core) v(damp_en) v(vdd18_pin) v(damp_en) v(vss_pin) )
set lv_pairs = ( $lv_pairs v(damp_en) v(xstage.damp_en_core) v(hs_on) v(vdd18_pin) v(hs_on) v(vss_pin) v(hs_on) v(xstage.hs_on_core) )
set lv_pairs = ( $lv_pairs v(ibias_pin) v(vss_pin) v(ibias_pin) v(xstage.ib_azcd) v(ibias_pin) v(xstage.ib_set) v(ibias_pin) v(xstage.xbias.ipksrc) )
set lv_pairs = ( $lv_pairs v(ibias_pin) v(xstage.xbias.oscsrc) v(ibias_pin) v(xstage.xbias.vxnegsrc) v(ipk) v(vdd18_pin) v(ipk) v(vss_pin) )
set lv_pairs = ( $lv_pairs v(ipk) v(xstage.ipk_core) v(ipk_en) v(vdd18_pin) v(ipk_en) v(vss_pin) v(ipk_en) v(xstage.ipk_en_core) )
set lv_pairs = ( $lv_pairs v(ls_on) v(vdd18_pin) v(ls_on) v(vss_pin) v(ls_on) v(xstage.ls_on_core) v(osc_en) v(vdd18_pin) )
set lv_pairs = ( $lv_pairs v(osc_en) v(vss_pin) v(osc_en) v(xstage.osc_en_core) v(set) v(vdd18_pin) v(set) v(vss_pin) )
set lv_pairs = ( $lv_pairs v(set) v(xstage.set_core) v(vdd18_pin) v(vss_pin) v(vdd18_pin) v(vxh) v(vdd18_pin) v(vxn) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(vxneg_en) v(vdd18_pin) v(xstage.azcd_en_core) v(vdd18_pin) v(xstage.code0_core) v(vdd18_pin) v(xstage.code1_core) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.code2_core) v(vdd18_pin) v(xstage.code3_core) v(vdd18_pin) v(xstage.damp_en_core) v(vdd18_pin) v(xstage.hs_on_core) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.ib_osc) v(vdd18_pin) v(xstage.ipk_core) v(vdd18_pin) v(xstage.ipk_en_core) v(vdd18_pin) v(xstage.ls_on_core) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.osc_en_core) v(vdd18_pin) v(xstage.osc_run) v(vdd18_pin) v(xstage.set_core) v(vdd18_pin) v(xstage.vxh_core) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.vxn_core) v(vdd18_pin) v(xstage.vxneg_en_core) v(vdd18_pin) v(xstage.xcore.xazcd.compare) v(vdd18_pin) v(xstage.xcore.xazcd.en_b) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xcore.xazcd.kick) v(vdd18_pin) v(xstage.xcore.xazcd.mirror) v(vdd18_pin) v(xstage.xcore.xazcd.out2) v(vdd18_pin) v(xstage.xcore.xazcd.ready) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xcore.xazcd.ready_b) v(vdd18_pin) v(xstage.xcore.xazcd.ready_ramp) v(vdd18_pin) v(xstage.xcore.xazcd.select0) v(vdd18_pin) v(xstage.xcore.xazcd.select1) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xcore.xazcd.select2) v(vdd18_pin) v(xstage.xcore.xazcd.select3) v(vdd18_pin) v(xstage.xcore.xvxneg.vxh_b) v(vdd18_pin) v(xstage.xcore.xvxneg.vxn_b) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xdamp.xshift.inb) v(vdd18_pin) v(xstage.xdrv.xshifths.inb) v(vdd18_pin) v(xstage.xdrv.xshiftls.inb) v(vdd18_pin) v(xstage.xipk.enlate) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xipk.ipkn) v(vdd18_pin) v(xstage.xipk.kickn) v(vdd18_pin) v(xstage.xipk.lat) v(vdd18_pin) v(xstage.xipk.latn) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xosc.enb) v(vdd18_pin) v(xstage.xosc.go) v(vdd18_pin) v(xstage.xosc.gob) v(vdd18_pin) v(xstage.xosc.mid) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xosc.nbias) v(vdd18_pin) v(xstage.xosc.p0) v(vdd18_pin) v(xstage.xosc.p1) v(vdd18_pin) v(xstage.xosc.p2) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xosc.park) v(vdd18_pin) v(xstage.xosc.ring0) v(vdd18_pin) v(xstage.xosc.ring1) v(vdd18_pin) v(xstage.xosc.ring2) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xosc.square) v(vdd18_pin) v(xstage.xset.copy) v(vdd18_pin) v(xstage.xset.first) v(vdd18_pin) v(xstage.xset.mirror) )
set lv_pairs = ( $lv_pairs v(vdd18_pin) v(xstage.xset.second) v(vdd18_pin) v(xstage.xset.setn) v(vdd18_pin) v(xstage.zc_core) v(vdd18_pin) v(zc) )
set lv_pairs = ( $lv_pairs v(vref_pin) v(vss_pin) v(vref_pin) v(xstage.ib_set) v(vref_pin) v(xstage.xset.first) v(vss_pin) v(vxh) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(vxn) v(vss_pin) v(vxneg_en) v(vss_pin) v(xstage.azcd_en_core) v(vss_pin) v(xstage.code0_core) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.code1_core) v(vss_pin) v(xstage.code2_core) v(vss_pin) v(xstage.code3_core) v(vss_pin) v(xstage.damp_en_core) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.hs_on_core) v(vss_pin) v(xstage.ib_azcd) v(vss_pin) v(xstage.ib_osc) v(vss_pin) v(xstage.ib_set) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.ib_vxneg) v(vss_pin) v(xstage.ipk_core) v(vss_pin) v(xstage.ipk_en_core) v(vss_pin) v(xstage.ls_on_core) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.osc_en_core) v(vss_pin) v(xstage.osc_run) v(vss_pin) v(xstage.set_core) v(vss_pin) v(xstage.vxh_core) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.vxn_core) v(vss_pin) v(xstage.vxneg_en_core) v(vss_pin) v(xstage.xbias.ipksrc) v(vss_pin) v(xstage.xbias.oscsrc) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xbias.vxnegsrc) v(vss_pin) v(xstage.xcore.xazcd.compare) v(vss_pin) v(xstage.xcore.xazcd.en_b) v(vss_pin) v(xstage.xcore.xazcd.kick) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xcore.xazcd.ready) v(vss_pin) v(xstage.xcore.xazcd.ready_b) v(vss_pin) v(xstage.xcore.xazcd.ready_ramp) v(vss_pin) v(xstage.xcore.xazcd.select0) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xcore.xazcd.select0_stack) v(vss_pin) v(xstage.xcore.xazcd.select1) v(vss_pin) v(xstage.xcore.xazcd.select1_stack) v(vss_pin) v(xstage.xcore.xazcd.select2) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xcore.xazcd.select2_stack) v(vss_pin) v(xstage.xcore.xazcd.select3) v(vss_pin) v(xstage.xcore.xazcd.select3_stack) v(vss_pin) v(xstage.xcore.xazcd.tail) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xcore.xvxneg.vxh_b) v(vss_pin) v(xstage.xcore.xvxneg.vxh_stack) v(vss_pin) v(xstage.xcore.xvxneg.vxn_b) v(vss_pin) v(xstage.xcore.xvxneg.vxn_stack) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xdamp.xshift.inb) v(vss_pin) v(xstage.xdecap.plate) v(vss_pin) v(xstage.xdrv.xshifths.inb) v(vss_pin) v(xstage.xdrv.xshiftls.inb) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xipk.andstk) v(vss_pin) v(xstage.xipk.enlate) v(vss_pin) v(xstage.xipk.ipkn) v(vss_pin) v(xstage.xipk.kickn) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xipk.kickstk) v(vss_pin) v(xstage.xipk.lat) v(vss_pin) v(xstage.xosc.clear1) v(vss_pin) v(xstage.xosc.clear2) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xosc.enb) v(vss_pin) v(xstage.xosc.go) v(vss_pin) v(xstage.xosc.gob) v(vss_pin) v(xstage.xosc.mid) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xosc.n0) v(vss_pin) v(xstage.xosc.n1) v(vss_pin) v(xstage.xosc.n2) v(vss_pin) v(xstage.xosc.nbias) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xosc.park) v(vss_pin) v(xstage.xosc.ring0) v(vss_pin) v(xstage.xosc.ring1) v(vss_pin) v(xstage.xosc.ring2) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xosc.run1) v(vss_pin) v(xstage.xosc.square) v(vss_pin) v(xstage.xset.copy) v(vss_pin) v(xstage.xset.first) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.xset.half) v(vss_pin) v(xstage.xset.mirror) v(vss_pin) v(xstage.xset.second) v(vss_pin) v(xstage.xset.setn) )
set lv_pairs = ( $lv_pairs v(vss_pin) v(xstage.zc_core) v(vss_pin) v(zc) v(vxh) v(xstage.vxh_core) v(vxn) v(xstage.vxn_core) )
set lv_pairs = ( $lv_pairs v(vxneg_en) v(xstage.vxneg_en_core) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.en_b) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select0) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select0_stack) )
set lv_pairs = ( $lv_pairs v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select1) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select1_stack) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select2) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select2_stack) )
set lv_pairs = ( $lv_pairs v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select3) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.select3_stack) v(xstage.azcd_en_core) v(xstage.xcore.xazcd.tail) v(xstage.code0_core) v(xstage.xcore.xazcd.select0) )
set lv_pairs = ( $lv_pairs v(xstage.code0_core) v(xstage.xcore.xazcd.select0_stack) v(xstage.code1_core) v(xstage.xcore.xazcd.select1) v(xstage.code1_core) v(xstage.xcore.xazcd.select1_stack) v(xstage.code2_core) v(xstage.xcore.xazcd.select2) )
set lv_pairs = ( $lv_pairs v(xstage.code2_core) v(xstage.xcore.xazcd.select2_stack) v(xstage.code3_core) v(xstage.xcore.xazcd.select3) v(xstage.code3_core) v(xstage.xcore.xazcd.select3_stack) v(xstage.damp_en_core) v(xstage.xdamp.xshift.inb) )
set lv_pairs = ( $lv_pairs v(xstage.hs_on_core) v(xstage.xdrv.xshifths.inb) v(xstage.ib_osc) v(xstage.osc_run) v(xstage.ib_osc) v(xstage.xbias.oscsrc) v(xstage.ib_osc) v(xstage.xosc.nbias) )
set lv_pairs = ( $lv_pairs v(xstage.ib_osc) v(xstage.xosc.p0) v(xstage.ib_osc) v(xstage.xosc.p1) v(xstage.ib_osc) v(xstage.xosc.p2) v(xstage.ib_set) v(xstage.xset.first) )
set lv_pairs = ( $lv_pairs v(xstage.ib_set) v(xstage.xset.half) v(xstage.ib_set) v(xstage.xset.mirror) v(xstage.ib_vxneg) v(xstage.vxneg_en_core) v(xstage.ib_vxneg) v(xstage.xbias.vxnegsrc) )
set lv_pairs = ( $lv_pairs v(xstage.ipk_core) v(xstage.xipk.ipkn) v(xstage.ipk_en_core) v(xstage.xipk.andstk) v(xstage.ipk_en_core) v(xstage.xipk.enlate) v(xstage.ipk_en_core) v(xstage.xipk.ipkn) )
set lv_pairs = ( $lv_pairs v(xstage.ipk_en_core) v(xstage.xipk.kickn) v(xstage.ipk_en_core) v(xstage.xipk.kickstk) v(xstage.ls_on_core) v(xstage.xdrv.xshiftls.inb) v(xstage.osc_en_core) v(xstage.xosc.enb) )
set lv_pairs = ( $lv_pairs v(xstage.osc_run) v(xstage.xbias.oscsrc) v(xstage.osc_run) v(xstage.xosc.gob) v(xstage.osc_run) v(xstage.xosc.p0) v(xstage.osc_run) v(xstage.xosc.p1) )
set lv_pairs = ( $lv_pairs v(xstage.osc_run) v(xstage.xosc.park) v(xstage.osc_run) v(xstage.xosc.ring2) v(xstage.osc_run) v(xstage.xosc.run1) v(xstage.set_core) v(xstage.xset.setn) )
set lv_pairs = ( $lv_pairs v(xstage.vxh_core) v(xstage.xcore.xvxneg.vxh_b) v(xstage.vxn_core) v(xstage.xcore.xvxneg.vxn_b) v(xstage.vxneg_en_core) v(xstage.xbias.vxnegsrc) v(xstage.vxneg_en_core) v(xstage.xcore.xvxneg.vxh_b) )
set lv_pairs = ( $lv_pairs v(xstage.vxneg_en_core) v(xstage.xcore.xvxneg.vxh_stack) v(xstage.vxneg_en_core) v(xstage.xcore.xvxneg.vxn_b) v(xstage.vxneg_en_core) v(xstage.xcore.xvxneg.vxn_stack) v(xstage.xcore.xazcd.compare) v(xstage.xcore.xazcd.out2) )
set lv_pairs = ( $lv_pairs v(xstage.xcore.xazcd.compare) v(xstage.xcore.xazcd.ready_b) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.kick) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.ready_ramp) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.select0_stack) )
set lv_pairs = ( $lv_pairs v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.select1_stack) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.select2_stack) v(xstage.xcore.xazcd.en_b) v(xstage.xcore.xazcd.select3_stack) v(xstage.xcore.xazcd.mirror) v(xstage.xcore.xazcd.out2) )
set lv_pairs = ( $lv_pairs v(xstage.xcore.xazcd.out2) v(xstage.xcore.xazcd.ready) v(xstage.xcore.xazcd.ready) v(xstage.xcore.xazcd.ready_b) v(xstage.xcore.xazcd.ready_b) v(xstage.xcore.xazcd.ready_ramp) v(xstage.xcore.xazcd.select0) v(xstage.xcore.xazcd.select0_stack) )
set lv_pairs = ( $lv_pairs v(xstage.xcore.xazcd.select1) v(xstage.xcore.xazcd.select1_stack) v(xstage.xcore.xazcd.select2) v(xstage.xcore.xazcd.select2_stack) v(xstage.xcore.xazcd.select3) v(xstage.xcore.xazcd.select3_stack) v(xstage.xipk.andstk) v(xstage.xipk.ipkn) )
set lv_pairs = ( $lv_pairs v(xstage.xipk.andstk) v(xstage.xipk.lat) v(xstage.xipk.enlate) v(xstage.xipk.kickn) v(xstage.xipk.enlate) v(xstage.xipk.kickstk) v(xstage.xipk.ipkn) v(xstage.xipk.lat) )
set lv_pairs = ( $lv_pairs v(xstage.xipk.kickn) v(xstage.xipk.kickstk) v(xstage.xipk.lat) v(xstage.xipk.latn) v(xstage.xosc.clear1) v(xstage.xosc.clear2) v(xstage.xosc.clear1) v(xstage.xosc.enb) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.clear1) v(xstage.xosc.go) v(xstage.xosc.clear1) v(xstage.xosc.ring0) v(xstage.xosc.clear2) v(xstage.xosc.enb) v(xstage.xosc.clear2) v(xstage.xosc.ring1) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.enb) v(xstage.xosc.go) v(xstage.xosc.go) v(xstage.xosc.gob) v(xstage.xosc.go) v(xstage.xosc.n0) v(xstage.xosc.go) v(xstage.xosc.ring0) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.gob) v(xstage.xosc.run1) v(xstage.xosc.mid) v(xstage.xosc.square) v(xstage.xosc.n0) v(xstage.xosc.ring0) v(xstage.xosc.n0) v(xstage.xosc.ring2) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.n1) v(xstage.xosc.nbias) v(xstage.xosc.n1) v(xstage.xosc.ring0) v(xstage.xosc.n1) v(xstage.xosc.ring1) v(xstage.xosc.n2) v(xstage.xosc.nbias) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.n2) v(xstage.xosc.park) v(xstage.xosc.n2) v(xstage.xosc.ring1) v(xstage.xosc.n2) v(xstage.xosc.ring2) v(xstage.xosc.nbias) v(xstage.xosc.park) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.p0) v(xstage.xosc.ring0) v(xstage.xosc.p0) v(xstage.xosc.ring2) v(xstage.xosc.p1) v(xstage.xosc.ring0) v(xstage.xosc.p1) v(xstage.xosc.ring1) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.p2) v(xstage.xosc.ring1) v(xstage.xosc.p2) v(xstage.xosc.ring2) v(xstage.xosc.park) v(xstage.xosc.ring1) v(xstage.xosc.ring0) v(xstage.xosc.ring1) )
set lv_pairs = ( $lv_pairs v(xstage.xosc.ring0) v(xstage.xosc.ring2) v(xstage.xosc.ring0) v(xstage.xosc.square) v(xstage.xosc.ring1) v(xstage.xosc.ring2) v(xstage.xosc.ring2) v(xstage.xosc.run1) )
set lv_pairs = ( $lv_pairs v(xstage.xset.copy) v(xstage.xset.mirror) v(xstage.xset.copy) v(xstage.xset.second) v(xstage.xset.first) v(xstage.xset.mirror) v(xstage.xset.first) v(xstage.xset.second) )
set lv_pairs = ( $lv_pairs v(xstage.xset.half) v(xstage.xset.mirror) v(xstage.xset.second) v(xstage.xset.setn) v(xstage.zc_core) v(zc) )
let vmax_lv = 0
let lv_missing = 0
let lv_worst = 0
let lv_index = 0
let lv_count = $#lv_pairs
while lv_index lt lv_count
  let lvfirst = lv_index + 1
  let lvsecond = lv_index + 2
  let stress = -1
  let stress = vecmax(abs($lv_pairs[$&lvfirst] - $lv_pairs[$&lvsecond]))
  if stress lt 0
    echo "lv_probe: no vector for $lv_pairs[$&lvfirst] - $lv_pairs[$&lvsecond]"
    let lv_missing = lv_missing + 1
  end
  if stress gt vmax_lv
    let lv_worst = lv_index
  end
  let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))
  let lv_index = lv_index + 2
end
let lvfirst = lv_worst + 1
let lvsecond = lv_worst + 2
echo "lv_probe: largest across $lv_pairs[$&lvfirst] - $lv_pairs[$&lvsecond]"
if lv_missing eq 0
  echo "vmax_lv_v = $&vmax_lv"
end
* end generated stress lines

* code at the first low side, which must be the start code where one is set
let half = 0.5 * vdd_v
meas tran t_first_low when v(xstage.lsg)=1.0 rise=1
meas tran first3 find v(code3) at=$&t_first_low
meas tran first2 find v(code2) at=$&t_first_low
meas tran first1 find v(code1) at=$&t_first_low
meas tran first0 find v(code0) at=$&t_first_low
let code_first = 8 * (first3 gt half) + 4 * (first2 gt half) + 2 * (first1 gt half) + (first0 gt half)
echo "code_first = $&code_first"

* code after the last pulse
let last = length(time) - 1
let code_final = 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code_final = $&code_final"
.endc

.end
