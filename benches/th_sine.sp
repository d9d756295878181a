th_sine bench: distortion of the track and hold on a near-full-scale sine

* Four cycles of a 0.39 V sine about 1.15 V in 41 samples at 1 MS/s (97.6 kHz), so every sample
* falls at its own phase. The clock is high while tracking. The switch gates are driven as clkgen
* drives them and the precharge is gated from trk as coarse_enc gates it. The ladder precharges
* from vin while tracking, no segment is selected, and the thirty comparators sit on vhold
* without firing. vhold is read 400 ns into each hold.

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

* clock through 50 Ohm, then the switch gates and the precharge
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
vvin vin_s 0 sin(1.15 0.39 {4 / 41 * 1e6})
rvin vin_s vin 1k

xdut vin vhold trk trk_b avdd avss vrefl vrefh th

* ladder on vin, every segment open
vsel sel_s 0 0
rsel sel_s sel 50
vselb sel_b_s 0 {dvdd}
rselb sel_b_s sel_b 50
xladder vin vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b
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

.save v(vhold)

.control
set num_threads=1
* A 100 ns step cap gave the same samples within 0.01 mV as a 5 ns one at ss_cold.
tran 1n 41u 0 100n
rusage all
linearize
let dt = time[1] - time[0]

* each sample: the source's level and slope at the falling clock edge, and vhold 400 ns later
let w = 2 * pi * 4 / 41 * 1e6
let n = 0
while n < 41
  let edge = n * 1u + 500.5n
  let level = 1.15 + 0.39 * sin(w * edge)
  let slope = 0.39 * w * cos(w * edge)
  let held = v(vhold)[floor((edge + 400n) / dt + 0.5)]
  echo "th_sample $&level $&slope $&held"
  let n = n + 1
end
.endc

.end
