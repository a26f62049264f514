* limiting amplifier

* first stage, plain and small to load the TIA lightly
* Two fingers load tia_out with a fifth of the TIA's own gate. At ss_cold the stability bench
* reads a TIA phase margin of 71.4 deg on the extracted core, and on the schematic 70.4 deg with
* two fingers against 66.3 with three.
.subckt la_in in out vdd vss
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
.ends

* second stage with feedback
* LA1 and LA2 together give about gm1 x Rf2, so Rf2 sets the chain gain.
.subckt la_fb in out fb vdd vss
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
x3 in out vdd vss rx_inv
x4 in out vdd vss rx_inv
* 6 squares in the kit's 1.41 um width, about 1.9 kohm at tt, for about 35 dB of LA gain at tt
* and 32 at ss_cold_low_r. More gain eats the chain loop's margin against rx_out to rx_in coupling.
xrf out fb vss sky130_fd_pr__res_high_po w=1.41 l=8.4
.ends

* output stage, plain
* Eight fingers drive the sampler, the comparator's rx_out filter and the rx_out wire.
.subckt la_out in out vdd vss
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
x3 in out vdd vss rx_inv
x4 in out vdd vss rx_inv
x5 in out vdd vss rx_inv
x6 in out vdd vss rx_inv
x7 in out vdd vss rx_inv
x8 in out vdd vss rx_inv
.ends

.subckt la in mid fb out vdd vss
x1 in mid vdd vss la_in
x2 mid n2 fb vdd vss la_fb
x3 n2 out vdd vss la_out
.ends
