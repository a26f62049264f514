* the same capacitor, input first
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
c12 rx_in rx_out 1.5e-16
.ends
