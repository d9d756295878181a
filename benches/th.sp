th bench: pedestal, settling, tracking error and on-resistance of the track and hold

* The clock is 1 MHz, high while tracking. Periods 0..6 hold dc levels for the pedestal,
* periods 7..9 step full scale for the settling, period 10 carries a test current for the
* on-resistance at mid scale, and periods 11..16 step between 10 mV beyond each reference
* for the tracking error. Each input change lands 250 ns into a hold phase. The ladder
* precharges from vin while tracking and selects the held level's segment while holding,
* and the thirty comparators sit on vhold, as in the converter.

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

* clock through 50 Ohm, then the switch gates as clkgen drives them and the precharge gated from trk
* as coarse_enc gates it, so trk falls about one gate delay before trk_b rises and pre falls after trk
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n 499n 1u)
rclk clk_s clk 50
xck clk avss avss dvdd dvdd ck sky130_fd_sc_hd__buf_2
xtrkgate ck dvdd avss avss dvdd dvdd trk_n sky130_fd_sc_hd__nand2_1
xtrkdrv trk_n avss avss dvdd dvdd trk sky130_fd_sc_hd__inv_2
xtrkbdrv trk_n avss avss dvdd dvdd trk_b sky130_fd_sc_hd__buf_2
xpregate trk dvdd dvdd avss avss dvdd dvdd pre_n sky130_fd_sc_hd__nand3_1
xprebdrv pre_n avss avss dvdd dvdd pre_b sky130_fd_sc_hd__buf_2
xpredrv pre_n avss avss dvdd dvdd pre sky130_fd_sc_hd__inv_1

* input through its source resistance
vvin vin_s 0 pwl(0 1.15 750n 1.15 751n 0.75 1750n 0.75 1751n 0.95 2750n 0.95 2751n 1.15 3750n 1.15 3751n 1.35
+ 4750n 1.35 4751n 1.55 5750n 1.55 5751n 1.15 6750n 1.15 6751n 0.75 7750n 0.75 7751n 1.55 8750n 1.55 8751n 0.75
+ 9750n 0.75 9751n 1.15 10750n 1.15 10751n 0.74 11750n 0.74 11751n 1.56 12750n 1.56 12751n 0.74 13750n 0.74 13751n 1.52
+ 14750n 1.52 14751n 1.15 15750n 1.15 15751n 1.56 16750n 1.56 16751n 1.15)
rvin vin_s vin 1k

xdut vin vhold trk trk_b avdd avss vrefl vrefh th

* ladder on vin, the held level's segment selected from 10 ns after the hold starts
vsel0 sel0_s 0 pwl(0 0 1510n 0 1511n {dvdd} 1990n {dvdd} 1991n 0 7510n 0 7511n {dvdd} 7990n {dvdd} 7991n 0 9510n 0 9511n {dvdd} 9990n {dvdd} 9991n 0 11510n 0 11511n {dvdd} 11990n {dvdd} 11991n 0 13510n 0 13511n {dvdd} 13990n {dvdd} 13991n 0)
vselb0 sel_b0_s 0 pwl(0 {dvdd} 1510n {dvdd} 1511n 0 1990n 0 1991n {dvdd} 7510n {dvdd} 7511n 0 7990n 0 7991n {dvdd} 9510n {dvdd} 9511n 0 9990n 0 9991n {dvdd} 11510n {dvdd} 11511n 0 11990n 0 11991n {dvdd} 13510n {dvdd} 13511n 0 13990n 0 13991n {dvdd})
rsel0 sel0_s sel0 50
rselb0 sel_b0_s sel_b0 50
vsel1 sel1_s 0 pwl(0 0)
vselb1 sel_b1_s 0 pwl(0 {dvdd})
rsel1 sel1_s sel1 50
rselb1 sel_b1_s sel_b1 50
vsel2 sel2_s 0 pwl(0 0)
vselb2 sel_b2_s 0 pwl(0 {dvdd})
rsel2 sel2_s sel2 50
rselb2 sel_b2_s sel_b2 50
vsel3 sel3_s 0 pwl(0 0 2510n 0 2511n {dvdd} 2990n {dvdd} 2991n 0)
vselb3 sel_b3_s 0 pwl(0 {dvdd} 2510n {dvdd} 2511n 0 2990n 0 2991n {dvdd})
rsel3 sel3_s sel3 50
rselb3 sel_b3_s sel_b3 50
vsel4 sel4_s 0 pwl(0 0)
vselb4 sel_b4_s 0 pwl(0 {dvdd})
rsel4 sel4_s sel4 50
rselb4 sel_b4_s sel_b4 50
vsel5 sel5_s 0 pwl(0 0)
vselb5 sel_b5_s 0 pwl(0 {dvdd})
rsel5 sel5_s sel5 50
rselb5 sel_b5_s sel_b5 50
vsel6 sel6_s 0 pwl(0 0)
vselb6 sel_b6_s 0 pwl(0 {dvdd})
rsel6 sel6_s sel6 50
rselb6 sel_b6_s sel_b6 50
vsel7 sel7_s 0 pwl(0 0 510n 0 511n {dvdd} 990n {dvdd} 991n 0 3510n 0 3511n {dvdd} 3990n {dvdd} 3991n 0 6510n 0 6511n {dvdd} 6990n {dvdd} 6991n 0 10510n 0 10511n {dvdd} 10990n {dvdd} 10991n 0 15510n 0 15511n {dvdd} 15990n {dvdd} 15991n 0 17510n 0 17511n {dvdd} 17990n {dvdd} 17991n 0)
vselb7 sel_b7_s 0 pwl(0 {dvdd} 510n {dvdd} 511n 0 990n 0 991n {dvdd} 3510n {dvdd} 3511n 0 3990n 0 3991n {dvdd} 6510n {dvdd} 6511n 0 6990n 0 6991n {dvdd} 10510n {dvdd} 10511n 0 10990n 0 10991n {dvdd} 15510n {dvdd} 15511n 0 15990n 0 15991n {dvdd} 17510n {dvdd} 17511n 0 17990n 0 17991n {dvdd})
rsel7 sel7_s sel7 50
rselb7 sel_b7_s sel_b7 50
vsel8 sel8_s 0 pwl(0 0)
vselb8 sel_b8_s 0 pwl(0 {dvdd})
rsel8 sel8_s sel8 50
rselb8 sel_b8_s sel_b8 50
vsel9 sel9_s 0 pwl(0 0)
vselb9 sel_b9_s 0 pwl(0 {dvdd})
rsel9 sel9_s sel9 50
rselb9 sel_b9_s sel_b9 50
vsel10 sel10_s 0 pwl(0 0)
vselb10 sel_b10_s 0 pwl(0 {dvdd})
rsel10 sel10_s sel10 50
rselb10 sel_b10_s sel_b10 50
vsel11 sel11_s 0 pwl(0 0)
vselb11 sel_b11_s 0 pwl(0 {dvdd})
rsel11 sel11_s sel11 50
rselb11 sel_b11_s sel_b11 50
vsel12 sel12_s 0 pwl(0 0 4510n 0 4511n {dvdd} 4990n {dvdd} 4991n 0)
vselb12 sel_b12_s 0 pwl(0 {dvdd} 4510n {dvdd} 4511n 0 4990n 0 4991n {dvdd})
rsel12 sel12_s sel12 50
rselb12 sel_b12_s sel_b12 50
vsel13 sel13_s 0 pwl(0 0)
vselb13 sel_b13_s 0 pwl(0 {dvdd})
rsel13 sel13_s sel13 50
rselb13 sel_b13_s sel_b13 50
vsel14 sel14_s 0 pwl(0 0)
vselb14 sel_b14_s 0 pwl(0 {dvdd})
rsel14 sel14_s sel14 50
rselb14 sel_b14_s sel_b14 50
vsel15 sel15_s 0 pwl(0 0 5510n 0 5511n {dvdd} 5990n {dvdd} 5991n 0 8510n 0 8511n {dvdd} 8990n {dvdd} 8991n 0 12510n 0 12511n {dvdd} 12990n {dvdd} 12991n 0 14510n 0 14511n {dvdd} 14990n {dvdd} 14991n 0 16510n 0 16511n {dvdd} 16990n {dvdd} 16991n 0)
vselb15 sel_b15_s 0 pwl(0 {dvdd} 5510n {dvdd} 5511n 0 5990n 0 5991n {dvdd} 8510n {dvdd} 8511n 0 8990n 0 8991n {dvdd} 12510n {dvdd} 12511n 0 12990n 0 12991n {dvdd} 14510n {dvdd} 14511n 0 14990n 0 14991n {dvdd} 16510n {dvdd} 16511n 0 16990n 0 16991n {dvdd})
rsel15 sel15_s sel15 50
rselb15 sel_b15_s sel_b15 50

xladder vin vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ pre pre_b avdd avss ladder

* comparators in conversion, not firing, trims at zero, and the vhold wire
ibias avdd ibias 10u
xbias ibias nbias avdd avss bias
xtrimref ntrim vrefh vrefl avdd avss trimref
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
cw_vhold vhold avss 120f

* 20 uA drawn from vhold late in the track phase of period 10
itest vhold avss pulse(0 20u 10300n 5n 5n 150n 1)

.save v(vin) v(vhold) v(vin_s) v(clk)

.control
set num_threads=1
tran 0.5n 17u 0 5n
linearize
let dt = time[1] - time[0]

* pedestal: hold value 8 ns into each hold phase, before a segment connects, less the input level
let pmax = -1
let pmin = 1
let p = 1
while p < 6
  let ih = floor((p * 1u + 508n) / dt + 0.5)
  let ped = v(vhold)[ih] - v(vin_s)[ih]
  if p = 3
    let pmid = ped
  end
  let pmax = max(pmax, ped)
  let pmin = min(pmin, ped)
  let p = p + 1
end

* settling 200 ns into track after a full-scale step, both directions
let iup = floor(8200n / dt + 0.5)
let idn = floor(9200n / dt + 0.5)
let settle = max(abs(v(vhold)[iup] - 1.55), abs(v(vhold)[idn] - 0.75))

* tracking error 2 ns before the clock falls, from 10 mV below vrefl to 10 mV above vrefh
let track = 0
let p = 11
while p < 17
  let it = floor((p * 1u + 498n) / dt + 0.5)
  let track = max(track, abs(v(vhold)[it] - v(vin_s)[it]))
  let p = p + 1
end

* on-resistance from the extra drop under the test current
let drop = v(vin) - v(vhold)
let i0 = floor(10280n / dt + 0.5)
let i1 = floor(10440n / dt + 0.5)
let ron = (drop[i1] - drop[i0]) / 20u

let pedestal_fixed_mv = 1000 * pmid
let pedestal_dep_mv = 1000 * (pmax - pmin)
let settle_err_mv = 1000 * settle
let track_err_mv = 1000 * track
let ron_ohm = ron
echo "pedestal_fixed_mv = $&pedestal_fixed_mv"
echo "pedestal_dep_mv = $&pedestal_dep_mv"
echo "settle_err_mv = $&settle_err_mv"
echo "track_err_mv = $&track_err_mv"
echo "ron_ohm = $&ron_ohm"
.endc

.end
