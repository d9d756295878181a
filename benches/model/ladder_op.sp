* Ladder operating points: the taps with no segment selected, then each segment k in turn,
* without and with a 100 uA test current looped through each of its two closed switches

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

* input at mid scale, precharge off
vvin vin_s 0 1.15
rvin vin_s vin 1k
vpre pre_s 0 0
vpreb pre_b_s 0 {dvdd}
rpre pre_s pre 50
rpreb pre_b_s pre_b 50

* segment selects, all off until the control block closes one
vsel0 sel0_s 0 0
vselb0 sel_b0_s 0 {dvdd}
rsel0 sel0_s sel0 50
rselb0 sel_b0_s sel_b0 50
vsel1 sel1_s 0 0
vselb1 sel_b1_s 0 {dvdd}
rsel1 sel1_s sel1 50
rselb1 sel_b1_s sel_b1 50
vsel2 sel2_s 0 0
vselb2 sel_b2_s 0 {dvdd}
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
vsel8 sel8_s 0 0
vselb8 sel_b8_s 0 {dvdd}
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
vsel13 sel13_s 0 0
vselb13 sel_b13_s 0 {dvdd}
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

xdut vin vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ pre pre_b avdd avss ladder

* Test currents, off until the control block sets them. Each takes its current out of a tap
* and pushes it into a string end, so that it returns through the closed switch alone.
itb0 vrefl xdut.f0 0
itt0 t1 xdut.f16 0
itb1 t1 xdut.f0 0
itt1 t2 xdut.f16 0
itb2 t2 xdut.f0 0
itt2 t3 xdut.f16 0
itb3 t3 xdut.f0 0
itt3 t4 xdut.f16 0
itb4 t4 xdut.f0 0
itt4 t5 xdut.f16 0
itb5 t5 xdut.f0 0
itt5 t6 xdut.f16 0
itb6 t6 xdut.f0 0
itt6 t7 xdut.f16 0
itb7 t7 xdut.f0 0
itt7 t8 xdut.f16 0
itb8 t8 xdut.f0 0
itt8 t9 xdut.f16 0
itb9 t9 xdut.f0 0
itt9 t10 xdut.f16 0
itb10 t10 xdut.f0 0
itt10 t11 xdut.f16 0
itb11 t11 xdut.f0 0
itt11 t12 xdut.f16 0
itb12 t12 xdut.f0 0
itt12 t13 xdut.f16 0
itb13 t13 xdut.f0 0
itt13 t14 xdut.f16 0
itb14 t14 xdut.f0 0
itt14 t15 xdut.f16 0
itb15 t15 xdut.f0 0
itt15 vrefh xdut.f16 0

.control
set num_threads=1
set numdgt=12
set test = 100u
set segments = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set units = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* no segment selected
op
let test_current = $test
print test_current
let dv = v(dvdd_s)
set dvdd_level = "$&dv"
let coarse0 = v(vrefl)
print coarse0
let coarse16 = v(vrefh)
print coarse16
foreach kk $units
  let coarse{$kk} = v(t{$kk})
  print coarse{$kk}
end
foreach kk $segments
  let coarse_current{$kk} = @r.xdut.xrs{$kk}.rbody[i]
  print coarse_current{$kk}
end

* Each segment: the string and its unit currents, then the drops across the two closed
* switches. Every op starts a new plot, so the loops run on shell variables.
foreach kk $segments
  let kp = $kk + 1
  set kh = "$&kp"
  alter vsel{$kk} dc = $dvdd_level
  alter vselb{$kk} dc = 0
  op
  let fine{$kk}_0 = v(xdut.f0)
  print fine{$kk}_0
  let fine{$kk}_16 = v(xdut.f16)
  print fine{$kk}_16
  foreach jj $units
    let fine{$kk}_{$jj} = v(f{$jj})
    print fine{$kk}_{$jj}
  end
  foreach jj $segments
    let fine_current{$kk}_{$jj} = @r.xdut.xrf{$jj}.rbody[i]
    print fine_current{$kk}_{$jj}
  end
  if $kk = 0
    let bottom_drop{$kk} = v(xdut.f0) - v(vrefl)
  else
    let bottom_drop{$kk} = v(xdut.f0) - v(t{$kk})
  end
  if $kk = 15
    let top_drop{$kk} = v(xdut.f16) - v(vrefh)
  else
    let top_drop{$kk} = v(xdut.f16) - v(t{$kh})
  end
  print bottom_drop{$kk}
  print top_drop{$kk}

  alter itb{$kk} dc = $test
  alter itt{$kk} dc = $test
  op
  if $kk = 0
    let bottom_drop_test{$kk} = v(xdut.f0) - v(vrefl)
  else
    let bottom_drop_test{$kk} = v(xdut.f0) - v(t{$kk})
  end
  if $kk = 15
    let top_drop_test{$kk} = v(xdut.f16) - v(vrefh)
  else
    let top_drop_test{$kk} = v(xdut.f16) - v(t{$kh})
  end
  print bottom_drop_test{$kk}
  print top_drop_test{$kk}

  alter itb{$kk} dc = 0
  alter itt{$kk} dc = 0
  alter vsel{$kk} dc = 0
  alter vselb{$kk} dc = $dvdd_level
end
rusage all
.endc
