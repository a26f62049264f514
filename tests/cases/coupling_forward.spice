* one coupling capacitor, output first
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
c12 rx_out rx_in 0.15f
.ends
