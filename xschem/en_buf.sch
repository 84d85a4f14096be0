v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffer and hysteresis select} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 300 -400 0 0 {name=p3 lab=ENABLE}
T {named ENABLE, not EN: ngspice folds case,
so EN would short to the en output} 260 -360 0 0 0.2 0.2 {}
C {ipin.sym} 450 -400 0 0 {name=p4 lab=OT_PREV}
C {ipin.sym} 600 -400 0 0 {name=p5 lab=OT}
C {ipin.sym} 750 -400 0 0 {name=p6 lab=VALID}
C {opin.sym} 900 -400 0 0 {name=p7 lab=en}
C {opin.sym} 1050 -400 0 0 {name=p8 lab=enb}
C {opin.sym} 1200 -400 0 0 {name=p9 lab=hys}
T {enable drivers, 150 fF each} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENABLE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ENABLE}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=en}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {0.3 um, off in power-down} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=en}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {VALID inverter} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VALID}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=validb}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=validb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VALID}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {hys = NOT OT_PREV before VALID, NOT OT after.
Long devices slow the fall of hys from 2 ns to 26 ns to 38 ns: a fast edge
couples through the switch into the interleaved resistor row and kicks R_T1.} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=hys}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=OT_PREV}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=na}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M8 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=na}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=validb}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M9 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=hys}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=OT}
C {lab_pin.sym} 420 330 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 420 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M10 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=VALID}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=OT_PREV}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=pa}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=validb}
C {lab_pin.sym} 1020 330 0 1 {name=l47 lab=pa}
C {lab_pin.sym} 1020 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M13 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=pa}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=OT}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=hys}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l53 lab=pa}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=VALID}
C {lab_pin.sym} 1420 330 0 1 {name=l55 lab=hys}
C {lab_pin.sym} 1420 300 0 1 {name=l56 lab=VDD}
