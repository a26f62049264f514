* limiting amplifier

* first stage, plain and small to load the TIA lightly
.subckt la_in in out vdd vss
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
x3 in out vdd vss rx_inv
cw out vss 2f
.ends

* second stage with feedback
* The first two stages together give gm1 x Rf2, so Rf2 sets the chain gain.
.subckt la_fb in out fb vdd vss
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
x3 in out vdd vss rx_inv
x4 in out vdd vss rx_inv
* 6 squares, about 2 kohm at tt, for an LA gain of 35.6 dB at tt, 35.0 at ff_cold and 23 at ss_cold
xrf out fb vss sky130_fd_pr__res_high_po w=1 l=6
cw out vss 2f
.ends

* output stage, plain
* Eight fingers hold its output resistance near 7 kohm at ss_cold, well under the 50 kohm of each
* comparator filter, and give 744 MHz at ss_hot. At ss_cold its output pole stays near 200 MHz at any width.
.subckt la_out in out vdd vss
x1 in out vdd vss rx_inv
x2 in out vdd vss rx_inv
x3 in out vdd vss rx_inv
x4 in out vdd vss rx_inv
x5 in out vdd vss rx_inv
x6 in out vdd vss rx_inv
x7 in out vdd vss rx_inv
x8 in out vdd vss rx_inv
cw out vss 4f
.ends

.subckt la in mid fb out vdd vss
x1 in mid vdd vss la_in
x2 mid n2 fb vdd vss la_fb
x3 n2 out vdd vss la_out
.ends
