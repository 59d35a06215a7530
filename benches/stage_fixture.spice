* ------------------------------------------------------------------------------
* stage_fixture.spice  stage, board, supplies and co-simulated sequencer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_stage.spice
.include $ROOT/spice/loizcd_core.spice
.include $ROOT/spice/loizcd_azcd.spice
.include $ROOT/spice/loizcd_vxneg.spice
.include $ROOT/spice/loizcd_drv.spice
.include $ROOT/spice/loizcd_lvlsh.spice
.include $ROOT/spice/loizcd_hs.spice
.include $ROOT/spice/loizcd_ls.spice
.include $ROOT/spice/loizcd_damp.spice
.include $ROOT/spice/loizcd_decap.spice
.include $ROOT/spice/loizcd_ipk.spice
.include $ROOT/spice/loizcd_set.spice
.include $ROOT/spice/loizcd_bias.spice
.include $ROOT/spice/loizcd_osc.spice

xstage vbat_pin pgnd_pin vx_pin vout_board vdd18_pin vss_pin vref_pin ibias_pin
+      set ipk zc vxn vxh clk
+      hs_on ls_on azcd_en ipk_en vxneg_en damp_en osc_en code0 code1 code2 code3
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
* The pin capacitance carries the resistance of an on-die MOS capacitor.
* Without it the package's 1 nH rang against it near 500 MHz with a Q above
* 100, kept the timestep under 0.5 ns for about 500 ns after each pulse, and
* added up to 40 mV to the rail.
cvdd      vdd18_pin  vdd_esr    100p
rvdd_esr  vdd_esr    0          2

lpgnd     pgnd_pin   pgnd_pkg   1n
rpgnd     pgnd_pkg   0          20m
lvss      vss_pin    vss_pkg    1n
rvss      vss_pkg    0          20m

* bias and reference
ibias     vdd_src    ibias_pin  1u
vref_src  vref_src   0          0.85
rref      vref_src   vref_pin   10k

* ------------------------------------------------------------------------------
* Coil and output capacitor
* ------------------------------------------------------------------------------

lvx       vx_pin     vx_pkg     1n
rvx       vx_pkg     vx_board   20m
lcoil     vx_board   coil_mid   3u
rcoil     coil_mid   vout_board 0.314
resr      vout_board vcap       10m
cout      vcap       0          {cout_f}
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

* The comparator outputs drive the sequencer's input cells and their route.
cseq_set  set  vss_pin  10f
cseq_ipk  ipk  vss_pin  10f
cseq_zc   zc   vss_pin  10f
cseq_vxn  vxn  vss_pin  10f
cseq_vxh  vxh  vss_pin  10f
* the clock gate's input and the clock route
cseq_clk  clk  vss_pin  20f

aseq_in  [clk rst_n en set ipk zc vxn vxh start_load start3 start2 start1 start0]
+        [d_clk d_rst_n d_en d_set d_ipk d_zc d_vxn d_vxh
+         d_start_load d_start3 d_start2 d_start1 d_start0] seq_in
aseq     [d_clk d_rst_n d_en d_set d_ipk d_zc d_vxn d_vxh
+         d_start_load d_start3 d_start2 d_start1 d_start0]
+        [d_osc_en d_done_long d_done_short d_hs_on d_ls_on d_azcd_en d_ipk_en d_vxneg_en
+         d_damp_en d_code3 d_code2 d_code1 d_code0] sequencer
aseq_out [d_osc_en d_done_long d_done_short d_hs_on d_ls_on d_azcd_en d_ipk_en
+         d_vxneg_en d_damp_en d_code3 d_code2 d_code1 d_code0]
+        [osc_en done_long done_short hs_on ls_on azcd_en ipk_en
+         vxneg_en damp_en code3 code2 code1 code0] seq_out

* timestep pacer
* The co-simulation sees its inputs only at ngspice's time points, and cannot
* take back a step that ngspice then rejects. While the oscillator runs, this
* 200 MHz sine on an idle node holds the step near 0.4 ns, so that comparator
* edges reach the sequencer within that time. Between pulses it is still and
* the step grows to 20 ns.
apace_en  [d_osc_en]  [pace_en]  seq_out
bpace     pace        0          v = v(pace_en) / {vdd} * sin(1.2566e9 * time)
cpace     pace        0          1n

* Bridge delays stand for the kit cells of the synthesised fast paths. Their
* inputs switch at half of VDD18 with no band between, because an input in
* the band reaches the sequencer as unknown, which its flops can take as an
* edge.
.model seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+                         rise_delay=0.15n fall_delay=0.15n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                         t_rise=0.2n t_fall=0.2n

