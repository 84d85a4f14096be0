v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT loop op-amp} -280 -440 0 0 0.4 0.4 {}
T {wide, weak inversion:
headroom above the input
pair at ss, -40 C} 290 -300 0 0 0.2 0.2 {}
T {4 units of M3 for 4
times its current} 1030 -260 0 0 0.2 0.2 {}
T {power-down clamps} 30 -300 0 0 0.2 0.2 {}
T {48 um2 each for 0.8
mV offset sigma} 290 40 0 0 0.2 0.2 {}
T {bias unit, also copied by the
start-up sense in ptat} 150 270 0 0 0.2 0.2 {}
T {twice the tail} 1030 160 0 0 0.2 0.2 {}
T {foot switches: the bias legs float in
power-down, where each long unit
would leak 9 nA at ff, 125 C. Short
and narrow leaks least. The diode has
its own, 0.3 um for 2 units against
0.9 um for 6, so that the legs keep
their ratio and no leak returns
through the diode to the clamped
itail.} 1140 300 0 0 0.2 0.2 {}
T {Miller zero nulling} 810 -70 0 0 0.2 0.2 {}
T {sets the loop
crossover near 150
kHz} 810 95 0 0 0.2 0.2 {}
N 640 -320 960 -320 {lab=VDD}
N 380 440 1100 440 {lab=VSS}
N 260 -320 260 -220 {lab=VDD}
N 500 -320 500 -220 {lab=VDD}
N 960 -320 960 -220 {lab=VDD}
N 60 -320 60 -220 {lab=VDD}
N 640 -320 640 -220 {lab=VDD}
N 80 230 80 360 {lab=footd}
N 80 390 80 420 {lab=VSS}
N 80 420 80 440 {lab=VSS}
N 380 300 960 300 {lab=foot}
N 960 300 1100 300 {lab=foot}
N 80 200 40 200 {lab=VSS}
N 380 230 380 300 {lab=foot}
N 380 200 430 200 {lab=VSS}
N 960 230 960 300 {lab=foot}
N 960 200 1010 200 {lab=VSS}
N 1100 330 1100 360 {lab=VSS}
N 1100 360 1100 440 {lab=VSS}
N -120 200 -120 440 {lab=VSS}
N 260 0 330 0 {lab=VSS}
N 430 0 500 0 {lab=VSS}
N 260 -140 260 -30 {lab=mirror}
N 300 -220 380 -220 {lab=mirror}
N 380 -220 460 -220 {lab=mirror}
N 260 -140 380 -140 {lab=mirror}
N 380 -220 380 -140 {lab=mirror}
N 60 -190 60 -160 {lab=mirror}
N 60 -160 260 -160 {lab=mirror}
N 500 -100 500 -30 {lab=first}
N 640 -100 700 -100 {lab=first}
N 640 -190 640 -100 {lab=first}
N 700 -220 700 -100 {lab=first}
N 700 -220 920 -220 {lab=first}
N 700 -100 760 -100 {lab=first}
N 760 -100 760 -60 {lab=first}
N 260 30 260 80 {lab=tail}
N 380 80 500 80 {lab=tail}
N 500 30 500 80 {lab=tail}
N 380 80 380 170 {lab=tail}
N 120 0 220 0 {lab=inn}
N 540 0 600 0 {lab=inp}
N 760 0 760 30 {lab=miller}
N 760 90 760 120 {lab=vbp}
N 760 120 960 120 {lab=vbp}
N 960 120 960 170 {lab=vbp}
N 960 -40 1100 -40 {lab=vbp}
N -120 100 80 100 {lab=itail}
N 80 140 80 170 {lab=itail}
N -120 100 -120 170 {lab=itail}
N 120 200 140 200 {lab=itail}
N 140 200 340 200 {lab=itail}
N 80 140 140 140 {lab=itail}
N 140 140 140 200 {lab=itail}
N 140 200 140 260 {lab=itail}
N 140 260 900 260 {lab=itail}
N 900 200 900 260 {lab=itail}
N 900 200 920 200 {lab=itail}
N -280 -220 20 -220 {lab=en}
N -280 200 -160 200 {lab=enb}
N 60 -320 260 -320 {lab=VDD}
N 260 -320 500 -320 {lab=VDD}
N -280 -320 60 -320 {lab=VDD}
N 500 -320 640 -320 {lab=VDD}
N -120 440 80 440 {lab=VSS}
N 80 440 380 440 {lab=VSS}
N -280 440 -120 440 {lab=VSS}
N 260 -160 260 -140 {lab=mirror}
N 260 -190 260 -160 {lab=mirror}
N 500 -190 500 -100 {lab=first}
N 500 -100 640 -100 {lab=first}
N 260 80 380 80 {lab=tail}
N 960 -40 960 120 {lab=vbp}
N 960 -190 960 -40 {lab=vbp}
N -280 100 -120 100 {lab=itail}
N 80 100 80 140 {lab=itail}
C {ipin.sym} -280 -320 0 0 {name=p1 lab=VDD}
C {ipin.sym} -280 440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -280 -220 0 0 {name=p3 lab=en}
C {ipin.sym} -280 200 0 0 {name=p4 lab=enb}
C {ipin.sym} 600 0 0 1 {name=p5 lab=inp}
C {ipin.sym} 120 0 0 0 {name=p6 lab=inn}
C {iopin.sym} -280 100 0 0 {name=p7 lab=itail}
C {opin.sym} 1100 -40 0 0 {name=p8 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -220 0 1 {name=M3 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=M4 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -220 0 0 {name=M6[3:0] l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -220 0 0 {name=MCM l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -220 0 0 {name=MCX l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M1 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 1 {name=M2 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 1 {name=MD[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MT[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=M7[3:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 200 0 0 {name=MCI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 760 -30 0 0 {name=RZ w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 60 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 330 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 -100 0 0 {name=l3 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 520 -100 0 0 {name=l4 sig_type=std_logic lab=first}
C {lab_wire.sym} 300 80 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_wire.sym} 760 15 0 0 {name=l6 sig_type=std_logic lab=miller}
C {lab_pin.sym} 600 -220 0 0 {name=l7 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 330 0 0 {name=MF l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1010 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 700 300 0 0 {name=l12 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 390 0 0 {name=MFD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 390 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_wire.sym} 80 330 0 0 {name=l14 sig_type=std_logic lab=footd}
