loizcd_bias testbench
* ------------------------------------------------------------------------------
* bias.sp  bias mirror testbench
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/loizcd_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------

vdd18src  vdd18    0        {vdd}
vbatsrc   vbat     0        {vbat}
ibias     vdd18    ibias    1u

* enables, ipk from 1 us to 2 us, vxneg from 3 us to 4 us and the
* oscillator from 5 us to 6 us
vipken    ipkin    0        pwl(0 0 1u 0 {1u + 1n} {vdd} 2u {vdd} {2u + 1n} 0)
vvxnegen  vxnegin  0        pwl(0 0 3u 0 {3u + 1n} {vdd} 4u {vdd} {4u + 1n} 0)
vosceen   oscin    0        pwl(0 0 5u 0 {5u + 1n} {vdd} 6u {vdd} {6u + 1n} 0)
xipkbuf   ipkin    0 0 vdd18 vdd18 enipk   sky130_fd_sc_hd__buf_2
xvxnegbuf vxnegin  0 0 vdd18 vdd18 envxneg sky130_fd_sc_hd__buf_2
xoscbuf   oscin    0 0 vdd18 vdd18 enosc   sky130_fd_sc_hd__buf_2

xbias     ibias envxneg enipk enosc ibset ibazcd ibvxneg ibipk ibosc vdd18 0 loizcd_bias

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------

* each branch feeds a diode-connected PMOS through an ammeter
vset      vdd18    setsrc   0
xsetload  ibset    ibset    setsrc   setsrc sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
vazcd     vdd18    azcdsrc  0
xazcdload ibazcd   ibazcd   azcdsrc  azcdsrc sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
vvxneg    vdd18    vxnegsrc 0
xvxload   ibvxneg  ibvxneg  vxnegsrc vxnegsrc sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* the oscillator's PMOS diode
vosc      vdd18    oscsrc   0
xoscload  ibosc    ibosc    oscsrc   oscsrc sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ipk's own reference and the eight mirror units on its gate
vipk      vbat     ipksrc   0
xipkload  ibipk    ibipk    ipksrc   ipksrc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xipkgate  ipkgate  ibipk    vbat     vbat   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
vipkgate  ipkgate  0        0

* copies read the current that a block would mirror
vvxcopy   vxcopy   0        0
xvxcopy   vxcopy   ibvxneg  vdd18    vdd18  sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(enipk) v(envxneg) v(enosc) i(vosc) i(vset) i(vazcd) i(vvxneg) i(vipk) i(vipkgate) i(vvxcopy) v(vdd18)
tran 0.1n 7u

* branch currents on and off
meas tran set_on    avg i(vset)   from=1.5u to=1.9u
meas tran azcd_on   avg i(vazcd)  from=1.5u to=1.9u
meas tran ipk_on    avg i(vipk)   from=1.5u to=1.9u
meas tran ipk_off   avg i(vipk)   from=4.5u to=4.9u
meas tran vxneg_on  avg i(vvxneg) from=3.5u to=3.9u
meas tran vxneg_off avg i(vvxneg) from=4.5u to=4.9u
meas tran osc_on    avg i(vosc)   from=5.5u to=5.9u
meas tran osc_off   avg i(vosc)   from=6.5u to=6.9u
let ib_set_ua       = set_on * 1e6
let ib_azcd_ua      = azcd_on * 1e6
let ib_ipk_on_ua    = ipk_on * 1e6
let ib_ipk_off_ua   = ipk_off * 1e6
let ib_vxneg_on_ua  = vxneg_on * 1e6
let ib_vxneg_off_ua = vxneg_off * 1e6
let ib_osc_on_ua    = osc_on * 1e6
let ib_osc_off_ua   = osc_off * 1e6

* settling, the last time that a mirrored copy is outside 5 % of its final value
let ipkcopy = i(vipkgate) / 8
let vxcopy  = i(vvxcopy)
meas tran ipkfinal  avg ipkcopy from=1.5u to=1.9u
meas tran vxfinal   avg vxcopy  from=3.5u to=3.9u
meas tran ipkenable when v(enipk)=0.9 rise=1
meas tran vxenable  when v(envxneg)=0.9 rise=1
let ipkband = (abs(ipkcopy / ipkfinal - 1) gt 0.05) * (time gt 1u) * (time lt 1.5u)
let vxband  = (abs(vxcopy / vxfinal - 1) gt 0.05) * (time gt 3u) * (time lt 3.5u)
let settle_ipk_ns   = (vecmax(ipkband * time) - ipkenable) * 1e9
let settle_vxneg_ns = (vecmax(vxband * time) - vxenable) * 1e9

echo "ib_set_ua = $&ib_set_ua"
echo "ib_azcd_ua = $&ib_azcd_ua"
echo "ib_ipk_on_ua = $&ib_ipk_on_ua"
echo "ib_ipk_off_ua = $&ib_ipk_off_ua"
echo "ib_vxneg_on_ua = $&ib_vxneg_on_ua"
echo "ib_vxneg_off_ua = $&ib_vxneg_off_ua"
echo "ib_osc_on_ua = $&ib_osc_on_ua"
echo "ib_osc_off_ua = $&ib_osc_off_ua"
echo "settle_ipk_ns = $&settle_ipk_ns"
echo "settle_vxneg_ns = $&settle_vxneg_ns"
.endc

.end
