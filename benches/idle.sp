* loizcd stage at rest: current drawn through VX between pulses

* ------------------------------------------------------------------------------
* Stage on its board with the sequencer
* ------------------------------------------------------------------------------

.include $ROOT/benches/stage_fixture.spice

* The co-simulator's output delay stands for a kit flop and gate (0.5 ns).
.model sequencer d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/pfm_cosim.vvp"]

* VOUT starts above the 1.70 V set point and no load is fitted, so no pulse
* starts and every current below is the stage's own at rest.
.ic v(vcap)=1.76 v(vout_board)=1.76

* The same node shunt as the stage deck, without which a nearly floating node
* of the core's extraction stalled the run at tt, 2.2 V.
.option klu rshunt=1e12

.csparam vdd_v = {vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(lcoil) i(vbat_src) i(vdd_src) v(set) v(vx_pin) v(vout_board)
tran 10n 20u 0 20n

* means over the last 5 us, after the coil and the bias nodes have settled
meas tran coil_a    avg i(lcoil)    from=15u to=20u
meas tran bat_a     avg i(vbat_src) from=15u to=20u
meas tran vdd_a     avg i(vdd_src)  from=15u to=20u
meas tran vx_v      avg v(vx_pin)   from=15u to=20u
meas tran vout_v    avg v(vout_board) from=15u to=20u

* The coil is the only path into VX from outside the stage, and VX rests
* within microvolts of VOUT, so its mean current is what VX conducts.
let vx_drain_ua = abs(coil_a) * 1e6
let vbat_ua     = -bat_a * 1e6
let vdd_ua      = -vdd_a * 1e6

* a pulse would void every figure, so none is printed then
if vecmax(v(set)) gt 0.5 * vdd_v
  echo "idle: SET rose, so the stage did not stay at rest"
else
  echo "vx_drain_ua = $&vx_drain_ua"
  echo "vbat_ua = $&vbat_ua"
  echo "vdd_ua = $&vdd_ua"
  echo "vx_rest_v = $&vx_v"
  echo "vout_rest_v = $&vout_v"
end
.endc

.end
