loizcd_ipk testbench
* ------------------------------------------------------------------------------
* ipk.sp  peak-current comparator testbench
* ------------------------------------------------------------------------------

.include $ROOT/spice/loizcd_hs.spice
.include $ROOT/spice/loizcd_ls.spice
.include $ROOT/spice/loizcd_ipk.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------

.param slope   = {(vbat - 1.7) / 3e-6}
.param fall    = {2.4 / 3e-6}
.param edge    = 2n

* idle with VX held at its resting level, then the pulses
.param idle    = 6u
.param vx_idle = 1.76
.csparam idle_t = {idle}

* supply points: 1 runs the corner's own VBAT, 2 runs 2.2 and 3.3 V
.param points  = 1
.csparam points_run = {points}

* first pulse starts from zero current
.param enable1 = {idle + 300n}
.param gate1   = {enable1 + 5n}
.param start1  = {gate1 + 1n}
.param open1   = {start1 + 65e-3 / slope}
.param peak1   = {65e-3}
.param end1    = {open1 + peak1 / fall}

* second pulse starts at 60 mA, so only the blank holds IPK low
.param enable2 = {idle + 1.5u}
.param gate2   = {enable2 + 5n}
.param start2  = {gate2 + 1n}
.param open2   = {start2 + 60n}
.param peak2   = {60e-3 + slope * 60n}
.param end2    = {open2 + peak2 / fall}

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------

vbatsrc  vbatsrc 0      {vbat}
rbat     vbatsrc vbatp  0.05
vibat    vbatp   vbatipk 0
vddsrc   vdd18   0      {vdd}
vidd     vdd18   vddipk 0
vvss     vss     0      0
voutsrc  vout    0      1.7

* ------------------------------------------------------------------------------
* power stage
* ------------------------------------------------------------------------------

* gate driver stand-in, 2 ns edges
vhsg     hsgsrc  0      pwl(0 {vbat} {gate1} {vbat} {gate1 + edge} 0 {open1} 0 {open1 + edge} {vbat}
+                           {gate2} {vbat} {gate2 + edge} 0 {open2} 0 {open2 + edge} {vbat})
rhsg     hsgsrc  hsg    10
chsg     hsg     0      0.5p

xhs      vx      hsg    vbatp  loizcd_hs
xls      vx      0      0      loizcd_ls
cvx      vx      0      1p
rvx      vx      vout   100k

* VX held at rest through the idle phase
vidle    vxrest  0      {vx_idle}
vhold    hold    0      pwl(0 1 {idle - 200n} 1 {idle - 199n} 0)
shold    vx      vxrest hold   0      holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vipkvx   vx      vxipk  0

* coil current, the low-side body diode carries it while the high side is open
vcoil    vx      coil   0
icoil    coil    vout   pwl(0 0 {start1} 0 {open1} {peak1} {end1} 0
+                           {enable2 - 20n} 0 {enable2 - 10n} 60m {start2} 60m {open2} {peak2} {end2} 0)

* ------------------------------------------------------------------------------
* enable, bias and load
* ------------------------------------------------------------------------------

ven      enin    0      pwl(0 0 {enable1} 0 {enable1 + 1n} {vdd} {open1 + 10n} {vdd} {open1 + 11n} 0
+                           {enable2} 0 {enable2 + 1n} {vdd} {open2 + 10n} {vdd} {open2 + 11n} 0)
xenbuf   enin    0      0      vdd18  vdd18  en     sky130_fd_sc_hd__buf_2
iib      ib      0      pwl(0 0 {enable1} 0 {enable1 + 1n} 1u {open1 + 10n} 1u {open1 + 11n} 0
+                           {enable2} 0 {enable2 + 1n} 1u {open2 + 10n} 1u {open2 + 11n} 0)

xipk     vxipk   hsg    vbatipk en  ipk  ib  vddipk  vss  0  loizcd_ipk

* wire loads of the stage on EN and IPK
cwireen  en      0      20f
cwireipk ipk     0      20f
xload    ipk     0      0      vdd18  vdd18  ipkbuf sky130_fd_sc_hd__buf_2
cload    ipkbuf  0      20f

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule rings on the fast logic
* edges and showed false overshoots of 60 mV on the 1.8 V nodes.
.option method=gear

.control
set num_threads=1
set tags   = ( none _vbat2v2 _vbat3v3 )
set values = ( 0 2.2 3.3 )

* terminal pairs of the 1.8 V devices in ipk, first(k) against second(k)
set first  = ( vss          vss          vss          vss          vss
+              vss          vss          vss          en           en
+              en           en           en           en           ipk
+              ipk          vddipk       vddipk       vddipk       vddipk
+              vddipk       vddipk       xipk.andstk  xipk.andstk  xipk.enlate
+              xipk.enlate  xipk.ipkn    xipk.kickn   xipk.kickn   xipk.lat )
set second = ( en           ipk          xipk.andstk  xipk.enlate  xipk.ipkn
+              xipk.kickn   xipk.kickstk xipk.lat     vddipk       xipk.andstk
+              xipk.enlate  xipk.ipkn    xipk.kickn   xipk.kickstk vddipk
+              xipk.ipkn    xipk.enlate  xipk.ipkn    xipk.kickn   xipk.lat
+              xipk.latn    xipk.nbias   xipk.ipkn    xipk.lat     xipk.kickn
+              xipk.kickstk xipk.lat     xipk.kickstk xipk.nbias   xipk.latn )
set stress_nodes = ( en ipk vddipk vss xipk.andstk xipk.enlate xipk.ipkn
+                    xipk.kickn xipk.kickstk xipk.lat xipk.latn xipk.nbias )

set measures = ( gate1 gate2 rise1 rise2 cross1 itrip ithreshold ipkblank
+                ibaton iddon ibatoff iddoff ipkoff vxidle ibatidle )

let index = 1
let last = 1
if points_run eq 2
  let index = 2
  let last = 3
end
while index le last
  set tag = $tags[$&index]
  set value = $values[$&index]
  if index eq 1
    set tag = ""
  else
    alterparam vbat = $value
    reset
  end
  save v(ipk) v(hsg) v(vx) v(xipk.sense) v(vbatsrc) v(vdd18) i(vcoil) i(vibat) i(vidd)
  save i(vipkvx)
  foreach node $stress_nodes
    save v($node)
  end
  let stop = idle_t + 3u
  tran 0.1n $&stop

  * a measure that fails keeps this value and stops the run
  foreach name $measures
    let $name = -1e99
  end

  * idle, VX held at rest
  let idle_from = idle_t - 1.2u
  let idle_to   = idle_t - 0.2u
  meas tran vxidle   avg i(vipkvx) from=$&idle_from to=$&idle_to
  meas tran ibatidle avg i(vibat)  from=$&idle_from to=$&idle_to
  let idle_vx_ua   = vxidle * 1e6
  let ivbat_idle_ua = ibatidle * 1e6

  * edges
  let gaterel = v(hsg) - v(vbatsrc) / 2
  let ipkrel  = v(ipk) - v(vdd18) / 2
  let excess  = v(xipk.sense) - v(vx)
  meas tran gate1 when gaterel=0 fall=1
  meas tran gate2 when gaterel=0 fall=2
  meas tran rise1 when ipkrel=0 rise=1
  meas tran rise2 when ipkrel=0 rise=2
  let search = gate1 + 10n
  meas tran cross1 when excess=0 rise=1 td=$&search

  * trip current and delay
  meas tran itrip find i(vcoil) at=$&rise1
  meas tran ithreshold find i(vcoil) at=$&cross1
  let itrip_ma = itrip * 1e3
  let ithreshold_ma = ithreshold * 1e3
  let delay_ns = (rise1 - cross1) * 1e9

  * blank, from a pulse that starts above the trip current
  let blank_end = gate2 + 20n
  meas tran ipkblank max v(ipk) from=$&gate2 to=$&blank_end
  let blank_ns = (rise2 - gate2) * 1e9

  * supply currents
  let on_from  = gate1 + 30n
  let on_to    = gate1 + 50n
  let off_from = idle_t + 2.5u
  let off_to   = idle_t + 2.9u
  meas tran ibaton avg i(vibat) from=$&on_from to=$&on_to
  meas tran iddon  avg i(vidd)  from=$&on_from to=$&on_to
  meas tran ibatoff avg i(vibat) from=$&off_from to=$&off_to
  meas tran iddoff  avg i(vidd)  from=$&off_from to=$&off_to
  meas tran ipkoff max v(ipk) from=$&off_from to=$&off_to
  let ivbat_on_ua   = ibaton * 1e6
  let ivdd_on_ua    = iddon * 1e6
  let ivbat_off_ua  = ibatoff * 1e6
  let ivdd_off_ua   = iddoff * 1e6

  foreach name $measures
    if $name eq -1e99
      echo "ipk.sp: measure $name failed"
      quit 1
    end
  end

  * largest voltage across any two terminals of a 1.8 V device
  let vmax_lv = 0
  let pair = 1
  while pair le $#first
    set a = $first[$&pair]
    set b = $second[$&pair]
    let stress = -1
    let stress = vecmax(abs(v($a) - v($b)))
    if stress lt 0
      echo "ipk.sp: no stress for $a $b"
      quit 1
    end
    if stress gt vmax_lv
      let vmax_lv = stress
      set worst = "$a $b"
    end
    let pair = pair + 1
  end

  echo "itrip_ma$tag = $&itrip_ma"
  echo "ithreshold_ma$tag = $&ithreshold_ma"
  echo "delay_ns$tag = $&delay_ns"
  echo "blank_ns$tag = $&blank_ns"
  echo "ipk_blank_max_v$tag = $&ipkblank"
  echo "ivbat_on_ua$tag = $&ivbat_on_ua"
  echo "ivdd_on_ua$tag = $&ivdd_on_ua"
  echo "ivbat_off_ua$tag = $&ivbat_off_ua"
  echo "ivdd_off_ua$tag = $&ivdd_off_ua"
  echo "ipk_off_max_v$tag = $&ipkoff"
  echo "idle_vx_ua$tag = $&idle_vx_ua"
  echo "ivbat_idle_ua$tag = $&ivbat_idle_ua"
  echo "vmax_lv_v$tag = $&vmax_lv"
  echo "vmax_lv_v$tag across $worst"
  let index = index + 1
end
.endc

.end
