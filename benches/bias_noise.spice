Nukiva bias resistor noise
.include ../spice/bias.spice
* The bias block's resistor string on its own, fed its unit current, against a
* plain resistor of the same value, whose thermal noise ngspice takes as
* exactly 4kTR.

* Bias string
ifeed 0 top dc 0.25u ac 1
xstring top 0 0 bias_resistor

* Plain resistor, its value set from the string's operating point
iplain 0 plain dc 0.25u ac 1
rplain plain 0 226k

.control
set num_threads=1

* Take the string's resistance at its operating point
op
let string_ohm = v(top) / 0.25u
echo "bias string: $&string_ohm Ohm at 0.25 uA"
alter rplain = $&string_ohm

* Read each spectrum at 1 Hz and at 50 kHz
* A one-point noise analysis makes no integrated plot, so the spectrum stays current.
noise v(top) ifeed lin 1 1 1
let reading = onoise_spectrum
set string_1hz = $&reading
noise v(top) ifeed lin 1 50k 50k
let reading = onoise_spectrum
set string_50k = $&reading
noise v(plain) iplain lin 1 50k 50k
let reading = onoise_spectrum
set plain_50k = $&reading

* Thermal against 4kTR, and the flicker rise from 50 kHz down to 1 Hz
let thermal_ratio = $string_50k / $plain_50k
let flicker_rise = $string_1hz / $string_50k
print thermal_ratio flicker_rise
.endc
.end
