* transimpedance amplifier
.subckt tia in out fb vdd vss
* Ten fingers (20 um of nfet) at the lvt inverter table's crossover point, P/N 2.5: 69.5 uA/um,
* so 1.39 mA at tt and 0.49 mA at ss_cold (24.6 uA/um). The width sets gm against the 200 fF photodiode.
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
x3 in out vdd vss rx_inv
x4 in out vdd vss rx_inv
x5 in out vdd vss rx_inv
x6 in out vdd vss rx_inv
x7 in out vdd vss rx_inv
x8 in out vdd vss rx_inv
x9 in out vdd vss rx_inv
x10 in out vdd vss rx_inv

* Rf ends on its own pin so that the stability bench can open the loop; rx_top straps fb to in.
* 10 squares in the kit's 1.41 um width, about 3.2 kohm at tt. The ac bench reads 70.0 dBohm at
* tt and 68.5 at ss_cold_low_r and ff_cold, where the resistor is lowest.
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=14
.ends
