v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load tank} 580 -560 0 0 0.4 0.4 {}
N 80 -480 900 -480 {lab=VDD}
N 80 200 900 200 {lab=VSS}
N 440 -480 440 -430 {lab=VDD}
N 560 -480 560 -430 {lab=VDD}
N 440 -370 440 -340 {lab=DRN}
N 560 -370 560 -340 {lab=DRN}
N 440 -340 500 -340 {lab=DRN}
N 500 -340 560 -340 {lab=DRN}
N 560 -340 800 -340 {lab=DRN}
N 500 -340 500 -290 {lab=DRN}
N 100 -260 300 -260 {lab=VC}
N 300 -260 460 -260 {lab=VC}
N 300 -260 300 -230 {lab=VC}
N 500 -230 500 -180 {lab=MID}
N 500 -180 500 -130 {lab=MID}
N 500 -180 800 -180 {lab=MID}
N 100 -100 220 -100 {lab=GIN}
N 280 -100 340 -100 {lab=VG}
N 340 -100 400 -100 {lab=VG}
N 400 -100 460 -100 {lab=VG}
N 100 -20 340 -20 {lab=VG}
N 340 -20 340 -100 {lab=VG}
N 400 -100 400 -70 {lab=VG}
N 400 -10 400 20 {lab=SRC}
N 400 20 500 20 {lab=SRC}
N 500 -70 500 20 {lab=SRC}
N 500 20 500 100 {lab=SRC}
C {iopin.sym} 80 -480 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 80 200 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} 100 -100 0 1 {name=p3 lab=GIN sim_pinnumber=3}
C {ipin.sym} 100 -20 0 0 {name=p4 lab=VG sim_pinnumber=4}
C {ipin.sym} 100 -260 0 0 {name=p5 lab=VC sim_pinnumber=5}
C {iopin.sym} 500 100 1 0 {name=p6 lab=SRC sim_pinnumber=6}
C {opin.sym} 800 -340 0 0 {name=p7 lab=DRN sim_pinnumber=7}
C {opin.sym} 800 -180 0 0 {name=p8 lab=MID sim_pinnumber=8}
C {sg13g2_pr/cap_cmim.sym} 440 -400 2 0 {name=CTR
w=19.5u
l=19.5u
m=1
model=cap_cmim
spiceprefix=X
}
T {tunes coil_ld to 2.44 GHz} 120 -438 0 0 0.25 0.25 {layer=4}
T {at tt with the drawn} 120 -420 0 0 0.25 0.25 {layer=4}
T {wiring on DRN (223 fF)} 120 -402 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 560 -400 2 0 {name=RQ
w=2u
l=2.8u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {de-Q, tank Q near 4} 760 -400 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -260 0 0 {name=M2[127:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -260 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {128 groups, half of M1's density,} 620 -300 0 0 0.25 0.25 {layer=4}
T {as MR2 in the replica} 620 -282 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CVC[3:0]
w=25u
l=25u
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 300 -170 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {3.7 pF, cascode gate} 100 -330 0 0 0.25 0.25 {layer=4}
T {at RF ground} 100 -312 0 0 0.25 0.25 {layer=4}
T {four 25 um units} 100 -294 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=M1[63:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {64 groups, 2.6 mA, gm 31 mS} 620 -120 0 0 0.25 0.25 {layer=4}
T {at the replica's density} 620 -102 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 250 -100 3 0 {name=CIN[3:0]
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X
}
T {2.4 pF DC block} 110 -80 0 0 0.25 0.25 {layer=4}
T {four 20 um units} 110 -62 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 -40 0 0 {name=CEX
w=13.5u
l=13.5u
m=1
model=cap_cmim
spiceprefix=X
}
T {lowest NF with the match} 200 60 0 0 0.25 0.25 {layer=4}
T {minimum still in band at tt,} 200 78 0 0 0.25 0.25 {layer=4}
T {drawn gate wiring included} 200 96 0 0 0.25 0.25 {layer=4}
