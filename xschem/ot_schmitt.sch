v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OT Schmitt trigger} -200 -620 0 0 0.4 0.4 {}
T {long header, limits the
crowbar, off in power-down} 400 -460 0 0 0.2 0.2 {}
T {short inputs keep sns light} 420 -335 0 0 0.2 0.2 {}
T {input NMOS short, because these
gates sit high in power-down and
tunnel about 9 nA/um2 at ff, 125 C} 420 45 0 0 0.2 0.2 {}
T {long foot sets the pull-down
strength} 360 185 0 0 0.2 0.2 {}
T {weak feedback, hysteresis
about 10% of VDD. M5 drain on
en: no drain voltage in
power-down} 600 -200 0 0 0.2 0.2 {}
T {hold switch: until VALID, x drives
sns, so sns waits at the switching
point and the start-up overshoot
sets no state. L for low leakage.} -460 -300 0 0 0.2 0.2 {}
T {out = x AND gate. M11 0.3 um
for leakage, drives about 40 fF} 1540 -460 0 0 0.2 0.2 {}
N -200 -500 300 -500 {lab=VDD}
N 300 -500 1000 -500 {lab=VDD}
N 1000 -500 1280 -500 {lab=VDD}
N 1280 -500 1500 -500 {lab=VDD}
N 300 -500 300 -420 {lab=VDD}
N 1000 -500 1000 -420 {lab=VDD}
N 1280 -500 1280 -420 {lab=VDD}
N 1500 -500 1500 -360 {lab=VDD}
N -200 320 300 320 {lab=VSS}
N 300 320 1000 320 {lab=VSS}
N 1000 320 1500 320 {lab=VSS}
N 300 200 300 320 {lab=VSS}
N 1000 -100 1000 320 {lab=VSS}
N 1500 -220 1500 320 {lab=VSS}
N 300 -390 300 -350 {lab=pt}
N 300 -290 300 -260 {lab=pm}
N 300 -260 300 -230 {lab=pm}
N 300 -260 520 -260 {lab=pm}
N 300 -170 300 -100 {lab=x}
N 300 -100 300 -80 {lab=x}
N 300 -80 300 -70 {lab=x}
N 300 -10 300 20 {lab=nm}
N 300 20 300 50 {lab=nm}
N 300 20 520 20 {lab=nm}
N 300 110 300 170 {lab=nf}
N 300 -320 360 -320 {lab=VDD}
N 300 -200 360 -200 {lab=VDD}
N 300 -40 360 -40 {lab=VSS}
N 300 80 360 80 {lab=VSS}
N -200 -100 -80 -100 {lab=in}
N -80 -320 -80 -200 {lab=in}
N -80 -200 -80 -140 {lab=in}
N -80 -140 -80 -100 {lab=in}
N -80 -100 -80 -40 {lab=in}
N -80 -40 -80 80 {lab=in}
N -80 -320 260 -320 {lab=in}
N -80 -200 260 -200 {lab=in}
N -80 -40 260 -40 {lab=in}
N -80 80 260 80 {lab=in}
N -80 -140 100 -140 {lab=in}
N 100 -80 300 -80 {lab=x}
N 100 -110 160 -110 {lab=VSS}
N 20 -110 60 -110 {lab=hold}
N 200 -420 260 -420 {lab=enb}
N 200 200 260 200 {lab=en}
N 440 -230 480 -230 {lab=x}
N 440 -230 440 -100 {lab=x}
N 440 -100 440 -10 {lab=x}
N 440 -10 480 -10 {lab=x}
N 300 -100 440 -100 {lab=x}
N 440 -100 880 -100 {lab=x}
N 880 -100 960 -100 {lab=x}
N 880 -420 880 -100 {lab=x}
N 880 -420 960 -420 {lab=x}
N 520 -230 580 -230 {lab=VDD}
N 520 -200 520 -180 {lab=VSS}
N 520 -40 520 -60 {lab=en}
N 520 -10 580 -10 {lab=VSS}
N 1000 -390 1000 -320 {lab=y}
N 1000 -320 1000 -250 {lab=y}
N 1280 -390 1280 -320 {lab=y}
N 1000 -320 1280 -320 {lab=y}
N 1280 -320 1400 -320 {lab=y}
N 1400 -360 1400 -320 {lab=y}
N 1400 -320 1400 -220 {lab=y}
N 1400 -360 1460 -360 {lab=y}
N 1400 -220 1460 -220 {lab=y}
N 1000 -190 1000 -130 {lab=ny}
N 1000 -220 1060 -220 {lab=VSS}
N 1160 -420 1240 -420 {lab=gate}
N 1500 -330 1500 -290 {lab=out}
N 1500 -290 1500 -250 {lab=out}
N 1500 -290 1580 -290 {lab=out}
C {iopin.sym} -200 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p_in lab=in}
C {ipin.sym} 200 200 0 0 {name=p_en lab=en}
C {ipin.sym} 200 -420 0 0 {name=p_enb lab=enb}
C {ipin.sym} 20 -110 0 0 {name=p_hold lab=hold}
C {ipin.sym} 1160 -420 0 0 {name=p_gate lab=gate}
C {opin.sym} 1580 -290 0 0 {name=p_out lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -420 0 0 {name=MT l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -320 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=M2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -40 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MF l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -10 0 0 {name=M5 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -230 0 0 {name=M6 l=24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -110 0 0 {name=MH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -420 0 0 {name=M7 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -420 0 0 {name=M8 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -360 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -220 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -370 0 0 {name=l1 sig_type=std_logic lab=pt}
C {lab_wire.sym} 400 -260 0 0 {name=l2 sig_type=std_logic lab=pm}
C {lab_wire.sym} 660 -100 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_wire.sym} 400 20 0 0 {name=l4 sig_type=std_logic lab=nm}
C {lab_wire.sym} 300 140 0 0 {name=l5 sig_type=std_logic lab=nf}
C {lab_wire.sym} 1140 -320 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_wire.sym} 1000 -160 0 0 {name=l7 sig_type=std_logic lab=ny}
C {lab_pin.sym} 360 -320 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -110 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -180 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -220 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 -220 0 1 {name=l18 sig_type=std_logic lab=VSS}
