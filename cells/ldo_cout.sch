v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 x 6.25 pF, 100 pF in all} 40 -220 0 0 0.25 0.25 {}
N 120 -160 120 -130 {}
N 120 -70 120 -40 {}
N 240 -160 240 -130 {}
N 240 -70 240 -40 {}
N 360 -160 360 -130 {}
N 360 -70 360 -40 {}
N 480 -160 480 -130 {}
N 480 -70 480 -40 {}
N 600 -160 600 -130 {}
N 600 -70 600 -40 {}
N 720 -160 720 -130 {}
N 720 -70 720 -40 {}
N 840 -160 840 -130 {}
N 840 -70 840 -40 {}
N 960 -160 960 -130 {}
N 960 -70 960 -40 {}
N 120 40 120 70 {}
N 120 130 120 160 {}
N 240 40 240 70 {}
N 240 130 240 160 {}
N 360 40 360 70 {}
N 360 130 360 160 {}
N 480 40 480 70 {}
N 480 130 480 160 {}
N 600 40 600 70 {}
N 600 130 600 160 {}
N 720 40 720 70 {}
N 720 130 720 160 {}
N 840 40 840 70 {}
N 840 130 840 160 {}
N 960 40 960 70 {}
N 960 130 960 160 {}
N 40 -160 80 -160 {}
N 80 -160 120 -160 {}
N 120 -160 240 -160 {}
N 240 -160 360 -160 {}
N 360 -160 480 -160 {}
N 480 -160 600 -160 {}
N 600 -160 720 -160 {}
N 720 -160 840 -160 {}
N 840 -160 960 -160 {}
N 80 -160 80 40 {}
N 80 40 120 40 {}
N 120 40 240 40 {}
N 240 40 360 40 {}
N 360 40 480 40 {}
N 480 40 600 40 {}
N 600 40 720 40 {}
N 720 40 840 40 {}
N 840 40 960 40 {}
N 120 -40 240 -40 {}
N 240 -40 360 -40 {}
N 360 -40 480 -40 {}
N 480 -40 600 -40 {}
N 600 -40 720 -40 {}
N 720 -40 840 -40 {}
N 840 -40 960 -40 {}
N 960 -40 1000 -40 {}
N 1000 -40 1000 160 {}
N 1000 160 960 160 {}
N 960 160 840 160 {}
N 840 160 720 160 {}
N 720 160 600 160 {}
N 600 160 480 160 {}
N 480 160 360 160 {}
N 360 160 240 160 {}
N 240 160 120 160 {}
N 120 160 40 160 {}
C {devices/iopin.sym} 40 -160 0 1 {name=p1 lab=vout sim_pinnumber=1}
C {devices/iopin.sym} 40 160 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=C1
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=C2
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=C3
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=C4
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C5
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 -100 0 0 {name=C6
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=C7
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=C8
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 120 100 0 0 {name=C9
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C10
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 100 0 0 {name=C11
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 480 100 0 0 {name=C12
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C13
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 100 0 0 {name=C14
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 840 100 0 0 {name=C15
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 960 100 0 0 {name=C16
model=cap_cmim
w=64.5u
l=64.5u
m=1
spiceprefix=X
}
