* Comparator bench for the model: supplies, bias, fire and the lines that every copy shares

.include $kit

* supplies and references
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vrh vrefh_s 0 {vrefh}
rrh vrefh_s vrefh 1
vrl vrefl_s 0 {vrefl}
rrl vrefl_s vrefl 1
ibias avdd ibias 10u
xbias ibias nbias avdd 0 bias
xtrimref ntrim vrefh vrefl avdd 0 trimref

* fire from clkgen's input buffer and fire driver cells
* The clock starts high, so every operating point has the latch in reset, and falls once at 0.5 ns.
vclk clk_s 0 pulse({dvdd} 0 0.5n 0.2n 0.2n 100n 200n)
rclk clk_s clk 50
xclkbuf clk 0 0 dvdd dvdd ck sky130_fd_sc_hd__buf_2
xfiredrv ck 0 0 dvdd dvdd fire sky130_fd_sc_hd__inv_4
* the rest of the 15 fire inputs and 300 um of line
cfire fire 0 $fire_load

* trim word and cal lines
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 0
rtrim3 trim3_s trim3 50
vtrim4 trim4_s 0 0
rtrim4 trim4_s trim4 50
vcal cal_s 0 0
rcal cal_s cal 50
vcal_b cal_b_s 0 {dvdd}
rcal_b cal_b_s cal_b 50

* reference level, one source for every copy
vref ref_s 0 1.15
