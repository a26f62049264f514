* receiver core
.include rx_inv.sp
.include tia.sp
.include la.sp
.include replica.sp

* tia_fb and la_fb are the far ends of the feedback resistors, strapped outside the core
.subckt rx_core rx_in tia_fb tia_out la_mid la_fb rx_out vref vdd vss
xtia rx_in tia_out tia_fb vdd vss tia
xla tia_out la_mid la_fb rx_out vdd vss la
xrep vref vdd vss replica

.ends
