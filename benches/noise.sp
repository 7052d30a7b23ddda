* dawn_rail noise: output noise from 10 Hz to 100 kHz at 5 mA
.include ../spice/dawn_rail.spice
.param vdd=3.3 iload=5m

vin vin 0 dc {vdd} ac 1
vref vref_src 0 1.2
rref vref_src vref 10k
xdut vin vref vout 0 dawn_rail

* load
vbench bench 0 5
iset bench nload {iload/50}
xmload1 nload nload 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmload2 vout nload 0 0 sg13_hv_nmos w=500u l=1u ng=50

.control
noise v(vout) vin dec 20 10 100k
setplot noise2
let total = onoise_total*1e6
echo "vn_uvrms = $&total"
.endc
.end
