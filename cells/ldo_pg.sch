v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7:4 over MLA sets hysteresis} 360 -530 0 0 0.25 0.25 {}
T {halves for common centroid} 360 -110 0 0 0.25 0.25 {}
T {We keep the comparator small so that it flips within
half a microsecond while VIN collapses in a dip.} 300 120 0 0 0.25 0.25 {}
T {bias unit finger, 0.5 uA} 680 40 0 0 0.25 0.25 {}
T {copy of MLA} 1120 -500 0 0 0.25 0.25 {}
T {a fifth of MSENSE} 1080 -110 0 0 0.25 0.25 {}
T {sense swings rail to rail, so MUP pulls with all of VIN
even at 1.2 V} 1080 -620 0 0 0.25 0.25 {}
T {full VIN on the gate} 1320 -530 0 0 0.25 0.25 {}
T {beats MPU at any VIN} 1300 -110 0 0 0.25 0.25 {}
T {no pull-down without bias} 1300 90 0 0 0.25 0.25 {}
T {always on, 0.46 uA} 1560 -530 0 0 0.25 0.25 {}
T {0.1 V at 1 mA, slow} 1660 40 0 0 0.25 0.25 {}
T {hold needs no bias} 1800 90 0 0 0.25 0.25 {}
T {pg_off follows a VIN ramp
through CUP, since MPU
alone lags far behind} 1900 -450 0 0 0.25 0.25 {}
N 40 -760 100 -760 {}
N 40 -720 100 -720 {}
N 40 -680 100 -680 {}
N 40 -640 100 -640 {}
N 40 -600 100 -600 {}
N 40 -560 100 -560 {}
N 100 -520 160 -520 {}
N 340 -450 340 -470 {}
N 340 -390 340 -370 {}
N 300 -420 280 -420 {}
N 340 -420 380 -420 {}
N 540 -450 540 -470 {}
N 540 -390 540 -370 {}
N 500 -420 480 -420 {}
N 540 -420 580 -420 {}
N 740 -450 740 -470 {}
N 740 -390 740 -370 {}
N 700 -420 680 -420 {}
N 740 -420 780 -420 {}
N 940 -450 940 -470 {}
N 940 -390 940 -370 {}
N 900 -420 880 -420 {}
N 940 -420 980 -420 {}
N 340 -210 340 -230 {}
N 340 -150 340 -130 {}
N 300 -180 280 -180 {}
N 340 -180 380 -180 {}
N 540 -210 540 -230 {}
N 540 -150 540 -130 {}
N 500 -180 480 -180 {}
N 540 -180 580 -180 {}
N 740 -210 740 -230 {}
N 740 -150 740 -130 {}
N 700 -180 680 -180 {}
N 740 -180 780 -180 {}
N 940 -210 940 -230 {}
N 940 -150 940 -130 {}
N 900 -180 880 -180 {}
N 940 -180 980 -180 {}
N 640 -30 640 -50 {}
N 640 30 640 50 {}
N 600 0 580 0 {}
N 640 0 680 0 {}
N 1180 -450 1180 -470 {}
N 1180 -390 1180 -370 {}
N 1140 -420 1120 -420 {}
N 1180 -420 1220 -420 {}
N 1380 -450 1380 -470 {}
N 1380 -390 1380 -370 {}
N 1340 -420 1320 -420 {}
N 1380 -420 1420 -420 {}
N 1180 -210 1180 -230 {}
N 1180 -150 1180 -130 {}
N 1140 -180 1120 -180 {}
N 1180 -180 1220 -180 {}
N 1380 -210 1380 -230 {}
N 1380 -150 1380 -130 {}
N 1340 -180 1320 -180 {}
N 1380 -180 1420 -180 {}
N 1620 -450 1620 -470 {}
N 1620 -390 1620 -370 {}
N 1580 -420 1560 -420 {}
N 1620 -420 1660 -420 {}
N 1620 -310 1620 -330 {}
N 1620 -250 1620 -230 {}
N 1580 -280 1560 -280 {}
N 1620 -280 1660 -280 {}
N 1620 -30 1620 -50 {}
N 1620 30 1620 50 {}
N 1580 0 1560 0 {}
N 1620 0 1660 0 {}
N 1860 -30 1860 -50 {}
N 1860 30 1860 50 {}
N 1820 0 1800 0 {}
N 1860 0 1900 0 {}
N 1860 -450 1860 -470 {}
N 1380 -30 1380 -50 {}
N 1380 30 1380 50 {}
N 1340 0 1320 0 {}
N 1380 0 1420 0 {}
N 1860 -390 1860 -370 {}
C {devices/iopin.sym} 40 -760 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/lab_pin.sym} 100 -760 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/iopin.sym} 40 -720 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/lab_pin.sym} 100 -720 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 40 -680 0 0 {name=p3 lab=nbias sim_pinnumber=3}
C {devices/lab_pin.sym} 100 -680 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/ipin.sym} 40 -640 0 0 {name=p4 lab=vref_in sim_pinnumber=4}
C {devices/lab_pin.sym} 100 -640 0 1 {name=l4 sig_type=std_logic lab=vref_in}
C {devices/ipin.sym} 40 -600 0 0 {name=p5 lab=pg_tap sim_pinnumber=5}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l5 sig_type=std_logic lab=pg_tap}
C {devices/ipin.sym} 40 -560 0 0 {name=p6 lab=hold sim_pinnumber=6}
C {devices/lab_pin.sym} 100 -560 0 1 {name=l6 sig_type=std_logic lab=hold}
C {devices/opin.sym} 160 -520 0 0 {name=p7 lab=pg sim_pinnumber=7}
C {devices/lab_pin.sym} 100 -520 0 0 {name=l7 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -420 0 0 {name=MLA
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -470 0 0 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l9 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l10 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 380 -420 0 1 {name=l11 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -420 0 0 {name=MXA
l=1u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -470 0 0 {name=l12 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l13 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l14 sig_type=std_logic lab=ref_side}
C {devices/lab_pin.sym} 580 -420 0 1 {name=l15 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -420 0 0 {name=MXB
l=1u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -470 0 0 {name=l16 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l17 sig_type=std_logic lab=ref_side}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l18 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 780 -420 0 1 {name=l19 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -420 0 0 {name=MLB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -470 0 0 {name=l20 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 940 -370 0 0 {name=l21 sig_type=std_logic lab=ref_side}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l22 sig_type=std_logic lab=ref_side}
C {devices/lab_pin.sym} 980 -420 0 1 {name=l23 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -180 0 0 {name=MTAP_A
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l24 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l26 sig_type=std_logic lab=pg_tap}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -180 0 0 {name=MTAP_B
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l28 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l30 sig_type=std_logic lab=pg_tap}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -180 0 0 {name=MREF_A
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l32 sig_type=std_logic lab=ref_side}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l34 sig_type=std_logic lab=vref_in}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -180 0 0 {name=MREF_B
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l36 sig_type=std_logic lab=ref_side}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l38 sig_type=std_logic lab=vref_in}
C {devices/lab_pin.sym} 980 -180 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MT
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 50 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -420 0 0 {name=MSENSE
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -470 0 0 {name=l44 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -370 0 0 {name=l45 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l46 sig_type=std_logic lab=tap_side}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l47 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -420 0 0 {name=MUP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -470 0 0 {name=l48 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=l49 sig_type=std_logic lab=pg_off}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l50 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l51 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -180 0 0 {name=MSINK
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l52 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -180 0 0 {name=MDOWN
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -230 0 0 {name=l56 sig_type=std_logic lab=pg_off}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l57 sig_type=std_logic lab=limit}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l58 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -420 0 0 {name=MPU_A
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l60 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l61 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1560 -420 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -420 0 1 {name=l63 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -280 0 0 {name=MPU_B
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l64 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l65 sig_type=std_logic lab=pg_off}
C {devices/lab_pin.sym} 1560 -280 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -280 0 1 {name=l67 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MPG
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l68 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l70 sig_type=std_logic lab=pg_off}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MHOLD
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -50 0 0 {name=l72 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1860 50 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1860 -420 0 0 {name=CUP
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -470 0 0 {name=l76 sig_type=std_logic lab=pg_off}
C {devices/lab_pin.sym} 1860 -370 0 0 {name=l77 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MLIMIT
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l78 sig_type=std_logic lab=limit}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l80 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l81 sig_type=std_logic lab=vss}
T {VREF lost} 2040 -110 0 0 0.25 0.25 {}
T {PG low within 0.25 us of
the VREF-present trip, about
6 us ahead of hold (tt)} 2040 90 0 0 0.25 0.25 {}
N 2100 -30 2100 -50 {}
N 2100 30 2100 50 {}
N 2060 0 2040 0 {}
N 2100 0 2140 0 {}
N 40 -480 100 -480 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p8 lab=absent sim_pinnumber=8}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l82 sig_type=std_logic lab=absent}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MLOST
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -50 0 0 {name=l83 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2100 50 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l85 sig_type=std_logic lab=absent}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l86 sig_type=std_logic lab=vss}
