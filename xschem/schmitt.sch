v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Schmitt trigger with enable} -100 -520 0 0 0.4 0.4 {}
T {trigger, x low above the upper threshold} 160 -380 0 0 0.2 0.2 {}
T {PMOS pair long and
narrow, crowbar near 1
uA} 360 -300 0 0 0.2 0.2 {}
T {input NMOS short, because these
gates sit high in power-down and
tunnel about 9 nA/um2 at ff, 125 C.
The long foot MF sets the pull-down
strength. It is off in power-down.} 330 170 0 0 0.2 0.2 {}
T {MR clamps x in power-down. A
floating x holds enough charge
through a 100 ns EN-low at 125 C
for the next EN edge to pass it to
the output. Minimum size, because
its gate sits high in power-down.} 1540 100 0 0 0.2 0.2 {}
T {weak feedback,
hysteresis 11 to 19% of
VDD} 560 -260 0 0 0.2 0.2 {}
T {M5 drain on en: no drain
voltage in power-down, where
it would leak 3 nA at ff,
125 C} 560 140 0 0 0.2 0.2 {}
T {enable gate and output driver} 860 -380 0 0 0.2 0.2 {}
T {0.3 um for leakage,
drives about 40 fF} 1360 -220 0 0 0.2 0.2 {}
N 1100 -400 1300 -400 {lab=VDD}
N 900 400 1300 400 {lab=VSS}
N 300 -400 300 -250 {lab=VDD}
N 1100 -400 1100 -250 {lab=VDD}
N 900 -400 900 -250 {lab=VDD}
N 1300 -400 1300 -150 {lab=VDD}
N 300 180 300 220 {lab=nf}
N 300 250 300 400 {lab=VSS}
N 300 150 370 150 {lab=VSS}
N 900 60 900 400 {lab=VSS}
N 1300 0 1300 400 {lab=VSS}
N 300 -150 370 -150 {lab=VDD}
N 300 50 370 50 {lab=VSS}
N 300 -200 300 -180 {lab=pm}
N 300 -50 300 20 {lab=x}
N 300 100 300 120 {lab=nm}
N 220 -250 260 -250 {lab=in}
N 220 50 220 150 {lab=in}
N 220 150 260 150 {lab=in}
N 220 -150 260 -150 {lab=in}
N 220 50 260 50 {lab=in}
N 100 -50 220 -50 {lab=in}
N 300 -200 520 -200 {lab=pm}
N 520 -200 520 -180 {lab=pm}
N 520 -120 520 400 {lab=VSS}
N 520 -150 590 -150 {lab=VDD}
N 300 100 700 100 {lab=nm}
N 700 80 700 100 {lab=nm}
N 700 50 770 50 {lab=VSS}
N 300 -50 480 -50 {lab=x}
N 480 -150 480 -50 {lab=x}
N 480 -50 480 0 {lab=x}
N 480 0 620 0 {lab=x}
N 620 0 620 50 {lab=x}
N 620 50 660 50 {lab=x}
N 620 0 820 0 {lab=x}
N 820 -250 860 -250 {lab=x}
N 820 0 820 60 {lab=x}
N 820 60 860 60 {lab=x}
N 900 -160 900 -90 {lab=y}
N 1100 -220 1100 -160 {lab=y}
N 900 -160 1100 -160 {lab=y}
N 900 -30 900 30 {lab=ny}
N 900 -60 970 -60 {lab=VSS}
N -100 300 760 300 {lab=en}
N 760 -60 760 300 {lab=en}
N 760 -60 860 -60 {lab=en}
N 1100 -160 1220 -160 {lab=y}
N 1220 -150 1220 0 {lab=y}
N 1220 0 1260 0 {lab=y}
N 1220 -150 1260 -150 {lab=y}
N 1300 -75 1300 -30 {lab=out}
N 1300 -75 1440 -75 {lab=out}
N -100 -400 300 -400 {lab=VDD}
N 900 -400 1100 -400 {lab=VDD}
N 700 -400 900 -400 {lab=VDD}
N -100 400 300 400 {lab=VSS}
N 520 400 900 400 {lab=VSS}
N 220 -250 220 -150 {lab=in}
N 220 -50 220 50 {lab=in}
N 220 -150 220 -50 {lab=in}
N 300 -220 300 -200 {lab=pm}
N 300 400 520 400 {lab=VSS}
N 300 80 300 100 {lab=nm}
N 300 -400 700 -400 {lab=VDD}
N 300 -120 300 -50 {lab=x}
N 820 -250 820 0 {lab=x}
N 900 -220 900 -160 {lab=y}
N 1220 -160 1220 -150 {lab=y}
N 1300 -120 1300 -75 {lab=out}
C {iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 -50 0 0 {name=p3 lab=in}
C {ipin.sym} -100 300 0 0 {name=p4 lab=en}
C {opin.sym} 1440 -75 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -250 0 0 {name=M1 l=8u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -150 0 0 {name=M2 l=16u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 50 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 50 0 0 {name=M5 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M6 l=24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -250 0 0 {name=M7 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=M8 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -150 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -200 0 0 {name=l3 sig_type=std_logic lab=pm}
C {lab_wire.sym} 300 -20 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_wire.sym} 300 100 0 0 {name=l5 sig_type=std_logic lab=nm}
C {lab_pin.sym} 590 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 -160 0 0 {name=l8 sig_type=std_logic lab=y}
C {lab_wire.sym} 900 0 0 0 {name=l9 sig_type=std_logic lab=ny}
C {lab_pin.sym} 970 -60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -250 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 20 0 1 {name=l12 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 250 0 0 {name=MF l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 370 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 200 0 0 {name=l15 sig_type=std_logic lab=nf}
C {ipin.sym} -100 340 0 0 {name=p6 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
