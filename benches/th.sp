th bench: pedestal, settling and on-resistance of the track and hold

* The clock is 1 MHz, high while tracking. Periods 0..6 hold dc levels for the pedestal,
* periods 7..9 step full scale for the settling, period 10 carries a test current for the
* on-resistance at mid scale. Each input change lands 250 ns into a hold phase.

* supplies
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vavss avss 0 0
vrh vrefh_s 0 {vrefh}
rrh vrefh_s vrefh 1

* clock through 50 Ohm into kit cells, as the clock generator would drive the switch
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n 499n 1u)
rclk clk_s clk 50
xbuf clk avss avss dvdd dvdd trk sky130_fd_sc_hd__buf_2
xinv clk avss avss dvdd dvdd trk_b sky130_fd_sc_hd__inv_2

* input through its source resistance
vvin vin_s 0 pwl(0 1.15 750n 1.15 751n 0.75 1750n 0.75 1751n 0.95 2750n 0.95 2751n 1.15
+ 3750n 1.15 3751n 1.35 4750n 1.35 4751n 1.55 5750n 1.55 5751n 1.15
+ 6750n 1.15 6751n 0.75 7750n 0.75 7751n 1.55 8750n 1.55 8751n 0.75 9750n 0.75 9751n 1.15)
rvin vin_s vin 1k

xdut vin vhold trk trk_b avdd avss vrefh th

* next stage, 30 comparator inputs as 20 fF each
* We keep the estimate because 30 real comparators make the run 70 times longer. With them
* the pedestal figures moved by less than 0.01 mV at tt.
cload vhold avss 0.6p

* 20 uA drawn from vhold late in the last track phase
itest vhold avss pulse(0 20u 10300n 5n 5n 150n 1)

.save v(vin) v(vhold) v(vin_s) v(clk)

.control
set num_threads=1
tran 0.5n 11u 0 1n
linearize
let dt = time[1] - time[0]

* pedestal: hold value 200 ns into each hold phase less the input level
let pmax = -1
let pmin = 1
let psum = 0
let p = 1
while p < 6
  let ih = floor((p * 1u + 700n) / dt + 0.5)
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

* on-resistance from the extra drop under the test current
let drop = v(vin) - v(vhold)
let i0 = floor(10280n / dt + 0.5)
let i1 = floor(10440n / dt + 0.5)
let ron = (drop[i1] - drop[i0]) / 20u

let pedestal_fixed_mv = 1000 * pmid
let pedestal_dep_mv = 1000 * (pmax - pmin)
let settle_err_mv = 1000 * settle
let ron_ohm = ron
echo "pedestal_fixed_mv = $&pedestal_fixed_mv"
echo "pedestal_dep_mv = $&pedestal_dep_mv"
echo "settle_err_mv = $&settle_err_mv"
echo "ron_ohm = $&ron_ohm"
.endc

.end
