* receiver noise referred to the photocurrent

.control
set num_threads=1

* gain from the photocurrent to rx_out at 1 MHz
ac lin 1 1e6 1e6
let gain_1m = mag(v(rx_out))
set gain = "$&gain_1m"

* output noise integrated to 450 MHz
* The integrated figures are in the plot that is current after the analysis.
noise v(rx_out) iph dec 20 1e3 450e6
let in_rms_na = onoise_total / $gain * 1e9
echo "in_rms_na = $&in_rms_na"
.endc
