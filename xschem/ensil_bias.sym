v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -50 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} 6 -45 1 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} 6 55 1 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBC dir=in sim_pinnumber=3}
T {IBC} -75 -6 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VG dir=inout sim_pinnumber=4}
T {VG} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VC dir=inout sim_pinnumber=5}
T {VC} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=REPLICA dir=out sim_pinnumber=6}
T {REPLICA} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=STACK dir=out sim_pinnumber=7}
T {STACK} 75 34 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} 80 -100 0 1 0.3 0.3 {}
