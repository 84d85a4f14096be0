v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT generator} -700 -700 0 0 0.4 0.4 {}
T {mirror array, unit I/4} -20 -640 0 0 0.3 0.3 {}
T {10 um2 units: Ms
against M2 within 0.4
%} 980 -540 0 0 0.2 0.2 {}
T {spare output for a
second sense point} 1440 -540 0 0 0.2 0.2 {}
T {power-down clamp} -260 -540 0 0 0.2 0.2 {}
T {core pair} 240 -240 0 0 0.3 0.3 {}
T {16 units,
ratio 8 to Q2} 440 240 0 0 0.2 0.2 {}
T {slows the
positive path
through A} 660 240 0 0 0.2 0.2 {}
T {128 units} 140 410 0 0 0.2 0.2 {}
T {R_T1: ten units of the shared resistor, also used for R_T2} -560 -360 0 0 0.2 0.2 {}
T {start-up} 2100 -640 0 0 0.3 0.3 {}
T {six long devices in
series: 23 nA to 88 nA
over the corners} 2420 -280 0 0 0.2 0.2 {}
T {twice the sense copy, so the
start-up lets go once I/2
exceeds the pull-up} 2240 480 0 0 0.2 0.2 {}
T {lifts A so the
op-amp pulls vbp
down} 820 40 0 0 0.2 0.2 {}
T {mirror unit: I/4
sense copy for the
start-up alone} 2120 -540 0 0 0.2 0.2 {}
T {diode for MNC} 2000 470 0 0 0.2 0.2 {}
T {boosts the op-amp
bias while the
start-up is on} 1920 -520 0 0 0.2 0.2 {}
T {switch under MSB: the
stack leaks 0.7 nA in
power-down, MSB alone 13
nA at ff, 125 C} 1990 -380 0 0 0.2 0.2 {}
T {op-amp bias floor, 0.11 uA to 0.42 uA: the op-amp
no longer stalls in a partial start. Shorter L
rings the loop at -40 C} 1560 -270 0 0 0.2 0.2 {}
T {holds ival low until
the start-up lets go} 1300 40 0 0 0.2 0.2 {}
N 2100 -560 2340 -560 {lab=VDD}
N 2340 560 2500 560 {lab=VSS}
N 100 -560 100 -440 {lab=VDD}
N 400 -560 400 -440 {lab=VDD}
N 940 -560 940 -440 {lab=VDD}
N 1100 -560 1100 -440 {lab=VDD}
N 1260 -560 1260 -440 {lab=VDD}
N 1420 -560 1420 -440 {lab=VDD}
N 2100 -560 2100 -440 {lab=VDD}
N 1580 -560 1580 -440 {lab=VDD}
N -100 -560 -100 -440 {lab=VDD}
N 1740 -560 1740 -440 {lab=VDD}
N 1900 -560 1900 -470 {lab=VDD}
N 1540 -500 2060 -500 {lab=vbp}
N 60 -500 60 -440 {lab=vbp}
N 360 -500 360 -440 {lab=vbp}
N 900 -500 900 -440 {lab=vbp}
N 1060 -500 1060 -440 {lab=vbp}
N 1220 -500 1220 -440 {lab=vbp}
N 1380 -500 1380 -440 {lab=vbp}
N 2060 -500 2060 -440 {lab=vbp}
N 1540 -500 1540 -440 {lab=vbp}
N -300 -440 -140 -440 {lab=en}
N -100 -410 -100 -380 {lab=vbp}
N 100 -370 100 -330 {lab=b}
N 100 -370 200 -370 {lab=b}
N 100 310 100 340 {lab=q2}
N 20 310 100 310 {lab=q2}
N 20 310 20 370 {lab=q2}
N 20 370 60 370 {lab=q2}
N 100 300 200 300 {lab=q2}
N 100 400 100 560 {lab=VSS}
N 100 370 170 370 {lab=VSS}
N 400 130 400 170 {lab=a}
N 400 -370 500 -370 {lab=a}
N 320 130 400 130 {lab=a}
N 320 130 320 200 {lab=a}
N 320 200 360 200 {lab=a}
N 400 230 400 560 {lab=VSS}
N 400 200 470 200 {lab=VSS}
N 400 100 620 100 {lab=a}
N 620 100 780 100 {lab=a}
N 780 30 780 100 {lab=a}
N 620 100 620 170 {lab=a}
N 620 230 620 560 {lab=VSS}
N 780 -60 780 -30 {lab=VDD}
N 780 0 850 0 {lab=VSS}
N 940 -410 940 -300 {lab=base}
N 940 -300 1000 -300 {lab=base}
N 1100 -410 1100 -300 {lab=sns}
N 1100 -300 1160 -300 {lab=sns}
N 1260 -410 1260 -300 {lab=ival}
N 1260 -300 1260 -30 {lab=ival}
N 1260 -300 1320 -300 {lab=ival}
N 1260 0 1260 560 {lab=VSS}
N 1420 -410 1420 -380 {lab=VDD}
N 1580 -410 1580 -300 {lab=itail}
N 1580 -300 1740 -300 {lab=itail}
N 1740 -300 1900 -300 {lab=itail}
N 1900 -300 1980 -300 {lab=itail}
N 1740 -410 1740 -300 {lab=itail}
N 1900 -410 1900 -390 {lab=boost}
N 1900 -330 1900 -300 {lab=itail}
N 1900 -360 1970 -360 {lab=VSS}
N 1900 -440 1970 -440 {lab=VSS}
N 2100 340 2100 390 {lab=sense}
N 2100 340 2180 340 {lab=sense}
N 2180 340 2180 420 {lab=sense}
N 2140 420 2180 420 {lab=sense}
N 2180 420 2300 420 {lab=sense}
N 2100 420 2100 560 {lab=VSS}
N 2340 -210 2340 -170 {lab=pullup1}
N 2340 -140 2410 -140 {lab=VDD}
N 2340 -110 2340 -70 {lab=pullup2}
N 2340 -40 2410 -40 {lab=VDD}
N 2340 -10 2340 30 {lab=pullup3}
N 2340 60 2410 60 {lab=VDD}
N 2340 90 2340 130 {lab=pullup4}
N 2340 160 2410 160 {lab=VDD}
N 2340 190 2340 230 {lab=pullup5}
N 2340 260 2410 260 {lab=VDD}
N 2140 -240 2200 -240 {lab=enb}
N 2200 -240 2300 -240 {lab=enb}
N 2200 -140 2300 -140 {lab=enb}
N 2200 -40 2300 -40 {lab=enb}
N 2200 60 2300 60 {lab=enb}
N 2200 160 2300 160 {lab=enb}
N 2200 260 2300 260 {lab=enb}
N 2200 160 2200 260 {lab=enb}
N 2340 -560 2340 -240 {lab=VDD}
N 2340 350 2340 390 {lab=start}
N 2500 350 2500 390 {lab=start}
N 2340 350 2500 350 {lab=start}
N 2340 420 2340 560 {lab=VSS}
N 2500 420 2500 560 {lab=VSS}
N -100 -560 100 -560 {lab=VDD}
N 100 -560 400 -560 {lab=VDD}
N 400 -560 940 -560 {lab=VDD}
N 940 -560 1100 -560 {lab=VDD}
N 1100 -560 1260 -560 {lab=VDD}
N 1260 -560 1420 -560 {lab=VDD}
N 1900 -560 2100 -560 {lab=VDD}
N 1420 -560 1580 -560 {lab=VDD}
N -700 -560 -100 -560 {lab=VDD}
N 1580 -560 1740 -560 {lab=VDD}
N 1740 -560 1900 -560 {lab=VDD}
N -300 -500 60 -500 {lab=vbp}
N 60 -500 360 -500 {lab=vbp}
N 360 -500 900 -500 {lab=vbp}
N 900 -500 1060 -500 {lab=vbp}
N 1060 -500 1220 -500 {lab=vbp}
N 1220 -500 1380 -500 {lab=vbp}
N 1380 -500 1540 -500 {lab=vbp}
N 100 -410 100 -370 {lab=b}
N 100 300 100 310 {lab=q2}
N 100 270 100 300 {lab=q2}
N -700 560 100 560 {lab=VSS}
N 400 -410 400 -370 {lab=a}
N 400 100 400 130 {lab=a}
N 100 560 400 560 {lab=VSS}
N 400 -370 400 100 {lab=a}
N 400 560 620 560 {lab=VSS}
N 620 560 1260 560 {lab=VSS}
N 2100 -410 2100 340 {lab=sense}
N 1260 560 2100 560 {lab=VSS}
N 2200 -240 2200 -140 {lab=enb}
N 2200 -140 2200 -40 {lab=enb}
N 2200 -40 2200 60 {lab=enb}
N 2200 60 2200 160 {lab=enb}
N 2340 290 2340 350 {lab=start}
N 2100 560 2340 560 {lab=VSS}
C {ipin.sym} -700 -560 0 0 {name=p1 lab=VDD}
C {ipin.sym} -700 560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=en}
C {ipin.sym} 2140 -240 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -500 0 0 {name=p5 lab=vbp}
C {iopin.sym} 500 -370 0 0 {name=p6 lab=a}
C {iopin.sym} 200 -370 0 0 {name=p7 lab=b}
C {iopin.sym} 1980 -300 0 0 {name=p8 lab=itail}
C {opin.sym} 1000 -300 0 0 {name=p9 lab=base}
C {opin.sym} 1160 -300 0 0 {name=p10 lab=sns}
C {opin.sym} 1320 -300 0 0 {name=p11 lab=ival}
C {opin.sym} 200 300 0 0 {name=p12 lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -440 0 0 {name=M1[3:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -440 0 0 {name=M2[3:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -440 0 0 {name=MS[3:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=ML l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=MV[1:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -440 0 0 {name=MT[1:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -440 0 0 {name=MX l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -440 0 0 {name=MVC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 380 200 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 80 370 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/rppd.sym} 100 -300 0 1 {name=RT1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -240 0 1 {name=RT2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -180 0 1 {name=RT3 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -120 0 1 {name=RT4 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -60 0 1 {name=RT5 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 0 0 1 {name=RT6 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 60 0 1 {name=RT7 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 120 0 1 {name=RT8 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 180 0 1 {name=RT9 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 240 0 1 {name=RT10 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -240 0 0 {name=MU1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -140 0 0 {name=MU2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -40 0 0 {name=MU3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 60 0 0 {name=MU4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 160 0 0 {name=MU5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 260 0 0 {name=MU6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 420 0 0 {name=MNC l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 420 0 0 {name=MSC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MFA l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -440 0 0 {name=MSP l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 420 0 1 {name=MSD l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -440 0 0 {name=MSB l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -440 0 0 {name=MFL l=25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MVS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -380 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 -270 0 1 {name=l2 sig_type=std_logic lab=rt1_1}
C {lab_pin.sym} 100 -210 0 1 {name=l3 sig_type=std_logic lab=rt1_2}
C {lab_pin.sym} 100 -150 0 1 {name=l4 sig_type=std_logic lab=rt1_3}
C {lab_pin.sym} 100 -90 0 1 {name=l5 sig_type=std_logic lab=rt1_4}
C {lab_pin.sym} 100 -30 0 1 {name=l6 sig_type=std_logic lab=rt1_5}
C {lab_pin.sym} 100 30 0 1 {name=l7 sig_type=std_logic lab=rt1_6}
C {lab_pin.sym} 100 90 0 1 {name=l8 sig_type=std_logic lab=rt1_7}
C {lab_pin.sym} 100 150 0 1 {name=l9 sig_type=std_logic lab=rt1_8}
C {lab_pin.sym} 100 210 0 1 {name=l10 sig_type=std_logic lab=rt1_9}
C {lab_pin.sym} 170 370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -60 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=start}
C {lab_pin.sym} 850 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=start}
C {lab_pin.sym} 1420 -380 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -440 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1860 -440 0 0 {name=l19 sig_type=std_logic lab=start}
C {lab_pin.sym} 1970 -440 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -360 0 0 {name=MSE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -360 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1970 -360 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1900 -400 0 0 {name=l36 sig_type=std_logic lab=boost}
C {lab_wire.sym} 2100 0 0 0 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2340 -190 0 0 {name=l22 sig_type=std_logic lab=pullup1}
C {lab_pin.sym} 2410 -140 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 -90 0 0 {name=l24 sig_type=std_logic lab=pullup2}
C {lab_pin.sym} 2410 -40 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 10 0 0 {name=l26 sig_type=std_logic lab=pullup3}
C {lab_pin.sym} 2410 60 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 110 0 0 {name=l28 sig_type=std_logic lab=pullup4}
C {lab_pin.sym} 2410 160 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 210 0 0 {name=l30 sig_type=std_logic lab=pullup5}
C {lab_pin.sym} 2410 260 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 420 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_wire.sym} 2340 370 0 0 {name=l33 sig_type=std_logic lab=start}
