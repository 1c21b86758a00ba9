v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -400 620 -400 {lab=VDD}
N 620 -400 620 -230 {lab=VDD}
N 620 -170 620 -30 {lab=LOAD}
N 620 -100 730 -100 {lab=LOAD}
N 680 -100 680 -160 {lab=LOAD}
N 790 -100 900 -100 {lab=OUT}
N 0 0 270 0 {lab=DRN}
N 330 0 580 0 {lab=GATE}
N 450 0 450 50 {lab=GATE}
N 620 0 650 0 {lab=VSS}
N 650 0 650 30 {lab=VSS}
N 620 30 650 30 {lab=VSS}
N 620 30 620 300 {lab=VSS}
N 0 150 450 150 {lab=IBO}
N 450 110 450 150 {lab=IBO}
N 320 150 320 170 {lab=IBO}
N 260 150 260 200 {lab=IBO}
N 260 200 280 200 {lab=IBO}
N 320 200 350 200 {lab=VSS}
N 350 200 350 230 {lab=VSS}
N 320 230 350 230 {lab=VSS}
N 320 230 320 300 {lab=VSS}
N 0 300 620 300 {lab=VSS}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 300 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} 0 0 0 1 {name=p3 lab=DRN sim_pinnumber=3}
C {ipin.sym} 0 150 0 0 {name=p4 lab=IBO sim_pinnumber=4}
C {iopin.sym} 900 -100 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {opin.sym} 680 -160 0 0 {name=p6 lab=LOAD sim_pinnumber=6}
C {lab_wire.sym} 520 0 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 300 0 3 0 {name=CC
w=30u
l=30u
m=1
model=cap_cmim
spiceprefix=X
}
T {1.35 pF, 20x M3's input} 240 -70 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3[9:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {10 unit groups, 20x MD, 1.2 mA
small gate, little IM3 back into DRN} 680 20 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MD
w=2u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half a unit group at 50 uA
2.5x M1's current density} 60 180 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 450 80 2 0 {name=RB
w=0.5u
l=40u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {21 kohm gate feed} 470 60 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 620 -200 0 0 {name=RL
w=14u
l=7u
b=0
body=VSS
m=1
model=rppd
spiceprefix=X
}
T {134 ohm, drain IM3 offsets M3's gm IM3
M3 keeps 0.69 V above vdss at ss_hot} 700 -300 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 760 -100 3 0 {name=CO[3:0]
w=17.5u
l=17.5u
m=1
model=cap_cmim
spiceprefix=X
}
T {1.8 pF into the mixer's 200 fF,
as four 17.5 um MIM units} 700 -60 0 0 0.3 0.3 {layer=4}
