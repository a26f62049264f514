* The cells of bench ac
* cal_dac
.subckt cal_dac out b5 b4 b3 b2 b1 b0 half pbias_drv pbias nd_drv nd vdd vss
.ends
