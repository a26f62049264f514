* crossover replica
.subckt replica out vdd vss
* one finger with its input tied to its output, 139 uA at tt from the lvt inverter table
x1 out out vdd vss rx_inv
.ends
