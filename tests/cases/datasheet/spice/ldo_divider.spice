** test divider: three units and two dummies
**.subckt ldo_divider vout fb vss
XR1 vout fb sub! rppd w=2u l=43.5u m=1 b=0
XR2 fb mid sub! rppd w=2u l=43.5u m=1 b=0
XR3 mid vss sub! rppd w=2u l=43.5u m=1 b=0
XRD1 vss vss sub! rppd w=2u l=43.5u m=1 b=0
XRD2 vss vss sub! rppd w=2u l=43.5u m=1 b=0
**.ends
.GLOBAL sub!
.end
