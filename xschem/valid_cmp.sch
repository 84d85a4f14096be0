v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {valid comparator and settling delay} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 300 -400 0 0 {name=p3 lab=en}
C {ipin.sym} 450 -400 0 0 {name=p4 lab=enb}
C {ipin.sym} 600 -400 0 0 {name=p5 lab=ival}
C {opin.sym} 750 -400 0 0 {name=p6 lab=dly}
T {reference, opened at its supply end in power-down} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rtop}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {switch, L for low leakage} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=46 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=rtop}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=ref}
T {2.4 Mohm at 0.4 uA, rppd as R_T1} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2[4:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VSS}
T {5 units, ratio 5 to M3} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=ival}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=ref}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
T {sink near 40% of I/2 at 27 C} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=ival}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
T {clamp to not valid} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=ref}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
T {sink gate off} 960 60 0 0 0.2 0.2 {}
T {inverter and settling delay} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=ival}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=pending}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=VDD}
T {long, limits crowbar} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=pending}
C {lab_pin.sym} 180 300 0 0 {name=l28 lab=ival}
C {lab_pin.sym} 220 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R2 w=0.5e-6 l=98e-6 model=rppd body=VSS spiceprefix=X b=17 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l31 lab=pending}
C {lab_pin.sym} 400 330 0 1 {name=l32 lab=dly}
T {0.9 Mohm} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1[1:0] model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l33 lab=dly}
C {lab_pin.sym} 600 330 0 1 {name=l34 lab=VDD}
T {4.9 pF, RC 4.5 us. Returned to VDD so that
dly starts at the supply and VALID no longer
follows VDD in a ramp with EN high} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 820 330 0 1 {name=l37 lab=dly}
C {lab_pin.sym} 820 300 0 1 {name=l38 lab=VDD}
T {recharges C1 within one 100 ns clock of en low,
so a quick second wake runs a full delay} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M9 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=lm9s lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=lm9g lab=ival}
C {lab_pin.sym} 1020 330 0 1 {name=lm9d lab=dly}
C {lab_pin.sym} 1020 300 0 1 {name=lm9b lab=VDD}
T {restarts the delay at once when ival drops} 940 360 0 0 0.2 0.2 {}
