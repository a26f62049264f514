* The cells of bench ac
* rx_core, extracted by Magic
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
.ends
