* One comparator copy: its own input source and hold capacitor, and its own coarse tap resistance

vvin$k vin_s$k 0 dc 1.15 ac 1
rvin$k vin_s$k vhold$k 500
xhold$k vhold$k 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rref$k ref_s ref$k 1.2k
xdut$k vhold$k ref$k ref$k cal cal_b fire trim4 trim3 trim2 trim1 trim0 outp$k outn$k nbias ntrim avdd 0 vrefh comparator
