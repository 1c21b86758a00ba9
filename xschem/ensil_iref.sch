v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PMOS unit w = 80u, l = 1u, ng = 8 at 10 uA (tt).
A W/L of 80 keeps the Vdsat of MPC near 0.15 V when hot.} 600 200 0 0 0.25 0.25 {layer=4}
T {NMOS unit w = 4u, l = 0.13u, ng = 4, the unit group of M1.} 600 270 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -560 -480 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -560 400 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {opin.sym} 960 -200 0 0 {name=p3 lab=IBC sim_pinnumber=3}
C {opin.sym} 960 -300 0 0 {name=p4 lab=IBO sim_pinnumber=4}
N -560 -480 920 -480 {lab=VDD}
N -560 400 300 400 {lab=VSS}
N -180 -340 860 -340 {lab=MIRROR_GATE}
N 20 100 500 100 {lab=WIDE_SOURCE}
C {lab_wire.sym} 420 100 0 0 {name=l5 sig_type=std_logic lab=WIDE_SOURCE}
C {lab_wire.sym} 140 -340 0 0 {name=l6 sig_type=std_logic lab=MIRROR_GATE}

T {weak pull-up,
under 1 uA} -560 -370 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -400 0 0 {name=MSU
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -420 -430 -420 -480 {}
N -420 -400 -400 -400 {}
N -400 -400 -400 -430 {}
N -400 -430 -420 -430 {}
N -460 -400 -520 -400 {}
N -520 -400 -520 400 {}
N -420 -370 -420 -130 {lab=START}

T {pulls START low
once PAIR_GATE is up} -500 -40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 1 {name=MSD
w=1u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -420 -70 -420 400 {}
N -420 -100 -440 -100 {}
N -440 -100 -440 -70 {}
N -440 -70 -420 -70 {}
N -380 -100 -360 -100 {}
C {lab_pin.sym} -360 -100 0 1 {name=l1 sig_type=std_logic lab=PAIR_GATE}

T {injector, wide for the
mirror gate's load} -320 170 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MSI
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -420 -250 -260 -250 {}
C {lab_wire.sym} -300 -250 0 0 {name=l7 sig_type=std_logic lab=START}
N -260 -250 -260 100 {}
N -260 100 -220 100 {}
N -180 70 -180 -340 {}
N -180 130 -180 400 {}
N -180 100 -160 100 {}
N -160 100 -160 130 {}
N -160 130 -180 130 {}

T {wide side feed,
160 uA} -40 -560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB[15:0]
w=80u
l=1u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -430 20 -480 {}
N 20 -400 40 -400 {}
N 40 -400 40 -430 {}
N 40 -430 20 -430 {}
N -20 -400 -20 -340 {}
N 20 -370 20 -130 {lab=PAIR_GATE}

T {wide side, diode,
4 times the narrow side's
groups at 1/16 of its density} 60 -50 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 1 {name=MNB[63:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 60 -100 60 -180 {}
N 20 -180 -60 -180 {}
C {lab_pin.sym} -60 -180 0 0 {name=l2 sig_type=std_logic lab=PAIR_GATE}
N 20 -100 0 -100 {}
N 0 -100 0 400 {}
N 20 -70 20 100 {}

T {650 ohm, sets the
narrow side's gm
(gm RB near 5.3)} 160 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 140 200 0 0 {name=RB
w=8u
l=20u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
N 140 170 140 100 {}
N 140 230 140 400 {}

T {narrow side feed,
640 uA} 200 -560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=MPA[63:0]
w=80u
l=1u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 -430 260 -480 {}
N 260 -400 280 -400 {}
N 280 -400 280 -430 {}
N 280 -430 260 -430 {}
N 220 -400 220 -340 {}
N 260 -370 260 -130 {lab=NARROW_DRAIN}

T {narrow side,
16 groups at
M1's density} 300 -30 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=MNA[15:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -180 180 -180 {}
N 180 -180 180 -100 {}
N 180 -100 220 -100 {}
N 260 -70 260 400 {}
N 260 -100 280 -100 {}
N 280 -100 280 -70 {}
N 280 -70 260 -70 {}

T {mirror diode,
40 uA for MNR} 440 -560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=MPR[3:0]
w=80u
l=1u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 -430 500 -480 {}
N 500 -400 520 -400 {}
N 520 -400 520 -430 {}
N 520 -430 500 -430 {}
N 460 -400 460 -340 {}
N 500 -370 500 -340 {}
N 500 -340 500 -130 {}

T {wide side's density,
holds NARROW_DRAIN
near PAIR_GATE} 560 -10 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MNR[15:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -200 420 -200 {}
C {lab_wire.sym} 400 -200 0 0 {name=l8 sig_type=std_logic lab=NARROW_DRAIN}
N 420 -200 420 -100 {}
N 420 -100 460 -100 {}
N 500 -70 500 100 {}
N 500 -100 525 -100 {}
N 525 -100 525 -30 {}
C {lab_pin.sym} 525 -30 0 1 {name=l4 sig_type=std_logic lab=VSS}

T {IBC, 1:1 with
the narrow side} 680 -560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=MPC[63:0]
w=80u
l=1u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -430 740 -480 {}
N 740 -400 760 -400 {}
N 760 -400 760 -430 {}
N 760 -430 740 -430 {}
N 700 -400 700 -340 {}
N 740 -370 740 -200 {}
N 740 -200 960 -200 {}

T {IBO,
50 uA} 880 -560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MPO[4:0]
w=80u
l=1u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 900 -430 900 -480 {}
N 900 -400 920 -400 {}
N 920 -400 920 -430 {}
N 920 -430 900 -430 {}
N 860 -400 860 -340 {}
N 900 -370 900 -300 {}
N 900 -300 960 -300 {}
