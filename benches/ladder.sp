ladder bench: every segment from a precharged string

* Each 1470 ns window holds pre high for 460 ns (a track phase at 1 MS/s), then one sel_k
* for 1000 ns after a 10 ns gap. The precharge level is the middle of segment k in windows
* 0..15 and the top of segment 7 in window 16. Windows 17 and 18 precharge 10 mV above vrefh
* and 10 mV below vrefl with no segment selected, for the current the string ends draw from
* vin. Fine taps are compared
* at 200 ns and 440 ns after sel_k rises with their value at 900 ns. The coarse taps are read
* 3, 4 and 5 ns after pre falls, where the coarse comparators decide at the three corners,
* against their undisturbed level in window 0.

* supplies and references
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vavss avss 0 0
vrh vrefh_s 0 {vrefh}
rrh vrefh_s vrefh 1
vrl vrefl_s 0 {vrefl}
rrl vrefl_s vrefl 1

* input, stepped while the previous segment is still selected
vvin vin_s 0 pwl(0 0.7750
+ 1440n 0.7750 1441n 0.8250 2910n 0.8250 2911n 0.8750 4380n 0.8750 4381n 0.9250 5850n 0.9250 5851n 0.9750
+ 7320n 0.9750 7321n 1.0250 8790n 1.0250 8791n 1.0750 10260n 1.0750 10261n 1.1250 11730n 1.1250 11731n 1.1750
+ 13200n 1.1750 13201n 1.2250 14670n 1.2250 14671n 1.2750 16140n 1.2750 16141n 1.3250 17610n 1.3250 17611n 1.3750
+ 19080n 1.3750 19081n 1.4250 20550n 1.4250 20551n 1.4750 22020n 1.4750 22021n 1.5250 23490n 1.5250 23491n 1.1500 24960n 1.1500 24961n {vrefh + 0.01}
+ 26430n {vrefh + 0.01} 26431n {vrefl - 0.01})
rvin vin_s vin 1k
rhold vin_s vhold 1k

* precharge, dvdd level through 50 Ohm
vpre pre_s 0 pulse(0 {dvdd} 0 1n 1n 459n 1470n)
vpreb pre_b_s 0 pulse({dvdd} 0 0 1n 1n 459n 1470n)
rpre pre_s pre 50
rpreb pre_b_s pre_b 50

* segment selects
vsel0 sel0_s 0 pwl(0 0 470n 0 471n {dvdd} 1470n {dvdd} 1471n 0)
vselb0 sel_b0_s 0 pwl(0 {dvdd} 470n {dvdd} 471n 0 1470n 0 1471n {dvdd})
rsel0 sel0_s sel0 50
rselb0 sel_b0_s sel_b0 50
vsel1 sel1_s 0 pwl(0 0 1940n 0 1941n {dvdd} 2940n {dvdd} 2941n 0)
vselb1 sel_b1_s 0 pwl(0 {dvdd} 1940n {dvdd} 1941n 0 2940n 0 2941n {dvdd})
rsel1 sel1_s sel1 50
rselb1 sel_b1_s sel_b1 50
vsel2 sel2_s 0 pwl(0 0 3410n 0 3411n {dvdd} 4410n {dvdd} 4411n 0)
vselb2 sel_b2_s 0 pwl(0 {dvdd} 3410n {dvdd} 3411n 0 4410n 0 4411n {dvdd})
rsel2 sel2_s sel2 50
rselb2 sel_b2_s sel_b2 50
vsel3 sel3_s 0 pwl(0 0 4880n 0 4881n {dvdd} 5880n {dvdd} 5881n 0)
vselb3 sel_b3_s 0 pwl(0 {dvdd} 4880n {dvdd} 4881n 0 5880n 0 5881n {dvdd})
rsel3 sel3_s sel3 50
rselb3 sel_b3_s sel_b3 50
vsel4 sel4_s 0 pwl(0 0 6350n 0 6351n {dvdd} 7350n {dvdd} 7351n 0)
vselb4 sel_b4_s 0 pwl(0 {dvdd} 6350n {dvdd} 6351n 0 7350n 0 7351n {dvdd})
rsel4 sel4_s sel4 50
rselb4 sel_b4_s sel_b4 50
vsel5 sel5_s 0 pwl(0 0 7820n 0 7821n {dvdd} 8820n {dvdd} 8821n 0)
vselb5 sel_b5_s 0 pwl(0 {dvdd} 7820n {dvdd} 7821n 0 8820n 0 8821n {dvdd})
rsel5 sel5_s sel5 50
rselb5 sel_b5_s sel_b5 50
vsel6 sel6_s 0 pwl(0 0 9290n 0 9291n {dvdd} 10290n {dvdd} 10291n 0)
vselb6 sel_b6_s 0 pwl(0 {dvdd} 9290n {dvdd} 9291n 0 10290n 0 10291n {dvdd})
rsel6 sel6_s sel6 50
rselb6 sel_b6_s sel_b6 50
vsel7 sel7_s 0 pwl(0 0 10760n 0 10761n {dvdd} 11760n {dvdd} 11761n 0 23990n 0 23991n {dvdd} 24990n {dvdd} 24991n 0)
vselb7 sel_b7_s 0 pwl(0 {dvdd} 10760n {dvdd} 10761n 0 11760n 0 11761n {dvdd} 23990n {dvdd} 23991n 0 24990n 0 24991n {dvdd})
rsel7 sel7_s sel7 50
rselb7 sel_b7_s sel_b7 50
vsel8 sel8_s 0 pwl(0 0 12230n 0 12231n {dvdd} 13230n {dvdd} 13231n 0)
vselb8 sel_b8_s 0 pwl(0 {dvdd} 12230n {dvdd} 12231n 0 13230n 0 13231n {dvdd})
rsel8 sel8_s sel8 50
rselb8 sel_b8_s sel_b8 50
vsel9 sel9_s 0 pwl(0 0 13700n 0 13701n {dvdd} 14700n {dvdd} 14701n 0)
vselb9 sel_b9_s 0 pwl(0 {dvdd} 13700n {dvdd} 13701n 0 14700n 0 14701n {dvdd})
rsel9 sel9_s sel9 50
rselb9 sel_b9_s sel_b9 50
vsel10 sel10_s 0 pwl(0 0 15170n 0 15171n {dvdd} 16170n {dvdd} 16171n 0)
vselb10 sel_b10_s 0 pwl(0 {dvdd} 15170n {dvdd} 15171n 0 16170n 0 16171n {dvdd})
rsel10 sel10_s sel10 50
rselb10 sel_b10_s sel_b10 50
vsel11 sel11_s 0 pwl(0 0 16640n 0 16641n {dvdd} 17640n {dvdd} 17641n 0)
vselb11 sel_b11_s 0 pwl(0 {dvdd} 16640n {dvdd} 16641n 0 17640n 0 17641n {dvdd})
rsel11 sel11_s sel11 50
rselb11 sel_b11_s sel_b11 50
vsel12 sel12_s 0 pwl(0 0 18110n 0 18111n {dvdd} 19110n {dvdd} 19111n 0)
vselb12 sel_b12_s 0 pwl(0 {dvdd} 18110n {dvdd} 18111n 0 19110n 0 19111n {dvdd})
rsel12 sel12_s sel12 50
rselb12 sel_b12_s sel_b12 50
vsel13 sel13_s 0 pwl(0 0 19580n 0 19581n {dvdd} 20580n {dvdd} 20581n 0)
vselb13 sel_b13_s 0 pwl(0 {dvdd} 19580n {dvdd} 19581n 0 20580n 0 20581n {dvdd})
rsel13 sel13_s sel13 50
rselb13 sel_b13_s sel_b13 50
vsel14 sel14_s 0 pwl(0 0 21050n 0 21051n {dvdd} 22050n {dvdd} 22051n 0)
vselb14 sel_b14_s 0 pwl(0 {dvdd} 21050n {dvdd} 21051n 0 22050n 0 22051n {dvdd})
rsel14 sel14_s sel14 50
rselb14 sel_b14_s sel_b14 50
vsel15 sel15_s 0 pwl(0 0 22520n 0 22521n {dvdd} 23520n {dvdd} 23521n 0)
vselb15 sel_b15_s 0 pwl(0 {dvdd} 22520n {dvdd} 22521n 0 23520n 0 23521n {dvdd})
rsel15 sel15_s sel15 50
rselb15 sel_b15_s sel_b15 50

xdut vin vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ pre pre_b avdd avss ladder

* comparators in conversion, not firing, trims at zero
ibias avdd ibias 10u
xbias ibias nbias avdd avss bias
* the trim reference's draw from vrefl, read apart from the ladder's
vtrimref vrefl vrefl_trimref 0
xtrimref ntrim vrefh vrefl_trimref avdd avss trimref
xcc1 vhold t1 t1 avss dvdd avss avss avss avss avss avss outpc1 outnc1 nbias ntrim avdd avss vrefh comparator
xcc2 vhold t2 t2 avss dvdd avss avss avss avss avss avss outpc2 outnc2 nbias ntrim avdd avss vrefh comparator
xcc3 vhold t3 t3 avss dvdd avss avss avss avss avss avss outpc3 outnc3 nbias ntrim avdd avss vrefh comparator
xcc4 vhold t4 t4 avss dvdd avss avss avss avss avss avss outpc4 outnc4 nbias ntrim avdd avss vrefh comparator
xcc5 vhold t5 t5 avss dvdd avss avss avss avss avss avss outpc5 outnc5 nbias ntrim avdd avss vrefh comparator
xcc6 vhold t6 t6 avss dvdd avss avss avss avss avss avss outpc6 outnc6 nbias ntrim avdd avss vrefh comparator
xcc7 vhold t7 t7 avss dvdd avss avss avss avss avss avss outpc7 outnc7 nbias ntrim avdd avss vrefh comparator
xcc8 vhold t8 t8 avss dvdd avss avss avss avss avss avss outpc8 outnc8 nbias ntrim avdd avss vrefh comparator
xcc9 vhold t9 t9 avss dvdd avss avss avss avss avss avss outpc9 outnc9 nbias ntrim avdd avss vrefh comparator
xcc10 vhold t10 t10 avss dvdd avss avss avss avss avss avss outpc10 outnc10 nbias ntrim avdd avss vrefh comparator
xcc11 vhold t11 t11 avss dvdd avss avss avss avss avss avss outpc11 outnc11 nbias ntrim avdd avss vrefh comparator
xcc12 vhold t12 t12 avss dvdd avss avss avss avss avss avss outpc12 outnc12 nbias ntrim avdd avss vrefh comparator
xcc13 vhold t13 t13 avss dvdd avss avss avss avss avss avss outpc13 outnc13 nbias ntrim avdd avss vrefh comparator
xcc14 vhold t14 t14 avss dvdd avss avss avss avss avss avss outpc14 outnc14 nbias ntrim avdd avss vrefh comparator
xcc15 vhold t15 t15 avss dvdd avss avss avss avss avss avss outpc15 outnc15 nbias ntrim avdd avss vrefh comparator
xcf1 vhold f1 f1 avss dvdd avss avss avss avss avss avss outpf1 outnf1 nbias ntrim avdd avss vrefh comparator
xcf2 vhold f2 f2 avss dvdd avss avss avss avss avss avss outpf2 outnf2 nbias ntrim avdd avss vrefh comparator
xcf3 vhold f3 f3 avss dvdd avss avss avss avss avss avss outpf3 outnf3 nbias ntrim avdd avss vrefh comparator
xcf4 vhold f4 f4 avss dvdd avss avss avss avss avss avss outpf4 outnf4 nbias ntrim avdd avss vrefh comparator
xcf5 vhold f5 f5 avss dvdd avss avss avss avss avss avss outpf5 outnf5 nbias ntrim avdd avss vrefh comparator
xcf6 vhold f6 f6 avss dvdd avss avss avss avss avss avss outpf6 outnf6 nbias ntrim avdd avss vrefh comparator
xcf7 vhold f7 f7 avss dvdd avss avss avss avss avss avss outpf7 outnf7 nbias ntrim avdd avss vrefh comparator
xcf8 vhold f8 f8 avss dvdd avss avss avss avss avss avss outpf8 outnf8 nbias ntrim avdd avss vrefh comparator
xcf9 vhold f9 f9 avss dvdd avss avss avss avss avss avss outpf9 outnf9 nbias ntrim avdd avss vrefh comparator
xcf10 vhold f10 f10 avss dvdd avss avss avss avss avss avss outpf10 outnf10 nbias ntrim avdd avss vrefh comparator
xcf11 vhold f11 f11 avss dvdd avss avss avss avss avss avss outpf11 outnf11 nbias ntrim avdd avss vrefh comparator
xcf12 vhold f12 f12 avss dvdd avss avss avss avss avss avss outpf12 outnf12 nbias ntrim avdd avss vrefh comparator
xcf13 vhold f13 f13 avss dvdd avss avss avss avss avss avss outpf13 outnf13 nbias ntrim avdd avss vrefh comparator
xcf14 vhold f14 f14 avss dvdd avss avss avss avss avss avss outpf14 outnf14 nbias ntrim avdd avss vrefh comparator
xcf15 vhold f15 f15 avss dvdd avss avss avss avss avss avss outpf15 outnf15 nbias ntrim avdd avss vrefh comparator

* Test currents for the switch resistance. Each source loops 100 uA from a tap into the
* string end and back through the closed switch, so the ladder itself carries none of it.
itb0 vrefl xdut.f0 pulse(0 100u 1390n 10n 10n 60n 1)
itt0 t1 xdut.f16 pulse(0 100u 1390n 10n 10n 60n 1)
itb1 t1 xdut.f0 pulse(0 100u 2860n 10n 10n 60n 1)
itt1 t2 xdut.f16 pulse(0 100u 2860n 10n 10n 60n 1)
itb2 t2 xdut.f0 pulse(0 100u 4330n 10n 10n 60n 1)
itt2 t3 xdut.f16 pulse(0 100u 4330n 10n 10n 60n 1)
itb3 t3 xdut.f0 pulse(0 100u 5800n 10n 10n 60n 1)
itt3 t4 xdut.f16 pulse(0 100u 5800n 10n 10n 60n 1)
itb4 t4 xdut.f0 pulse(0 100u 7270n 10n 10n 60n 1)
itt4 t5 xdut.f16 pulse(0 100u 7270n 10n 10n 60n 1)
itb5 t5 xdut.f0 pulse(0 100u 8740n 10n 10n 60n 1)
itt5 t6 xdut.f16 pulse(0 100u 8740n 10n 10n 60n 1)
itb6 t6 xdut.f0 pulse(0 100u 10210n 10n 10n 60n 1)
itt6 t7 xdut.f16 pulse(0 100u 10210n 10n 10n 60n 1)
itb7 t7 xdut.f0 pulse(0 100u 11680n 10n 10n 60n 1)
itt7 t8 xdut.f16 pulse(0 100u 11680n 10n 10n 60n 1)
itb8 t8 xdut.f0 pulse(0 100u 13150n 10n 10n 60n 1)
itt8 t9 xdut.f16 pulse(0 100u 13150n 10n 10n 60n 1)
itb9 t9 xdut.f0 pulse(0 100u 14620n 10n 10n 60n 1)
itt9 t10 xdut.f16 pulse(0 100u 14620n 10n 10n 60n 1)
itb10 t10 xdut.f0 pulse(0 100u 16090n 10n 10n 60n 1)
itt10 t11 xdut.f16 pulse(0 100u 16090n 10n 10n 60n 1)
itb11 t11 xdut.f0 pulse(0 100u 17560n 10n 10n 60n 1)
itt11 t12 xdut.f16 pulse(0 100u 17560n 10n 10n 60n 1)
itb12 t12 xdut.f0 pulse(0 100u 19030n 10n 10n 60n 1)
itt12 t13 xdut.f16 pulse(0 100u 19030n 10n 10n 60n 1)
itb13 t13 xdut.f0 pulse(0 100u 20500n 10n 10n 60n 1)
itt13 t14 xdut.f16 pulse(0 100u 20500n 10n 10n 60n 1)
itb14 t14 xdut.f0 pulse(0 100u 21970n 10n 10n 60n 1)
itt14 t15 xdut.f16 pulse(0 100u 21970n 10n 10n 60n 1)
itb15 t15 xdut.f0 pulse(0 100u 23440n 10n 10n 60n 1)
itt15 vrefh xdut.f16 pulse(0 100u 23440n 10n 10n 60n 1)

.save v(vrefh) v(vrefl) v(xdut.f0) v(xdut.f16) i(vrh) i(vrl) i(vtrimref) i(vvin)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.save v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)

.control
set num_threads=1
tran 1n 26940n 0 10n
linearize

* sample indices on the 1 ns grid
let tw = 1470n
let tconn = 470n
let segs = vector(17)
let segs[0] = 0
let segs[1] = 1
let segs[2] = 2
let segs[3] = 3
let segs[4] = 4
let segs[5] = 5
let segs[6] = 6
let segs[7] = 7
let segs[8] = 8
let segs[9] = 9
let segs[10] = 10
let segs[11] = 11
let segs[12] = 12
let segs[13] = 13
let segs[14] = 14
let segs[15] = 15
let segs[16] = 7

* One segment read with its own current, late in a window where no string end touches vrefl.
* The vrefl pin carries the ladder's current less the trim reference's draw, so that draw is
* added back. The vrefh current also carries the pfet wells, so it is not used.
let i0 = floor((1 * tw + tconn + 900n) / 1n + 0.5)
let rs = (v(t1)[i0] - v(vrefl)[i0]) / (i(vrl)[i0] + i(vtrimref)[i0])
let vrefh_pin_ua = -1e6 * i(vrh)[i0]
let vrefl_pin_ua = 1e6 * i(vrl)[i0]
echo "vrefh_pin_ua = $&vrefh_pin_ua"
echo "vrefl_pin_ua = $&vrefl_pin_ua"

* switch resistance: extra drop across each closed switch over the 100 uA test current
let ronmax = 0
let w = 0
while w < 17
  let k = segs[w]
  let ia = floor((w * tw + tconn + 915n) / 1n + 0.5)
  let ib = floor((w * tw + tconn + 985n) / 1n + 0.5)
  if k = 0
    let vlo = v(vrefl)
  else
    let vlo = v(t$&k)
  end
  let kp = k + 1
  if k = 15
    let vhi = v(vrefh)
  else
    let vhi = v(t$&kp)
  end
  let dropb = v(xdut.f0) - vlo
  let dropt = v(xdut.f16) - vhi
  let rb = (dropb[ib] - dropb[ia]) / 100u
  let rt = (dropt[ib] - dropt[ia]) / 100u
  let ronmax = max(ronmax, max(rb, rt))
  let w = w + 1
end

* fine-tap settling
let err200 = 0
let err440 = 0
let errtop = 0
let w = 0
while w < 17
  let i200 = floor((w * tw + tconn + 200n) / 1n + 0.5)
  let i440 = floor((w * tw + tconn + 440n) / 1n + 0.5)
  let ifin = floor((w * tw + tconn + 900n) / 1n + 0.5)
  let j = 1
  while j < 16
    let vf = v(f$&j)
    let e200 = abs(vf[i200] - vf[ifin])
    let e440 = abs(vf[i440] - vf[ifin])
    let err200 = max(err200, e200)
    let err440 = max(err440, e440)
    if w = 16
      let errtop = max(errtop, e440)
    end
    let j = j + 1
  end
  let w = w + 1
end

* coarse taps at the next coarse decision
let kick = 0
let i0 = floor((tconn - 5n) / 1n + 0.5)
let w = 1
while w < 19
  let read = 5
  while read < 8
    let ik = floor((w * tw + tconn - read * 1n) / 1n + 0.5)
    let k = 1
    while k < 16
      let vt = v(t$&k)
      let kick = max(kick, abs(vt[ik] - vt[i0]))
      let k = k + 1
    end
    let read = read + 1
  end
  let w = w + 1
end

* string-end leakage late in the last two precharges, input 10 mV beyond each reference
let leak = 0
let w = 17
while w < 19
  let ia = floor((w * tw + 400n) / 1n + 0.5)
  let ib = floor((w * tw + 440n) / 1n + 0.5)
  let leak = max(leak, abs(mean(i(vvin)[ia,ib])))
  let w = w + 1
end

let rs_ohm = rs
let ron_max_ohm = ronmax
let switch_ratio_pct = 100 * ronmax / rs
let settle_200ns_mv = 1000 * err200
let settle_440ns_mv = 1000 * err440
let settle_top_440ns_mv = 1000 * errtop
let coarse_kick_mv = 1000 * kick
echo "rs_ohm = $&rs_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "switch_ratio_pct = $&switch_ratio_pct"
echo "settle_200ns_mv = $&settle_200ns_mv"
echo "settle_440ns_mv = $&settle_440ns_mv"
echo "settle_top_440ns_mv = $&settle_top_440ns_mv"
echo "coarse_kick_mv = $&coarse_kick_mv"
let leak_ua = 1e6 * leak
echo "leak_ua = $&leak_ua"
.endc

.end
