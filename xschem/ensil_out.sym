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
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} 6 -45 1 0 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} 6 45 1 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DRN dir=inout sim_pinnumber=3}
T {DRN} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IBO dir=in sim_pinnumber=4}
T {IBO} -75 14 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout sim_pinnumber=5}
T {OUT} 75 -26 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=LOAD dir=out sim_pinnumber=6}
T {LOAD} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} 80 -100 0 1 0.3 0.3 {}
