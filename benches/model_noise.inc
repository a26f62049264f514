* calibration model: receiver noise at the calibrated code

.control
set num_threads=1
option noinit

* gain from the photocurrent to rx_out at 1 MHz
ac lin 1 1e6 1e6
let gain_1m = mag(v(rx_out))
set gain_1m = "$&gain_1m"

* output noise integrated to 450 MHz
noise v(rx_out) iph dec 20 1e3 450e6
let noise_na = onoise_total / $gain_1m * 1e9
echo "noise_na = $&noise_na"
echo "model noise finished"
.endc
