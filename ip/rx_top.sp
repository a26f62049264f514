* receiver top level

* receiver with its feedback straps and calibration taps open
* Benches open the TIA and LA2 loops, the DAC output and the comparator's signal input at
* these ports; rx_top closes them.
.subckt rx_open rx_in tia_fb tia_out la_mid la_fb rx_out dac_out cmp_in clk cmp b5 b4 b3 b2 b1 b0 done vdd vss
xcore rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss rx_core
* DAC with its two loops strapped
xdac dac_out b5 b4 b3 b2 b1 b0 done dac_pbias dac_pbias dac_nd dac_nd vdd vss cal_dac
xclk clk clkb vdd vss clk_buf
xcmp cmp_in vref clkb cmp vdd vss cal_comp

* estimated wire loads between blocks, met1 at about 0.1 fF/um
* DAC output to rx_in, 30 um
cw_dac dac_out vss 3f
* rx_out to the sampler and the comparator filter, 80 um
cw_out rx_out vss 8f
* vref to the comparator filter, 60 um
cw_vref vref vss 6f
* clock buffer to the comparator, 20 um
cw_clk clkb vss 2f
* feedback straps, 10 um each
cw_tia_fb tia_fb vss 1f
cw_la_fb la_fb vss 1f
.ends

* straps: tia_fb and the DAC to rx_in, la_fb to la_mid, the comparator to rx_out
.subckt rx_top rx_in tia_out rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd vss
xrx rx_in rx_in tia_out la_mid la_mid rx_out rx_in rx_out clk cmp b5 b4 b3 b2 b1 b0 done vdd vss rx_open
.ends
