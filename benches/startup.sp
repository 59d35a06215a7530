* loizcd stage: start-up from VOUT = 0 with nothing powered from VOUT

* ------------------------------------------------------------------------------
* Stage on its board with the sequencer
* ------------------------------------------------------------------------------

.include $ROOT/benches/stage_fixture.spice

* done_long rises after 30 pulses
.model sequencer d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/pfm_cosim.vvp" "+long=30"]

* No load is fitted, and the output capacitor starts empty.
.ic v(vcap)=0 v(vout_board)=0

.option klu reltol=1e-2 method=gear
.option rshunt=1e12

.csparam vdd_v = {vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(lcoil) v(vcap) v(hs_on) v(done_long) v(code3) v(code2) v(code1) v(code0)
let stop_level = 0.75 * vdd_v
stop when v(done_long) > $&stop_level
* Each pulse ends on the low-side timeout and then waits for the coil to
* drain, about 1 us in all, so 30 pulses take well under 60 us.
tran 1n 60u 0 20n

let half = 0.5 * vdd_v
meas tran peak_a max i(lcoil)
meas tran t_last when v(hs_on)=$&half rise=30

* coil current and VOUT at every pulse start
let start_max = -1
let falls = 0
let k = 1
let vout_last = -1
while k le 30
  meas tran t_start when v(hs_on)=$&half rise=$&k
  meas tran i_start find i(lcoil) at=$&t_start
  meas tran v_start find v(vcap) at=$&t_start
  if abs(i_start) gt start_max
    let start_max = abs(i_start)
  end
  if v_start le vout_last
    let falls = falls + 1
  end
  let vout_last = v_start
  let k = k + 1
end

* the code after reset, from the code pins
let code = (8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / vdd_v
let after_reset = time gt 200n
let code_hi = vecmax(code * after_reset)
let code_lo = -vecmax(-(code * after_reset + 15 * (1 - after_reset)))

let peak_ma = peak_a * 1e3
let start_ma = start_max * 1e3
let vout_rose = falls eq 0
let vout_end_v = v_start
echo "peak_ma = $&peak_ma"
echo "start_current_ma = $&start_ma"
echo "vout_rose = $&vout_rose"
echo "vout_falls = $&falls"
echo "vout_end_v = $&vout_end_v"
echo "code_min = $&code_lo"
echo "code_max = $&code_hi"
.endc

.end
