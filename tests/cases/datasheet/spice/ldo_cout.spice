** test output capacitor: 16 units, 4 of them as m=4
**.subckt ldo_cout vout vss
XC1 vout vss cap_cmim w=64.5u l=64.5u m=1
XC2 vout vss cap_cmim w=64.5u l=64.5u m=1
XC3 vout vss cap_cmim w=64.5u l=64.5u m=1
XC4 vout vss cap_cmim w=64.5u l=64.5u m=1
XC5 vout vss cap_cmim w=64.5u l=64.5u m=1
XC6 vout vss cap_cmim w=64.5u l=64.5u m=1
XC7 vout vss cap_cmim w=64.5u l=64.5u m=1
XC8 vout vss cap_cmim w=64.5u l=64.5u m=1
XC9 vout vss cap_cmim w=64.5u l=64.5u m=1
XC10 vout vss cap_cmim w=64.5u l=64.5u m=1
XC11 vout vss cap_cmim w=64.5u l=64.5u m=1
XC12 vout vss cap_cmim w=64.5u l=64.5u m=1
XC13 vout vss cap_cmim w=64.5u l=64.5u m=4
**.ends
.end
