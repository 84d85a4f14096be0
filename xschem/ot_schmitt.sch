v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OT Schmitt trigger} -100 -560 0 0 0.4 0.4 {}
T {long header, limits the
crowbar, off in power-down} 460 -350 0 0 0.2 0.2 {}
T {short inputs keep sns light} 460 -100 0 0 0.2 0.2 {}
T {input NMOS short, because these
gates sit high in power-down and
tunnel about 9 nA/um2 at ff, 125 C} 460 210 0 0 0.2 0.2 {}
T {long foot sets the pull-down
strength} 460 430 0 0 0.2 0.2 {}
T {weak feedback, hysteresis
about 10% of VDD. M5 drain on
en: no drain voltage in
power-down} 760 100 0 0 0.2 0.2 {}
T {hold switch: until VALID, x drives
sns, so sns waits at the switching
point and the start-up overshoot
sets no state. L for low leakage.} 760 400 0 0 0.2 0.2 {}
T {out = x AND gate. M11 0.3 um
for leakage, drives about 40 fF} 1000 -440 0 0 0.2 0.2 {}
C {iopin.sym} -100 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -100 -340 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -100 -280 0 0 {name=p_in lab=in}
C {ipin.sym} -100 -220 0 0 {name=p_en lab=en}
C {ipin.sym} -100 -160 0 0 {name=p_enb lab=enb}
C {ipin.sym} -100 -100 0 0 {name=p_hold lab=hold}
C {ipin.sym} -100 -40 0 0 {name=p_gate lab=gate}
C {opin.sym} -100 20 0 0 {name=p_out lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MT l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l2 sig_type=std_logic lab=pt}
C {lab_pin.sym} 380 -300 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l5 sig_type=std_logic lab=pt}
C {lab_pin.sym} 420 -120 0 1 {name=l6 sig_type=std_logic lab=pm}
C {lab_pin.sym} 380 -150 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=pm}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 180 0 1 {name=l14 sig_type=std_logic lab=nm}
C {lab_pin.sym} 380 150 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 sig_type=std_logic lab=nm}
C {lab_pin.sym} 420 330 0 1 {name=l18 sig_type=std_logic lab=nf}
C {lab_pin.sym} 380 300 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MF l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l21 sig_type=std_logic lab=nf}
C {lab_pin.sym} 420 480 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 450 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 450 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M5 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 180 0 1 {name=l26 sig_type=std_logic lab=nm}
C {lab_pin.sym} 680 150 0 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 150 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M6 l=24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l29 sig_type=std_logic lab=pm}
C {lab_pin.sym} 720 -120 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -150 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -150 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=MH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 480 0 1 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 450 0 0 {name=l35 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 450 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M7 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 -300 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M8 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l42 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 -300 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 30 0 1 {name=l46 sig_type=std_logic lab=ny}
C {lab_pin.sym} 980 0 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l49 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1020 180 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 150 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -120 0 1 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -150 0 0 {name=l55 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 -150 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l59 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
