loizcd_osc start, stop, frequency and current
* ------------------------------------------------------------------------------
* osc.sp  gated oscillator testbench
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_osc.spice
.include $ROOT/spice/loizcd_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsupply   vdd_source 0          {vdd}
rsupply   vdd_source vdd18      0.5
cdecap    vdd18      0          100p
vosc      vdd18      vdd_osc    0

ibias     vdd18      ibias      1u
xbias     ibias 0 0 run ib_set ib_azcd ib_vxneg ib_ipk ib_osc vdd18 0 loizcd_bias
vset_load ib_set     vdd18      0
vazcd_load ib_azcd   vdd18      0

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* A long run for the frequency and the running current, a long rest for the
* stopped current, then eight short runs whose lengths step by 4.1 ns, so
* that EN falls at eight phases of the ring. Every other rest is 7 to 31 ns
* long, so that EN rises again while the ring is still coming to rest.
.param t1 = 100n
.param t2 = {t1 + 1u}
.param t3 = {t2 + 1u}
.param on0 = 150n
.param step = 4.1n
.param long = 300n
.param edge = 0.2n
vensrc    en_in      0          pwl(0 0
+ {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0
+ {t3} 0 {t3 + edge} {vdd}
+ {t3 + on0} {vdd} {t3 + on0 + edge} 0
+ {t3 + on0 + long} 0 {t3 + on0 + long + edge} {vdd}
+ {t3 + 2 * on0 + step + long} {vdd} {t3 + 2 * on0 + step + long + edge} 0
+ {t3 + 2 * on0 + step + long + 7n} 0 {t3 + 2 * on0 + step + long + 7n + edge} {vdd}
+ {t3 + 3 * on0 + 3 * step + long + 7n} {vdd} {t3 + 3 * on0 + 3 * step + long + 7n + edge} 0
+ {t3 + 3 * on0 + 3 * step + 2 * long + 7n} 0 {t3 + 3 * on0 + 3 * step + 2 * long + 7n + edge} {vdd}
+ {t3 + 4 * on0 + 6 * step + 2 * long + 7n} {vdd} {t3 + 4 * on0 + 6 * step + 2 * long + 7n + edge} 0
+ {t3 + 4 * on0 + 6 * step + 2 * long + 20n} 0 {t3 + 4 * on0 + 6 * step + 2 * long + 20n + edge} {vdd}
+ {t3 + 5 * on0 + 10 * step + 2 * long + 20n} {vdd} {t3 + 5 * on0 + 10 * step + 2 * long + 20n + edge} 0
+ {t3 + 5 * on0 + 10 * step + 3 * long + 20n} 0 {t3 + 5 * on0 + 10 * step + 3 * long + 20n + edge} {vdd}
+ {t3 + 6 * on0 + 15 * step + 3 * long + 20n} {vdd} {t3 + 6 * on0 + 15 * step + 3 * long + 20n + edge} 0
+ {t3 + 6 * on0 + 15 * step + 3 * long + 31n} 0 {t3 + 6 * on0 + 15 * step + 3 * long + 31n + edge} {vdd}
+ {t3 + 7 * on0 + 21 * step + 3 * long + 31n} {vdd} {t3 + 7 * on0 + 21 * step + 3 * long + 31n + edge} 0
+ {t3 + 7 * on0 + 21 * step + 4 * long + 31n} 0 {t3 + 7 * on0 + 21 * step + 4 * long + 31n + edge} {vdd}
+ {t3 + 8 * on0 + 28 * step + 4 * long + 31n} {vdd} {t3 + 8 * on0 + 28 * step + 4 * long + 31n + edge} 0)
.param tend = {t3 + 8 * on0 + 28 * step + 5 * long + 31n}

* the sequencer's output flop and route, as in the stage
xenbuf    en_in 0 0 vdd18 vdd18 en sky130_fd_sc_hd__buf_2
cen       en         0          20f

xosc      en clk ib_osc run vdd_osc 0 loizcd_osc

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

* the sequencer's clock gate and its route
xgate     clk gate_en 0 0 vdd18 vdd18 gclk sky130_fd_sc_hd__dlclkp_1
vgate_en  gate_en    0          {vdd}
croute    clk        0          30f

.csparam tend = {tend}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam vdd_v = {vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(clk) v(en) i(vosc)
tran 0.05n $&tend 0 0.05n

* running current over whole periods of the long run, and the stopped
* current at the end of the long rest
let run_from = t1 + 200n
let run_to = t2 - 100n
let rest_from = t3 - 200n
let rest_to = t3 - 10n
meas tran run_a avg i(vosc) from=$&run_from to=$&run_to
meas tran rest_a avg i(vosc) from=$&rest_from to=$&rest_to
let run_ua = run_a * 1e6
let stopped_na = rest_a * 1e9
* period over ten cycles of the long run, for the model
let half = 0.5 * vdd_v
meas tran ten_periods trig v(clk) val=$&half rise=3 targ v(clk) val=$&half rise=13
let period_ns = ten_periods * 1e8
echo "vdd_v = $&vdd_v"
echo "period_ns = $&period_ns"
echo "run_ua = $&run_ua"
echo "stopped_na = $&stopped_na"

* first rise from rest, for the model
meas tran first_rise trig v(en) val=$&half rise=1 targ v(clk) val=$&half rise=1 td=$&t1
let start_ns = first_rise * 1e9
echo "start_ns = $&start_ns"

* EN and CLK for the edge analysis
wrdata osc_edges.txt v(en) v(clk)
.endc

.end
