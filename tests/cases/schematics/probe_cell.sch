v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror diode} 150 -175 0 0 0.25 0.25 {layer=4}
T {current-source load} 350 -175 0 0 0.25 0.25 {layer=4}
T {bias of the diode} 150 -15 0 0 0.25 0.25 {layer=4}
T {input pair, a mismatch draw each} 350 -15 0 0 0.25 0.25 {layer=4}
T {output load} 450 -15 0 0 0.25 0.25 {layer=4}
T {substrate tie} 530 115 0 0 0.25 0.25 {layer=4}
N 60 -200 120 -200 {lab=VDD}
N 120 -200 140 -200 {lab=VDD}
N 140 -200 320 -200 {lab=VDD}
N 320 -200 340 -200 {lab=VDD}
N 120 -200 120 -170 {lab=VDD}
N 120 -140 140 -140 {lab=VDD}
N 140 -140 140 -200 {lab=VDD}
N 320 -200 320 -170 {lab=VDD}
N 320 -140 340 -140 {lab=VDD}
N 340 -140 340 -200 {lab=VDD}
N 120 -110 120 -80 {lab=NB}
N 120 -80 120 -30 {lab=NB}
N 80 -140 80 -80 {lab=NB}
N 80 -80 120 -80 {lab=NB}
N 280 -140 200 -140 {lab=NB}
N 200 -140 200 -80 {lab=NB}
N 200 -80 120 -80 {lab=NB}
N 320 -110 320 -60 {lab=OUT}
N 320 -60 320 -30 {lab=OUT}
N 320 -60 420 -60 {lab=OUT}
N 420 -60 420 -30 {lab=OUT}
N 420 -60 480 -60 {lab=OUT}
N 200 0 280 0 {lab=IN}
N 320 0 340 0 {lab=VSS}
N 340 0 340 100 {lab=VSS}
N 120 30 120 100 {lab=VSS}
N 320 30 320 100 {lab=VSS}
N 420 30 420 100 {lab=VSS}
N 60 100 120 100 {lab=VSS}
N 120 100 320 100 {lab=VSS}
N 320 100 340 100 {lab=VSS}
N 340 100 420 100 {lab=VSS}
N 420 100 500 100 {lab=VSS}
C {iopin.sym} 60 -200 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 60 100 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 200 0 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {opin.sym} 480 -60 0 0 {name=p4 lab=OUT sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MP2
w=2u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=MP1
w=2u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RB
w=0.5u
l=6u
b=1
body=VSS
m=1
model=rppd
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1[1:0]
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CL
w=10u
l=10u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/ptap1.sym} 500 130 0 0 {name=RT
w=7.8e-07
l=7.8e-07
model=ptap1
spiceprefix=X
}
C {lab_pin.sym} 500 160 0 0 {name=l1 sig_type=std_logic lab=SUB}
C {lab_wire.sym} 160 -80 0 0 {name=l2 sig_type=std_logic lab=NB}
