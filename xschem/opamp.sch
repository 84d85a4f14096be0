v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT loop op-amp} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 50 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p3 lab=en}
C {ipin.sym} -400 150 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 200 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 250 0 0 {name=p6 lab=inn}
C {iopin.sym} -400 300 0 0 {name=p7 lab=itail}
C {opin.sym} -400 350 0 0 {name=p8 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {wide, weak inversion: headroom above the input pair at ss, -40 C} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=first}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6[3:0] l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=first}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {4 units of M3 for 4 times its current} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCM l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MCX l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=first}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {power-down clamps} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M2 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=first}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 220 430 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=VSS}
T {48 um2 each for 0.8 mV offset sigma} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MD[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l29 lab=itail}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=itail}
C {lab_pin.sym} 20 830 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=VSS}
T {bias unit, also copied by the start-up sense in ptat} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MT[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 180 800 0 0 {name=l34 lab=itail}
C {lab_pin.sym} 220 830 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M7[3:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=itail}
C {lab_pin.sym} 420 830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l40 lab=VSS}
T {twice the tail} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MCI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l41 lab=itail}
C {lab_pin.sym} 580 800 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 620 830 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RZ w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l45 lab=first}
C {lab_pin.sym} 1000 230 0 1 {name=l46 lab=miller}
T {Miller zero nulling} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l47 lab=miller}
C {lab_pin.sym} 1000 530 0 1 {name=l48 lab=vbp}
T {sets the loop crossover near 150 kHz} 1040 490 0 0 0.2 0.2 {}
