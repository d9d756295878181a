trimref bench: start-up from zero supplies, then the reference's currents and headroom

* Supplies and references rise from zero in 100 ns, as in the adc bench. ntrim carries the
* gates of the thirty comparators' trim sinks, drawn as one l=20 device of their total width
* (30 x 17 units of w=1.45). Their drains sit at 0 V, as at power-up, where every word is 0
* and the sinks are in triode. One w=1.45 unit on a supply of its own reads the unit current.
.param ramp=100n

vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vunit unit 0 pwl(0 0 {ramp} {vdd})
vrh vrefh 0 pwl(0 0 {ramp} {vrefh})
vrl vrefl 0 pwl(0 0 {ramp} {vrefl})

xdut ntrim vrefh vrefl avdd 0 trimref

* the sinks of thirty comparators
xsink1 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 w=184.875 l=20 ad=53.61 as=53.61 pd=370.33 ps=370.33
xsink2 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 w=184.875 l=20 ad=53.61 as=53.61 pd=370.33 ps=370.33
xsink3 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 w=184.875 l=20 ad=53.61 as=53.61 pd=370.33 ps=370.33
xsink4 0 ntrim 0 0 sky130_fd_pr__nfet_01v8 w=184.875 l=20 ad=53.61 as=53.61 pd=370.33 ps=370.33

* one unit
xunit unit ntrim 0 0 sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.42 as=0.42 pd=3.48 ps=3.48

.control
set num_threads=1
save ntrim vrefh vrefl xdut.x xdut.g xdut.a i(vavdd) i(vrh) i(vrl) i(vunit)
tran 10n 20u
meas tran nfinal avg v(ntrim) from=19u to=20u
let miss = abs(v(ntrim) - nfinal)
let band = nfinal*0.001
meas tran tsettle when miss=$&band cross=last
meas tran iref avg i(vrh) from=19u to=20u
meas tran ilow avg i(vrl) from=19u to=20u
meas tran ianalog avg i(vavdd) from=19u to=20u
meas tran iunit avg i(vunit) from=19u to=20u
meas tran vx avg v(xdut.x) from=19u to=20u
meas tran vlow avg v(vrefl) from=19u to=20u
meas tran vg avg v(xdut.g) from=19u to=20u
meas tran va avg v(xdut.a) from=19u to=20u

* figures
let settle_us = tsettle*1e6
let iref_ua = -iref*1e6
let vrefl_ua = -ilow*1e6
let avdd_ua = -ianalog*1e6
let block_ua = iref_ua + vrefl_ua + avdd_ua
let unit_na = -iunit*1e9
let x_err_mv = (vx - vlow)*1000
let p2_vsd = vx - va
echo "settle_us = $&settle_us"
echo "ntrim_v = $&nfinal"
echo "iref_ua = $&iref_ua"
echo "vrefl_ua = $&vrefl_ua"
echo "avdd_ua = $&avdd_ua"
echo "block_ua = $&block_ua"
echo "unit_na = $&unit_na"
echo "x_err_mv = $&x_err_mv"
echo "p2_vsd = $&p2_vsd"
echo "m1_vds = $&vg"
.endc
.end
