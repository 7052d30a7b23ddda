v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF present} 0 -700 0 0 0.25 0.25 {}
T {0.25 uA from pbias} 250 -570 0 0 0.25 0.25 {}
T {wins above about 0.8 V} 250 -410 0 0 0.25 0.25 {}
T {release, high when biased and VREF present} 0 -300 0 0 0.25 0.25 {}
T {MSP is kept strong although MSK limits the current to 0.1 uA.
With a 0.25 uA source, release sat at 0 V through ngspice's gmin
steps and the plain operating point failed at most corners.} 0 240 0 0 0.25 0.25 {}
T {2.5 uA, copy of M4} 250 -230 0 0 0.25 0.25 {}
T {open while VREF absent} 250 -110 0 0 0.25 0.25 {}
T {0.1 uA from nbias} 250 30 0 0 0.25 0.25 {}
T {clears release during start} 250 150 0 0 0.25 0.25 {}
T {hold and hold_n} 600 -700 0 0 0.25 0.25 {}
T {hold near VIN from 0.6 V} 850 -570 0 0 0.25 0.25 {}
T {long gate holds release low} 850 -450 0 0 0.25 0.25 {}
T {4 uA, only while switching} 850 -330 0 0 0.25 0.25 {}
T {gate area couples hold to VIN} 850 -170 0 0 0.25 0.25 {}
T {keeps hold_n low from 0.5 V} 850 -50 0 0 0.25 0.25 {}
T {Until VIN passes the MOS thresholds (about 0.5 V at fast, 0.7 V at slow) nothing here
conducts more than a few nA, so release, hold and hold_n take their levels from CR, CH
and CN while VIN ramps. MDIS loads hold with about 0.5 pF, so CH and the wide MHP keep
hold near VIN, and MNN and CN keep hold_n near 0 so that MPU comes on as early as its
size allows.} 600 100 0 0 0.25 0.25 {}
T {pass gate pull-up} 1200 -700 0 0 0.25 0.25 {}
T {VOUT discharge} 1200 -460 0 0 0.25 0.25 {}
T {VOUT below 30 mV under hold} 1450 -410 0 0 0.25 0.25 {}
T {off, about 2 nA at fast} 1450 -370 0 0 0.25 0.25 {}
T {Below about 0.6 V MPU cannot yet carry Cc times dVIN/dt, so the pass device
conducts a few uA into VOUT. A wider MDIS barely lowers that peak, because it
also slows hold.} 1200 -330 0 0 0.25 0.25 {}
T {low-VIN defaults} 1200 -260 0 0 0.25 0.25 {}
T {couples hold to VIN} 1350 -180 0 0 0.25 0.25 {}
T {holds hold_n near 0} 1350 -40 0 0 0.25 0.25 {}
T {holds release near 0} 1350 100 0 0 0.25 0.25 {}
T {about 3 uA at VIN 0.7 V, slow} 1450 -570 0 0 0.25 0.25 {}
T {when off, about 12 fF and
0.5 nA on the gate at fast} 1450 -520 0 0 0.25 0.25 {}
N 120 -590 160 -590 {}
N 120 -560 160 -560 {}
N 120 -530 160 -530 {}
N 80 -560 40 -560 {}
N 120 -430 160 -430 {}
N 120 -400 160 -400 {}
N 120 -370 160 -370 {}
N 80 -400 40 -400 {}
N 120 -250 160 -250 {}
N 120 -220 160 -220 {}
N 120 -190 160 -190 {}
N 80 -220 40 -220 {}
N 120 -130 160 -130 {}
N 120 -100 160 -100 {}
N 120 -70 160 -70 {}
N 80 -100 40 -100 {}
N 120 10 160 10 {}
N 120 40 160 40 {}
N 120 70 160 70 {}
N 80 40 40 40 {}
N 120 130 160 130 {}
N 120 160 160 160 {}
N 120 190 160 190 {}
N 80 160 40 160 {}
N 720 -590 760 -590 {}
N 720 -560 760 -560 {}
N 720 -530 760 -530 {}
N 680 -560 640 -560 {}
N 720 -470 760 -470 {}
N 720 -440 760 -440 {}
N 720 -410 760 -410 {}
N 680 -440 640 -440 {}
N 720 -350 760 -350 {}
N 720 -320 760 -320 {}
N 720 -290 760 -290 {}
N 680 -320 640 -320 {}
N 720 -190 760 -190 {}
N 720 -160 760 -160 {}
N 720 -130 760 -130 {}
N 680 -160 640 -160 {}
N 720 -70 760 -70 {}
N 720 -40 760 -40 {}
N 720 -10 760 -10 {}
N 680 -40 640 -40 {}
N 1320 -590 1360 -590 {}
N 1320 -560 1360 -560 {}
N 1320 -530 1360 -530 {}
N 1280 -560 1240 -560 {}
N 1320 -410 1360 -410 {}
N 1320 -380 1360 -380 {}
N 1320 -350 1360 -350 {}
N 1280 -380 1240 -380 {}
N 1300 -220 1300 -240 {}
N 1300 -160 1300 -140 {}
N 1300 -80 1300 -100 {}
N 1300 -20 1300 0 {}
N 1300 60 1300 40 {}
N 1300 120 1300 140 {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=vin sim_pinnumber=1}
C {devices/iopin.sym} -200 -560 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -200 -520 0 1 {name=p3 lab=nbias sim_pinnumber=3}
C {devices/ipin.sym} -200 -480 0 1 {name=p4 lab=pbias sim_pinnumber=4}
C {devices/ipin.sym} -200 -440 0 1 {name=p5 lab=start sim_pinnumber=5}
C {devices/ipin.sym} -200 -400 0 1 {name=p6 lab=vref_in sim_pinnumber=6}
C {devices/iopin.sym} -200 -360 0 1 {name=p7 lab=gate sim_pinnumber=7}
C {devices/iopin.sym} -200 -320 0 1 {name=p8 lab=vout sim_pinnumber=8}
C {devices/opin.sym} -140 -280 0 0 {name=p9 lab=hold sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -560 0 0 {name=MSX
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -590 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 160 -560 0 1 {name=l2 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l3 sig_type=std_logic lab=absent}
C {devices/lab_pin.sym} 40 -560 0 0 {name=l4 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -400 0 0 {name=MREF
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l5 sig_type=std_logic lab=absent}
C {devices/lab_pin.sym} 160 -400 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l8 sig_type=std_logic lab=vref_in}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=MSP
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -250 0 1 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 160 -220 0 1 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 160 -190 0 1 {name=l11 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MSW
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l13 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l15 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l16 sig_type=std_logic lab=absent}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 40 0 0 {name=MSK
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 10 0 1 {name=l17 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 160 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 40 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 160 0 0 {name=MST
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 130 0 1 {name=l21 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 160 160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 160 0 0 {name=l24 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -560 0 0 {name=MHP
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -590 0 1 {name=l25 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 760 -560 0 1 {name=l26 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 760 -530 0 1 {name=l27 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 -560 0 0 {name=l28 sig_type=std_logic lab=release}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -440 0 0 {name=MHN
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -470 0 1 {name=l29 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 760 -440 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -410 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -440 0 0 {name=l32 sig_type=std_logic lab=release}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -320 0 0 {name=MHT
l=2u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -350 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 -320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -320 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -160 0 0 {name=MNP
l=8u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -190 0 1 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 760 -160 0 1 {name=l38 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l39 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l40 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MNN
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l41 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -40 0 0 {name=l44 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 0 {name=MPU
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1360 -560 0 1 {name=l46 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1360 -530 0 1 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1240 -560 0 0 {name=l48 sig_type=std_logic lab=hold_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -380 0 0 {name=MDIS
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l49 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -380 0 0 {name=l52 sig_type=std_logic lab=hold}
C {sg13g2_pr/cap_cmim.sym} 1300 -190 0 0 {name=CH
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l53 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1300 -140 0 0 {name=l54 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 1300 -50 0 0 {name=CN
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l55 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 90 0 0 {name=CR
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l57 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/opin.sym} -140 -240 0 0 {name=p10 lab=absent sim_pinnumber=10}
