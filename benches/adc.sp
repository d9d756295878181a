dowel-ladder whole converter
* Circuit part of the adc bench. dowel/adcbench.py adds the stimulus sources
* (vclk_src, vin_src, vrst_src, vripple), the ramp time and the control block.

* supplies and references through 1 ohm
* Everything rises from zero at power-up, so the operating point at time zero is the
* unpowered circuit. Solved with the supplies up, the latches and the delay line loop
* have metastable solutions that Newton found (all logic near 0.7 V, 0.3 A from dvdd).
vavdd avdd_src 0 pwl(0 0 {ramp} {vdd})
ravdd avdd_ripple avdd 1
vdvdd dvdd_src 0 pwl(0 0 {ramp} {dvdd})
rdvdd dvdd_src dvdd 1
vrefh_src vrefh_src_node 0 pwl(0 0 {ramp} {vrefh})
rrefh vrefh_src_node vrefh 1
vrefl_src vrefl_src_node 0 pwl(0 0 {ramp} {vrefl})
rrefl vrefl_src_node vrefl 1

* core
.include ../cells/adc_core.spice

* bench bias current
ibias_src avdd ibias pwl(0 0 {ramp} 10u)

* input through 1 kOhm, clock through 50 Ohm
rin vin_src vin 1k
rclk clk_src clk 50

* avss and dvss are the ground of the deck
vavss avss 0 0
vdvss dvss 0 0

* the sequencer's cal passes a kit buffer on its way to the core
xcal_buffer cal_seq 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2

* cal_seq under d_cosim; static trim lines come straight from the bridges at dvdd
abridge_in [raw29 raw28 raw27 raw26 raw25 raw24 raw23 raw22 raw21 raw20 raw19 raw18 raw17 raw16 raw15 raw14
+ raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 rst_n clk]
+ [raw29_d raw28_d raw27_d raw26_d raw25_d raw24_d raw23_d raw22_d raw21_d raw20_d raw19_d raw18_d
+ raw17_d raw16_d raw15_d raw14_d raw13_d raw12_d raw11_d raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d
+ raw4_d raw3_d raw2_d raw1_d raw0_d rst_n_d clk_d] bridge_in
aseq [raw29_d raw28_d raw27_d raw26_d raw25_d raw24_d raw23_d raw22_d raw21_d raw20_d raw19_d raw18_d
+ raw17_d raw16_d raw15_d raw14_d raw13_d raw12_d raw11_d raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d
+ raw4_d raw3_d raw2_d raw1_d raw0_d rst_n_d clk_d]
+ [done_d cal_seq_d trim149_d trim148_d trim147_d trim146_d trim145_d trim144_d trim143_d trim142_d
+ trim141_d trim140_d trim139_d trim138_d trim137_d trim136_d trim135_d trim134_d trim133_d trim132_d
+ trim131_d trim130_d trim129_d trim128_d trim127_d trim126_d trim125_d trim124_d trim123_d trim122_d
+ trim121_d trim120_d trim119_d trim118_d trim117_d trim116_d trim115_d trim114_d trim113_d trim112_d
+ trim111_d trim110_d trim109_d trim108_d trim107_d trim106_d trim105_d trim104_d trim103_d trim102_d
+ trim101_d trim100_d trim99_d trim98_d trim97_d trim96_d trim95_d trim94_d trim93_d trim92_d trim91_d
+ trim90_d trim89_d trim88_d trim87_d trim86_d trim85_d trim84_d trim83_d trim82_d trim81_d trim80_d
+ trim79_d trim78_d trim77_d trim76_d trim75_d trim74_d trim73_d trim72_d trim71_d trim70_d trim69_d
+ trim68_d trim67_d trim66_d trim65_d trim64_d trim63_d trim62_d trim61_d trim60_d trim59_d trim58_d
+ trim57_d trim56_d trim55_d trim54_d trim53_d trim52_d trim51_d trim50_d trim49_d trim48_d trim47_d
+ trim46_d trim45_d trim44_d trim43_d trim42_d trim41_d trim40_d trim39_d trim38_d trim37_d trim36_d
+ trim35_d trim34_d trim33_d trim32_d trim31_d trim30_d trim29_d trim28_d trim27_d trim26_d trim25_d
+ trim24_d trim23_d trim22_d trim21_d trim20_d trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d
+ trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d] null sequencer
abridge_out [done_d cal_seq_d trim149_d trim148_d trim147_d trim146_d trim145_d trim144_d trim143_d trim142_d
+ trim141_d trim140_d trim139_d trim138_d trim137_d trim136_d trim135_d trim134_d trim133_d trim132_d
+ trim131_d trim130_d trim129_d trim128_d trim127_d trim126_d trim125_d trim124_d trim123_d trim122_d
+ trim121_d trim120_d trim119_d trim118_d trim117_d trim116_d trim115_d trim114_d trim113_d trim112_d
+ trim111_d trim110_d trim109_d trim108_d trim107_d trim106_d trim105_d trim104_d trim103_d trim102_d
+ trim101_d trim100_d trim99_d trim98_d trim97_d trim96_d trim95_d trim94_d trim93_d trim92_d trim91_d
+ trim90_d trim89_d trim88_d trim87_d trim86_d trim85_d trim84_d trim83_d trim82_d trim81_d trim80_d
+ trim79_d trim78_d trim77_d trim76_d trim75_d trim74_d trim73_d trim72_d trim71_d trim70_d trim69_d
+ trim68_d trim67_d trim66_d trim65_d trim64_d trim63_d trim62_d trim61_d trim60_d trim59_d trim58_d
+ trim57_d trim56_d trim55_d trim54_d trim53_d trim52_d trim51_d trim50_d trim49_d trim48_d trim47_d
+ trim46_d trim45_d trim44_d trim43_d trim42_d trim41_d trim40_d trim39_d trim38_d trim37_d trim36_d
+ trim35_d trim34_d trim33_d trim32_d trim31_d trim30_d trim29_d trim28_d trim27_d trim26_d trim25_d
+ trim24_d trim23_d trim22_d trim21_d trim20_d trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d
+ trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d]
+ [done cal_seq trim149 trim148 trim147 trim146 trim145 trim144 trim143 trim142 trim141 trim140 trim139
+ trim138 trim137 trim136 trim135 trim134 trim133 trim132 trim131 trim130 trim129 trim128 trim127
+ trim126 trim125 trim124 trim123 trim122 trim121 trim120 trim119 trim118 trim117 trim116 trim115
+ trim114 trim113 trim112 trim111 trim110 trim109 trim108 trim107 trim106 trim105 trim104 trim103
+ trim102 trim101 trim100 trim99 trim98 trim97 trim96 trim95 trim94 trim93 trim92 trim91 trim90 trim89
+ trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80 trim79 trim78 trim77 trim76 trim75
+ trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62 trim61
+ trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47
+ trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33
+ trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19
+ trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4
+ trim3 trim2 trim1 trim0] bridge_out
.model bridge_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
.model sequencer d_cosim simulation="ivlng" sim_args=["cal_seq.vvp"]
.model bridge_out dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
