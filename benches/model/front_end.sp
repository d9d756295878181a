* Front end over three conversions: T/H, ladder, bias and the thirty comparators as the
* converter connects them, driven by ideal phases. Falling edges at 500, 1500 and 2500 ns.
* Each cycle holds, fires the coarse comparators 5 ns later, connects the level's own segment
* at 15 ns and fires the fine comparators at the rising edge, 500 ns after the falling edge.
* Track and precharge resume 20 ns after the rising edge, the segment opens at 10 ns.
* In the converter pre is gated from trk, so here it falls once the 1 ns trk edge is over.
* Falling together, the precharge switches kick vin through its 1 kOhm source while the T/H
* is still closing: before the coarse decision the pedestal at ff_hot read 1.2 to 3.7 mV over
* the three levels, against 0.2 to 0.4 mV with pre 1 ns later.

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

* input at code centres 35, 136 and 220, each changed 5 ns after the previous fine decision
vvin vin_s 0 pwl(0 0.8609375 1005n 0.8609375 1006n 1.1765625 2005n 1.1765625 2006n 1.4390625)
rvin vin_s vin 1k

* track, precharge and firing, dvdd level through 50 Ohm
vtrk trk_s 0 pulse({dvdd} 0 500n 1n 1n 519n 1u)
vtrkb trk_b_s 0 pulse(0 {dvdd} 500n 1n 1n 519n 1u)
rtrk trk_s trk 50
rtrkb trk_b_s trk_b 50
vpre pre_s 0 pulse({dvdd} 0 501n 1n 1n 518n 1u)
vpreb pre_b_s 0 pulse(0 {dvdd} 501n 1n 1n 518n 1u)
rpre pre_s pre 50
rpreb pre_b_s pre_b 50
vfirec fire_c_s 0 pulse(0 {dvdd} 505n 1n 1n 514n 1u)
vfiref fire_f_s 0 pulse(0 {dvdd} 1000n 1n 1n 19n 1u)
rfirec fire_c_s fire_c 50
rfiref fire_f_s fire_f 50

* segment selects
vsel0 sel0_s 0 0
vselb0 sel_b0_s 0 {dvdd}
rsel0 sel0_s sel0 50
rselb0 sel_b0_s sel_b0 50
vsel1 sel1_s 0 0
vselb1 sel_b1_s 0 {dvdd}
rsel1 sel1_s sel1 50
rselb1 sel_b1_s sel_b1 50
vsel2 sel2_s 0 pwl(0 0 515n 0 516n {dvdd} 1010n {dvdd} 1011n 0)
vselb2 sel_b2_s 0 pwl(0 {dvdd} 515n {dvdd} 516n 0 1010n 0 1011n {dvdd})
rsel2 sel2_s sel2 50
rselb2 sel_b2_s sel_b2 50
vsel3 sel3_s 0 0
vselb3 sel_b3_s 0 {dvdd}
rsel3 sel3_s sel3 50
rselb3 sel_b3_s sel_b3 50
vsel4 sel4_s 0 0
vselb4 sel_b4_s 0 {dvdd}
rsel4 sel4_s sel4 50
rselb4 sel_b4_s sel_b4 50
vsel5 sel5_s 0 0
vselb5 sel_b5_s 0 {dvdd}
rsel5 sel5_s sel5 50
rselb5 sel_b5_s sel_b5 50
vsel6 sel6_s 0 0
vselb6 sel_b6_s 0 {dvdd}
rsel6 sel6_s sel6 50
rselb6 sel_b6_s sel_b6 50
vsel7 sel7_s 0 0
vselb7 sel_b7_s 0 {dvdd}
rsel7 sel7_s sel7 50
rselb7 sel_b7_s sel_b7 50
vsel8 sel8_s 0 pwl(0 0 1515n 0 1516n {dvdd} 2010n {dvdd} 2011n 0)
vselb8 sel_b8_s 0 pwl(0 {dvdd} 1515n {dvdd} 1516n 0 2010n 0 2011n {dvdd})
rsel8 sel8_s sel8 50
rselb8 sel_b8_s sel_b8 50
vsel9 sel9_s 0 0
vselb9 sel_b9_s 0 {dvdd}
rsel9 sel9_s sel9 50
rselb9 sel_b9_s sel_b9 50
vsel10 sel10_s 0 0
vselb10 sel_b10_s 0 {dvdd}
rsel10 sel10_s sel10 50
rselb10 sel_b10_s sel_b10 50
vsel11 sel11_s 0 0
vselb11 sel_b11_s 0 {dvdd}
rsel11 sel11_s sel11 50
rselb11 sel_b11_s sel_b11 50
vsel12 sel12_s 0 0
vselb12 sel_b12_s 0 {dvdd}
rsel12 sel12_s sel12 50
rselb12 sel_b12_s sel_b12 50
vsel13 sel13_s 0 pwl(0 0 2515n 0 2516n {dvdd} 3010n {dvdd} 3011n 0)
vselb13 sel_b13_s 0 pwl(0 {dvdd} 2515n {dvdd} 2516n 0 3010n 0 3011n {dvdd})
rsel13 sel13_s sel13 50
rselb13 sel_b13_s sel_b13 50
vsel14 sel14_s 0 0
vselb14 sel_b14_s 0 {dvdd}
rsel14 sel14_s sel14 50
rselb14 sel_b14_s sel_b14 50
vsel15 sel15_s 0 0
vselb15 sel_b15_s 0 {dvdd}
rsel15 sel15_s sel15 50
rselb15 sel_b15_s sel_b15 50

xth vin vhold trk trk_b avdd avss vrefl vrefh th

xladder vin vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ pre pre_b avdd avss ladder

* comparators in conversion, trims at word 0
ibias avdd ibias 10u
xbias ibias nbias avdd avss bias
xtrimref ntrim vrefh vrefl avdd avss trimref
xcoarse1 vhold t1 t1 avss dvdd fire_c avss avss avss avss avss outp_c1 outn_c1 nbias ntrim avdd avss vrefh comparator
xcoarse2 vhold t2 t2 avss dvdd fire_c avss avss avss avss avss outp_c2 outn_c2 nbias ntrim avdd avss vrefh comparator
xcoarse3 vhold t3 t3 avss dvdd fire_c avss avss avss avss avss outp_c3 outn_c3 nbias ntrim avdd avss vrefh comparator
xcoarse4 vhold t4 t4 avss dvdd fire_c avss avss avss avss avss outp_c4 outn_c4 nbias ntrim avdd avss vrefh comparator
xcoarse5 vhold t5 t5 avss dvdd fire_c avss avss avss avss avss outp_c5 outn_c5 nbias ntrim avdd avss vrefh comparator
xcoarse6 vhold t6 t6 avss dvdd fire_c avss avss avss avss avss outp_c6 outn_c6 nbias ntrim avdd avss vrefh comparator
xcoarse7 vhold t7 t7 avss dvdd fire_c avss avss avss avss avss outp_c7 outn_c7 nbias ntrim avdd avss vrefh comparator
xcoarse8 vhold t8 t8 avss dvdd fire_c avss avss avss avss avss outp_c8 outn_c8 nbias ntrim avdd avss vrefh comparator
xcoarse9 vhold t9 t9 avss dvdd fire_c avss avss avss avss avss outp_c9 outn_c9 nbias ntrim avdd avss vrefh comparator
xcoarse10 vhold t10 t10 avss dvdd fire_c avss avss avss avss avss outp_c10 outn_c10 nbias ntrim avdd avss vrefh comparator
xcoarse11 vhold t11 t11 avss dvdd fire_c avss avss avss avss avss outp_c11 outn_c11 nbias ntrim avdd avss vrefh comparator
xcoarse12 vhold t12 t12 avss dvdd fire_c avss avss avss avss avss outp_c12 outn_c12 nbias ntrim avdd avss vrefh comparator
xcoarse13 vhold t13 t13 avss dvdd fire_c avss avss avss avss avss outp_c13 outn_c13 nbias ntrim avdd avss vrefh comparator
xcoarse14 vhold t14 t14 avss dvdd fire_c avss avss avss avss avss outp_c14 outn_c14 nbias ntrim avdd avss vrefh comparator
xcoarse15 vhold t15 t15 avss dvdd fire_c avss avss avss avss avss outp_c15 outn_c15 nbias ntrim avdd avss vrefh comparator
xfine1 vhold f1 f1 avss dvdd fire_f avss avss avss avss avss outp_f1 outn_f1 nbias ntrim avdd avss vrefh comparator
xfine2 vhold f2 f2 avss dvdd fire_f avss avss avss avss avss outp_f2 outn_f2 nbias ntrim avdd avss vrefh comparator
xfine3 vhold f3 f3 avss dvdd fire_f avss avss avss avss avss outp_f3 outn_f3 nbias ntrim avdd avss vrefh comparator
xfine4 vhold f4 f4 avss dvdd fire_f avss avss avss avss avss outp_f4 outn_f4 nbias ntrim avdd avss vrefh comparator
xfine5 vhold f5 f5 avss dvdd fire_f avss avss avss avss avss outp_f5 outn_f5 nbias ntrim avdd avss vrefh comparator
xfine6 vhold f6 f6 avss dvdd fire_f avss avss avss avss avss outp_f6 outn_f6 nbias ntrim avdd avss vrefh comparator
xfine7 vhold f7 f7 avss dvdd fire_f avss avss avss avss avss outp_f7 outn_f7 nbias ntrim avdd avss vrefh comparator
xfine8 vhold f8 f8 avss dvdd fire_f avss avss avss avss avss outp_f8 outn_f8 nbias ntrim avdd avss vrefh comparator
xfine9 vhold f9 f9 avss dvdd fire_f avss avss avss avss avss outp_f9 outn_f9 nbias ntrim avdd avss vrefh comparator
xfine10 vhold f10 f10 avss dvdd fire_f avss avss avss avss avss outp_f10 outn_f10 nbias ntrim avdd avss vrefh comparator
xfine11 vhold f11 f11 avss dvdd fire_f avss avss avss avss avss outp_f11 outn_f11 nbias ntrim avdd avss vrefh comparator
xfine12 vhold f12 f12 avss dvdd fire_f avss avss avss avss avss outp_f12 outn_f12 nbias ntrim avdd avss vrefh comparator
xfine13 vhold f13 f13 avss dvdd fire_f avss avss avss avss avss outp_f13 outn_f13 nbias ntrim avdd avss vrefh comparator
xfine14 vhold f14 f14 avss dvdd fire_f avss avss avss avss avss outp_f14 outn_f14 nbias ntrim avdd avss vrefh comparator
xfine15 vhold f15 f15 avss dvdd fire_f avss avss avss avss avss outp_f15 outn_f15 nbias ntrim avdd avss vrefh comparator

* vhold wire past the thirty comparators, as in adc_core
cw_vhold vhold avss 120f

.save v(vin) v(vin_s) v(vhold) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)

.control
set num_threads=1
set numdgt=12
tran 1n 3005n 0 10n
rusage all
linearize

* Each cycle: the precharge level just before hold, vhold before the string connects and
* before the fine decision, and every fine tap at the decision.
set cycles = ( 0 1 2 )
set units = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
let segment = vector(3)
let segment[0] = 2
let segment[1] = 8
let segment[2] = 13
foreach cc $cycles
  let before = floor(($cc * 1u + 499n) / 1n + 0.5)
  let connect = floor(($cc * 1u + 514n) / 1n + 0.5)
  let decide = floor(($cc * 1u + 999n) / 1n + 0.5)
  let level{$cc} = v(vin_s)[before]
  let precharge{$cc} = v(vin)[before]
  let hold_start{$cc} = v(vhold)[connect]
  let hold_end{$cc} = v(vhold)[decide]
  let segment{$cc} = segment[$cc]
  let settle_time{$cc} = 1e9 * (time[decide] - time[connect])
  print level{$cc} precharge{$cc} hold_start{$cc} hold_end{$cc} segment{$cc} settle_time{$cc}
  foreach jj $units
    let tap{$cc}_{$jj} = v(f{$jj})[decide]
    print tap{$cc}_{$jj}
  end
end
.endc
