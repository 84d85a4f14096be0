v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT generator} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 50 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p3 lab=en}
C {ipin.sym} -400 150 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 250 0 0 {name=p6 lab=a}
C {iopin.sym} -400 300 0 0 {name=p7 lab=b}
C {iopin.sym} -400 350 0 0 {name=p8 lab=itail}
C {opin.sym} -400 400 0 0 {name=p9 lab=base}
C {opin.sym} -400 450 0 0 {name=p10 lab=sns}
C {opin.sym} -400 500 0 0 {name=p11 lab=ival}
C {opin.sym} -400 550 0 0 {name=p12 lab=q2}
T {mirror array, unit I/4} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1[3:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lm0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lm0g lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=lm0d lab=a}
C {lab_pin.sym} 20 0 0 1 {name=lm0b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2[3:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lm1s lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=lm1g lab=vbp}
C {lab_pin.sym} 220 30 0 1 {name=lm1d lab=b}
C {lab_pin.sym} 220 0 0 1 {name=lm1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS[3:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lm2s lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lm2g lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=lm2d lab=base}
C {lab_pin.sym} 420 0 0 1 {name=lm2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=ML l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lm3s lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=lm3g lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=lm3d lab=sns}
C {lab_pin.sym} 620 0 0 1 {name=lm3b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MV[1:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lm4s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lm4g lab=vbp}
C {lab_pin.sym} 820 30 0 1 {name=lm4d lab=ival}
C {lab_pin.sym} 820 0 0 1 {name=lm4b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MT[1:0] l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lm5s lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=lm5g lab=vbp}
C {lab_pin.sym} 1020 30 0 1 {name=lm5d lab=itail}
C {lab_pin.sym} 1020 0 0 1 {name=lm5b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MX l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lm6s lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=lm6g lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=lm6d lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=lm6b lab=VDD}
T {10 um2 units: Ms against M2 within 0.4 %} -20 60 0 0 0.2 0.2 {}
T {spare output for a second sense point} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MVC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 1420 30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 1420 0 0 1 {name=l4 lab=VDD}
T {power-down clamp} 1360 60 0 0 0.2 0.2 {}
T {core pair} -20 280 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=VSS}
T {16 units, ratio 8 to Q2} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l9 lab=a}
C {lab_pin.sym} 200 430 0 1 {name=l10 lab=VSS}
T {slows the positive path through A} 160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 420 570 0 1 {name=l11 lab=q2}
C {lab_pin.sym} 380 600 0 0 {name=l12 lab=q2}
C {lab_pin.sym} 420 630 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l14 lab=VSS}
T {128 units} 360 660 0 0 0.2 0.2 {}
T {R_T1: ten units of the shared resistor, also used for R_T2} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RT1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=lr1p lab=b}
C {lab_pin.sym} 600 430 0 1 {name=lr1m lab=rt1_1}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RT2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 1 {name=lr2p lab=rt1_1}
C {lab_pin.sym} 700 430 0 1 {name=lr2m lab=rt1_2}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RT3 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=lr3p lab=rt1_2}
C {lab_pin.sym} 800 430 0 1 {name=lr3m lab=rt1_3}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RT4 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=lr4p lab=rt1_3}
C {lab_pin.sym} 900 430 0 1 {name=lr4m lab=rt1_4}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RT5 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 1 {name=lr5p lab=rt1_4}
C {lab_pin.sym} 1000 430 0 1 {name=lr5m lab=rt1_5}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RT6 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 1 {name=lr6p lab=rt1_5}
C {lab_pin.sym} 1100 430 0 1 {name=lr6m lab=rt1_6}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RT7 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=lr7p lab=rt1_6}
C {lab_pin.sym} 1200 430 0 1 {name=lr7m lab=rt1_7}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RT8 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 1 {name=lr8p lab=rt1_7}
C {lab_pin.sym} 1300 430 0 1 {name=lr8m lab=rt1_8}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RT9 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=lr9p lab=rt1_8}
C {lab_pin.sym} 1400 430 0 1 {name=lr9m lab=rt1_9}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RT10 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=lr10p lab=rt1_9}
C {lab_pin.sym} 1500 430 0 1 {name=lr10m lab=q2}
T {start-up} -20 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MU1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MU2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MU3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MU4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MU5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MU6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lu1s lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=lu1g lab=enb}
C {lab_pin.sym} 20 830 0 1 {name=lu1d lab=pullup1}
C {lab_pin.sym} 20 800 0 1 {name=lu1b lab=VDD}
C {lab_pin.sym} 220 770 0 1 {name=lu2s lab=pullup1}
C {lab_pin.sym} 180 800 0 0 {name=lu2g lab=enb}
C {lab_pin.sym} 220 830 0 1 {name=lu2d lab=pullup2}
C {lab_pin.sym} 220 800 0 1 {name=lu2b lab=VDD}
C {lab_pin.sym} 420 770 0 1 {name=lu3s lab=pullup2}
C {lab_pin.sym} 380 800 0 0 {name=lu3g lab=enb}
C {lab_pin.sym} 420 830 0 1 {name=lu3d lab=pullup3}
C {lab_pin.sym} 420 800 0 1 {name=lu3b lab=VDD}
C {lab_pin.sym} 620 770 0 1 {name=lu4s lab=pullup3}
C {lab_pin.sym} 580 800 0 0 {name=lu4g lab=enb}
C {lab_pin.sym} 620 830 0 1 {name=lu4d lab=pullup4}
C {lab_pin.sym} 620 800 0 1 {name=lu4b lab=VDD}
C {lab_pin.sym} 820 770 0 1 {name=lu5s lab=pullup4}
C {lab_pin.sym} 780 800 0 0 {name=lu5g lab=enb}
C {lab_pin.sym} 820 830 0 1 {name=lu5d lab=pullup5}
C {lab_pin.sym} 820 800 0 1 {name=lu5b lab=VDD}
C {lab_pin.sym} 1020 770 0 1 {name=lu6s lab=pullup5}
C {lab_pin.sym} 980 800 0 0 {name=lu6g lab=enb}
C {lab_pin.sym} 1020 830 0 1 {name=lu6d lab=start}
C {lab_pin.sym} 1020 800 0 1 {name=lu6b lab=VDD}
T {six long devices in series: 23 nA to 88 nA over the corners} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNC l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l15 lab=start}
C {lab_pin.sym} 1180 800 0 0 {name=l16 lab=sense}
C {lab_pin.sym} 1220 830 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l18 lab=VSS}
T {twice the sense copy, so the start-up lets go once I/2 exceeds the pull-up} 1140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MSC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l19 lab=start}
C {lab_pin.sym} 1380 800 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1420 830 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MFA l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l32 lab=start}
C {lab_pin.sym} 2020 830 0 1 {name=l33 lab=a}
C {lab_pin.sym} 2020 800 0 1 {name=l34 lab=VSS}
T {lifts A so the op-amp pulls vbp down} 1940 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSP l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=lsps lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=lspg lab=vbp}
C {lab_pin.sym} 20 1030 0 1 {name=lspd lab=sense}
C {lab_pin.sym} 20 1000 0 1 {name=lspb lab=VDD}
T {mirror unit: I/4 sense copy for the start-up alone} -60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MSD l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=lsdd lab=sense}
C {lab_pin.sym} 380 1000 0 0 {name=lsdg lab=sense}
C {lab_pin.sym} 420 1030 0 1 {name=lsds lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=lsdb lab=VSS}
T {diode for MNC} 340 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MSB l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=lsbd lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=lsbg lab=start}
C {lab_pin.sym} 820 1030 0 1 {name=lsbs lab=itail}
C {lab_pin.sym} 820 1000 0 1 {name=lsbb lab=VSS}
T {boosts the op-amp bias while the start-up is on} 740 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MFL l=25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=lfls lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=lflg lab=enb}
C {lab_pin.sym} 1220 1030 0 1 {name=lfld lab=itail}
C {lab_pin.sym} 1220 1000 0 1 {name=lflb lab=VDD}
T {op-amp bias floor, 0.11 uA to 0.42 uA:
the op-amp no longer stalls in a partial start.
Shorter L rings the loop at -40 C} 1140 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MVS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=lvsd lab=ival}
C {lab_pin.sym} 1580 1000 0 0 {name=lvsg lab=start}
C {lab_pin.sym} 1620 1030 0 1 {name=lvss lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=lvsb lab=VSS}
T {holds ival low until the start-up lets go} 1540 1060 0 0 0.2 0.2 {}
