comp bench: trim search with cal_seq, then offsets in conversion

* The clock is 1 MHz throughout, as in the converter. The wrapper first finds the offset at
* word 0 in calibration mode, moving cref against ref with an input DAC of 25 uV steps, and
* then cal_seq runs. The wrapper then finds seven offsets in conversion (found word at 1.15,
* 0.75 and 1.55 V, then words +0, -0, +15, -15 at 1.15 V) with the same DAC on vin. At a 5 MHz
* conversion clock the offsets moved by up to 0.4 mV against those at 1 MHz, so the bench
* no longer speeds up after calibration. Each offset is
* read as the input (cref in calibration, vhold in conversion) minus ref just before the
* strobe that follows its search. Two more phases hold the found word with the input
* 0.78 mV above and below the trip point found at 1.15 V, for the decision time and the
* preamplifier gain.

* supplies and references
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vcomp avdd comp_avdd 0
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vrh vrefh_s 0 {vrefh}
rrh vrefh_s vrefh 1
vrl vrefl_s 0 {vrefl}
rrl vrefl_s vrefl 1
ibias avdd ibias 10u
xbias ibias nbias avdd 0 bias
xtrimref ntrim vrefh vrefl avdd 0 trimref

* clock, and fire from clkgen's input buffer and fire driver cells
* The fire edge comes out of transistors, as in the converter, and not from a source
* breakpoint. The whole clkgen made a run ten times longer (doc/simulation_cost.rst).
vck clk_s 0 pulse(0 {dvdd} 0 1n 1n 499n 1u)
rck clk_s clk 50
xckbuf clk 0 0 dvdd dvdd ck sky130_fd_sc_hd__buf_2
xfiredrv ck 0 0 dvdd dvdd fire_c sky130_fd_sc_hd__inv_4
* the other 14 fire inputs on fire_c (about 4.5 fF each) and 300 um of line
cfire_load fire_c 0 110f
vrst rst_s 0 pwl(0 0 2.2u 0 2.201u {dvdd})
rrst rst_s rst_n 50

* sequencer and wrapper
.model tobits adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
.model tolevel dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.model tounit dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/comp_seq.vvp"]
aadc [clk rst_n raw] [clk_d rst_n_d raw_d] tobits
* d_cosim maps a vector port MSB first
aseq [raw_d rst_n_d clk_d] [cref_dac_d nudge1_d nudge0_d strobe_d lv1_d lv0_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d cal_b_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] seq
alv [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d cal_b_d] [trim0_s trim1_s trim2_s trim3_s trim4_s cal_s cal_b_s] tolevel
aun [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d lv0_d lv1_d strobe_d done_d nudge0_d nudge1_d cref_dac_d] [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 lv0 lv1 strobe done up down cref_dac] tounit
rtrim0 trim0_s trim0 50
rtrim1 trim1_s trim1 50
rtrim2 trim2_s trim2 50
rtrim3 trim3_s trim3 50
rtrim4 trim4_s trim4 50
rcal cal_s cal 50
rcal_b cal_b_s cal_b 50

* input and reference levels
* The DAC code and level bits are ideal 0/1 V here, so the bench sources are exact.
blevel lvl 0 v = 1.15 - 0.4*v(lv0) + 0.4*v(lv1)
bdac dac 0 v = 25e-6*(1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) - 2048)
bvin vin_s 0 v = v(lvl) + (1 - v(cref_dac))*v(dac) + 0.78e-3*(v(up) - v(down))
rvin vin_s vhold 500
xch vhold 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
bref ref_s 0 v = v(lvl)
* the mid coarse tap's Thevenin resistance, the largest of the coarse taps
rref ref_s ref 16k
* The converter ties cref to ref's tap. This source is zero except in the first search,
* where it carries the DAC.
bcref cref ref v = v(cref_dac)*v(dac)

* device under test
xdut vhold ref cref cal cal_b fire_c trim4 trim3 trim2 trim1 trim0 outp outn nbias ntrim comp_avdd 0 vrefh comparator

* SR latch
xset outn qb 0 0 dvdd dvdd raw sky130_fd_sc_hd__nand2_1
xrst outp raw 0 0 dvdd dvdd qb sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save dvdd vhold ref cref raw strobe fire_c clk trim0 trim1 trim2 trim3 trim4 cal done outp outn xdut.d1 xdut.d2 i(vcomp)
tran 2n 183u
let dif = v(vhold) - v(ref)
let dif_cal = v(cref) - v(ref)
meas tran ts1 when v(strobe)=0.5 rise=1
let tm1 = ts1 - 60n
meas tran off0 find dif_cal at=$&tm1
meas tran ts2 when v(strobe)=0.5 rise=2
let tm2 = ts2 - 60n
meas tran off1 find dif at=$&tm2
meas tran ts3 when v(strobe)=0.5 rise=3
let tm3 = ts3 - 60n
meas tran off2 find dif at=$&tm3
meas tran ts4 when v(strobe)=0.5 rise=4
let tm4 = ts4 - 60n
meas tran off3 find dif at=$&tm4
meas tran ts5 when v(strobe)=0.5 rise=5
let tm5 = ts5 - 60n
meas tran off4 find dif at=$&tm5
meas tran ts6 when v(strobe)=0.5 rise=6
let tm6 = ts6 - 60n
meas tran off5 find dif at=$&tm6
meas tran ts7 when v(strobe)=0.5 rise=7
let tm7 = ts7 - 60n
meas tran off6 find dif at=$&tm7
meas tran ts8 when v(strobe)=0.5 rise=8
let tm8 = ts8 - 60n
meas tran off7 find dif at=$&tm8
meas tran tr4 find v(trim4) at=$&tm2
meas tran tr3 find v(trim3) at=$&tm2
meas tran tr2 find v(trim2) at=$&tm2
meas tran tr1 find v(trim1) at=$&tm2
meas tran tr0 find v(trim0) at=$&tm2
meas tran vhigh find v(dvdd) at=1u
meas tran icomp avg i(vcomp) from=28u to=38u

* decisions 0.78 mV either side of the trip point
* Each is timed on the fire edge before its strobe, from fire_c at half dvdd to the
* outputs 0.8 dvdd apart (one output falls while the other stays high).
let vhalf = vhigh/2
let vswing = 0.8*vhigh
let spread = abs(v(outp) - v(outn))
let amp = v(xdut.d2) - v(xdut.d1)
meas tran ts9 when v(strobe)=0.5 rise=9
let tw9 = ts9 - 600n
meas tran tf9 when v(fire_c)=$&vhalf rise=1 td=$&tw9
meas tran dq9 trig v(fire_c) val=$&vhalf rise=1 td=$&tw9 targ spread val=$&vswing rise=1 td=$&tw9
let tp9 = tf9 - 2n
meas tran in9 find dif at=$&tp9
meas tran amp9 find amp at=$&tp9
meas tran ts10 when v(strobe)=0.5 rise=10
let tw10 = ts10 - 600n
meas tran tf10 when v(fire_c)=$&vhalf rise=1 td=$&tw10
meas tran dq10 trig v(fire_c) val=$&vhalf rise=1 td=$&tw10 targ spread val=$&vswing rise=1 td=$&tw10
let tp10 = tf10 - 2n
meas tran in10 find dif at=$&tp10
meas tran amp10 find amp at=$&tp10

* figures
let o1 = off1*1000
let o2 = off2*1000
let o3 = off3*1000
let o4 = off4*1000
let o5 = off5*1000
let o6 = off6*1000
let o7 = off7*1000
let r12 = (abs(o1) + abs(o2) + abs(abs(o1) - abs(o2)))/2
let residual_mv = (r12 + abs(o3) + abs(r12 - abs(o3)))/2
let raw_offset_mv = (o4 + o5)/2
let trim_pos_mv = o6 - raw_offset_mv
let trim_neg_mv = raw_offset_mv - o7
let step_mv = (trim_pos_mv + trim_neg_mv)/31
let magnitude = (tr3 gt vhigh/2)*8 + (tr2 gt vhigh/2)*4 + (tr1 gt vhigh/2)*2 + (tr0 gt vhigh/2)
let trim_word = (2*(tr4 gt vhigh/2) - 1)*magnitude
let current_ua = icomp*1e6

* Calibration minus conversion at word 0 and 1.15 V; positive when calibration sees the
* larger offset. The conversion offset is the mean of +0 and -0, without the half unit.
let offset_cal_mv = off0*1000
let offset_conv_mv = raw_offset_mv
let cal_conv_mv = offset_cal_mv - offset_conv_mv
let high12 = (o1 + o2 + abs(o1 - o2))/2
let high = (high12 + o3 + abs(high12 - o3))/2
let low12 = (o1 + o2 - abs(o1 - o2))/2
let low = (low12 + o3 - abs(low12 - o3))/2
let cm_drift_mv = high - low
let decide_up_ns = dq9*1e9
let decide_down_ns = dq10*1e9
let decide_ns = (decide_up_ns + decide_down_ns + abs(decide_up_ns - decide_down_ns))/2
* d2 - d1 over vhold - ref, positive for a pair the right way round
let preamp_gain = (amp9 - amp10)/(in9 - in10)
echo "residual_mv = $&residual_mv"
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
echo "step_mv = $&step_mv"
echo "raw_offset_mv = $&raw_offset_mv"
echo "trim_word = $&trim_word"
echo "offset_0p75_mv = $&o2"
echo "offset_1p15_mv = $&o1"
echo "offset_1p55_mv = $&o3"
echo "offset_cal_mv = $&offset_cal_mv"
echo "offset_conv_mv = $&offset_conv_mv"
echo "cal_conv_mv = $&cal_conv_mv"
echo "cm_drift_mv = $&cm_drift_mv"
echo "decide_up_ns = $&decide_up_ns"
echo "decide_down_ns = $&decide_down_ns"
echo "decide_ns = $&decide_ns"
echo "preamp_gain = $&preamp_gain"
echo "current_ua = $&current_ua"
.endc
.end
