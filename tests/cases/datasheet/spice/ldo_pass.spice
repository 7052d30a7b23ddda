** test pass device: 80 fingers of 10 um at L 0.4 um
**.subckt ldo_pass vin gate vout
XMP vout gate vin vin sg13_hv_pmos w=800u l=0.4u ng=80 m=1
**.ends
.end
