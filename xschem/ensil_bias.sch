v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica stack} 180 -560 0 0 0.4 0.4 {}
T {gate low-pass} 880 -560 0 0 0.4 0.4 {}
T {cascode bias} 1240 -560 0 0 0.4 0.4 {}
N 80 -480 1480 -480 {lab=VDD}
N 80 160 1480 160 {lab=VSS}
N 400 -440 400 -380 {lab=IBC}
N 400 -380 400 -350 {lab=IBC}
N 300 -380 400 -380 {lab=IBC}
N 300 -380 300 -180 {lab=IBC}
N 300 -180 360 -180 {lab=IBC}
N 400 -380 1300 -380 {lab=IBC}
N 1300 -380 1300 -350 {lab=IBC}
N 1300 -290 1300 -260 {lab=VC}
N 1300 -260 1400 -260 {lab=VC}
N 400 -290 400 -250 {lab=STACK}
N 400 -250 400 -210 {lab=STACK}
N 400 -250 560 -250 {lab=STACK}
N 560 -250 640 -250 {lab=STACK}
N 560 -250 560 -310 {lab=STACK}
N 640 -250 640 -210 {lab=STACK}
N 400 -150 400 -100 {lab=REPLICA}
N 400 -100 400 -50 {lab=REPLICA}
N 200 -100 400 -100 {lab=REPLICA}
N 400 10 400 160 {lab=VSS}
N 440 -20 560 -20 {lab=GATE}
N 560 -20 640 -20 {lab=GATE}
N 640 -150 640 -20 {lab=GATE}
N 640 -20 720 -20 {lab=GATE}
N 720 -20 780 -20 {lab=GATE}
N 720 -20 720 50 {lab=GATE}
N 720 50 740 50 {lab=GATE}
N 780 -20 780 20 {lab=GATE}
N 780 80 780 160 {lab=VSS}
N 780 -20 880 -20 {lab=GATE}
N 940 -20 1010 -20 {lab=FILTER}
N 1010 -20 1040 -20 {lab=FILTER}
N 1040 -20 1040 50 {lab=FILTER}
N 1040 110 1040 160 {lab=VSS}
N 1040 -20 1140 -20 {lab=FILTER}
N 1200 -20 1400 -20 {lab=VG}
C {iopin.sym} 80 -480 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 80 160 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 400 -440 1 0 {name=p3 lab=IBC sim_pinnumber=3}
C {iopin.sym} 1400 -20 0 0 {name=p4 lab=VG sim_pinnumber=4}
C {iopin.sym} 1400 -260 0 0 {name=p5 lab=VC sim_pinnumber=5}
C {opin.sym} 200 -100 0 1 {name=p6 lab=REPLICA sim_pinnumber=6}
C {opin.sym} 560 -310 3 0 {name=p7 lab=STACK sim_pinnumber=7}
C {lab_wire.sym} 560 -250 0 0 {name=l1 sig_type=std_logic lab=STACK}
C {lab_wire.sym} 560 -20 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_wire.sym} 1010 -20 0 0 {name=l3 sig_type=std_logic lab=FILTER}
C {sg13g2_pr/rppd.sym} 400 -320 0 0 {name=RC
w=6u
l=5u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {228 ohm, sets the replica's Vds} 100 -340 0 0 0.25 0.25 {layer=4}
T {near 0.25 V at 640 uA} 100 -322 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=MR2[31:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {32 groups at M2's density,} 100 -270 0 0 0.25 0.25 {layer=4}
T {half of M1's, for a low vdss} 100 -252 0 0 0.25 0.25 {layer=4}
T {and a low IBC node} 100 -234 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -20 0 1 {name=MR1[15:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {16 M1 groups, a quarter} 100 50 0 0 0.25 0.25 {layer=4}
T {of M1, at M1's Vds} 100 68 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 640 -180 0 0 {name=RS
w=0.5u
l=10u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {5.2 kohm, lifts STACK} 760 -200 0 0 0.25 0.25 {layer=4}
T {about 70 mV above GATE} 760 -182 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 50 0 0 {name=MS
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 50 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {one finger, draws} 500 90 0 0 0.25 0.25 {layer=4}
T {about 13 uA through RS} 500 108 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 910 -20 1 0 {name=RF
w=0.5u
l=150u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {76 kohm, RF CF 0.29 us} 850 -90 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1040 80 0 0 {name=CF[3:0]
w=25u
l=25u
m=1
model=cap_cmim
spiceprefix=X
}
T {3.7 pF, four 25 um units} 1060 120 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1170 -20 1 0 {name=RG
w=0.5u
l=40u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {21 kohm, keeps CF} 1130 -90 0 0 0.25 0.25 {layer=4}
T {off M1's gate} 1130 -72 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1300 -320 0 0 {name=RV
w=0.5u
l=40u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {21 kohm, with CVC in the core} 1320 -440 0 0 0.25 0.25 {layer=4}
T {it filters the cascode bias} 1320 -422 0 0 0.25 0.25 {layer=4}
