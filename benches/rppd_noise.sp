* rppd_noise: thermal noise of one divider unit against 4kTR
.param vdd=3.3

* one divider unit, fed by a 1 uA test current
itest 0 node dc 1u ac 1
xunit node 0 sub! rppd w=2u l=43.5u m=1 b=0
xtap 0 sub! ptap1 r=262.8 w=0.78e-6 l=0.78e-6

* The simulator's temperature, read back as a voltage, so that 4kTR follows the corner.
btemp temperature 0 v=temper
rtemp temperature 0 1meg

.control
op
let resistance = v(node)/1u
let kelvin = v(temperature) + 273.15
noise v(node) itest lin 100 10 100k

* integrated over 10 Hz to 100 kHz, against 4kTR over the same band
setplot noise2
let total = onoise_total
let expected = sqrt(4*1.380649e-23*op1.kelvin*op1.resistance*(100k - 10))
let ratio = total/expected
let ohm = op1.resistance
echo "rppd_ohm = $&ohm"
echo "noise_ratio = $&ratio"
.endc
.end
