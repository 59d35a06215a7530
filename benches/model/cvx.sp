loizcd switch node capacitance
* ------------------------------------------------------------------------------
* cvx.sp  charge into VX with both switches off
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
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Stage between its turn-off and the sign
* ------------------------------------------------------------------------------

* Both switches off, the damper open, the VX detectors enabled and the code
* at 8, as in the ring that follows a low-side turn-off.
xstage vbat 0 vx vout vdd18 0 vref ibias
+      set ipk zc vxn vxh clk
+      hs_on ls_on azcd_en ipk_en vxneg_en damp_en osc_en code0 code1 code2 code3
+      loizcd_stage

vbat      vbat       0       {vbat}
vdd       vdd18      0       {vdd}
vout      vout       0       1.7
ibias     vdd18      ibias   1u
vref_src  vref_src   0       0.85
rref      vref_src   vref    10k

vhs_on    hs_on      0       0
vls_on    ls_on      0       0
vazcd_en  azcd_en    0       0
vipk_en   ipk_en     0       0
vvxneg_en vxneg_en   0       {vdd}
vdamp_en  damp_en    0       0
vosc_en   osc_en     0       0
vcode0    code0      0       0
vcode1    code1      0       0
vcode2    code2      0       0
vcode3    code3      0       {vdd}

* ------------------------------------------------------------------------------
* VX ramps
* ------------------------------------------------------------------------------

* 0 V to -0.15 V, the first dip of a ring that leaves current, then 0 V to
* 1.0 V, the first rise of one that reverses. Each ramp takes 20 ns and is
* held 20 ns on either side, so the charge of the ramp stands clear of the
* leakage.
vvx       vx         0       pwl(0 0 100n 0 120n -0.15 140n -0.15 160n 0
+                            200n 0 220n 1.0 240n 1.0)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
option method=gear
save i(vvx)
tran 0.05n 240n 0 0.2n

let missing = -1e30
let q_low = missing
let i_before_low = missing
let i_after_low = missing
let q_high = missing
let i_before_high = missing
let i_after_high = missing

* charge drawn out of VX, less the leakage on either side of each ramp
meas tran q_low integ i(vvx) from = 90n to = 130n
meas tran i_before_low avg i(vvx) from = 80n to = 100n
meas tran i_after_low avg i(vvx) from = 125n to = 140n
meas tran q_high integ i(vvx) from = 190n to = 230n
meas tran i_before_high avg i(vvx) from = 180n to = 200n
meas tran i_after_high avg i(vvx) from = 225n to = 240n
if (q_low eq missing) or (i_before_low eq missing) or (i_after_low eq missing)
  echo "cvx: low ramp measure failed"
  quit 1
end
if (q_high eq missing) or (i_before_high eq missing) or (i_after_high eq missing)
  echo "cvx: high ramp measure failed"
  quit 1
end

let leak_low = 0.5 * (i_before_low + i_after_low) * 40n
let leak_high = 0.5 * (i_before_high + i_after_high) * 40n
let c_low = (q_low - leak_low) / -0.15
let c_high = (q_high - leak_high) / 1.0
let value = -c_low * 1e12
echo "cvx_low_pf = $&value"
let value = -c_high * 1e12
echo "cvx_high_pf = $&value"
.endc

.end
