* The cells of bench ac
* rx_core, extracted by Magic
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
.ends
* cal_dac
.subckt cal_dac_pu d g vdd
.ends
.subckt cal_dac out b5 b4 b3 b2 b1 b0 half pbias_drv pbias nd_drv nd vdd vss
.ends
* clk_buf
.subckt clk_buf in out vdd vss
.ends
* cal_comp
.subckt cal_comp inp inn clk out vdd vss
.ends
