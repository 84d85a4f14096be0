v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} 5 -38 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} 5 24 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=in sim_pinnumber=3}
T {in} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in sim_pinnumber=4}
T {en} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=enb dir=in sim_pinnumber=5}
T {enb} -75 24 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=6}
T {out} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -62 0 0 0.3 0.3 {}
T {@name} 80 -56 0 1 0.2 0.2 {}
