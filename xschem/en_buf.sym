v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} 5 -68 0 0 0.2 0.2 {}
L 4 0 90 0 70 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} 5 54 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ENABLE dir=in sim_pinnumber=3}
T {ENABLE} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=OT_PREV dir=in sim_pinnumber=4}
T {OT_PREV} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OT dir=in sim_pinnumber=5}
T {OT} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VALID dir=in sim_pinnumber=6}
T {VALID} -75 24 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=en dir=out sim_pinnumber=7}
T {en} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=enb dir=out sim_pinnumber=8}
T {enb} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=hys dir=out sim_pinnumber=9}
T {hys} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=hold dir=out sim_pinnumber=10}
T {hold} 75 34 0 1 0.2 0.2 {}
T {@symname} -80 -92 0 0 0.3 0.3 {}
T {@name} 80 -86 0 1 0.2 0.2 {}
