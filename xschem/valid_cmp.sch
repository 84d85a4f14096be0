v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {valid comparator and settling delay} -600 -760 0 0 0.4 0.4 {}
T {input diode and
copies of I/2} -600 -640 0 0 0.3 0.3 {}
T {ten units,
27 nA each at 27 C} -600 -330 0 0 0.2 0.2 {}
T {foot switch: RS holds nb
at VDD in power-down} -360 -180 0 0 0.2 0.2 {}
T {I/4 into the
replica leg} -440 -330 0 0 0.2 0.2 {}
T {sink 0.4 of the
replica current} -280 -330 0 0 0.2 0.2 {}
T {clamp to
not valid} -120 -330 0 0 0.2 0.2 {}
T {mirror replica} 120 -640 0 0 0.3 0.3 {}
T {a mirror unit at I/4:
vr sits where vbp does} 200 -630 0 0 0.2 0.2 {}
T {1.8 Mohm: MB needs
this much above the
op-amp's sink floor} 200 -400 0 0 0.2 0.2 {}
T {holds the copies
off in power-down} 400 -630 0 0 0.2 0.2 {}
T {cold-end replica} 620 -640 0 0 0.3 0.3 {}
T {I/4 over four npn units
at Q1's density, so v2
follows node A} 700 -630 0 0 0.2 0.2 {}
T {2.1 Mohm, margin over
the op-amp input's
headroom at -40 C} 700 -400 0 0 0.2 0.2 {}
T {six units: sinks 1.5 times
MU while MT is saturated} 880 -300 0 0 0.2 0.2 {}
T {comparator} 1100 -640 0 0 0.3 0.3 {}
T {opens while the
cold end lacks headroom} 1180 -630 0 0 0.2 0.2 {}
T {the replica current
back to hi} 1180 -400 0 0 0.2 0.2 {}
T {clamp, long to
keep leakage low} 1180 -180 0 0 0.2 0.2 {}
T {reference, opened at its supply end in power-down} -600 -60 0 0 0.2 0.2 {}
T {2.4 Mohm at 0.4 uA,
rppd as R_T1} -500 170 0 0 0.2 0.2 {}
T {offset sink, about 0.2 of I/4:
hi stays low until I passes
about 40% of its value} -280 410 0 0 0.2 0.2 {}
T {sink gate
off} -120 410 0 0 0.2 0.2 {}
T {inverter and settling delay} 200 -60 0 0 0.2 0.2 {}
T {long, limits crowbar} 280 -40 0 0 0.2 0.2 {}
T {0.9 Mohm} 480 90 0 0 0.2 0.2 {}
T {4.9 pF, RC 4.5 us. Returned to
VDD so that dly starts at the
supply in a ramp with EN high} 680 60 0 0 0.2 0.2 {}
T {recharges C1 within one 100 ns clock of
en low, so a quick second wake runs a
full delay} 980 -40 0 0 0.2 0.2 {}
T {restarts the delay
at once when hi drops} 980 230 0 0 0.2 0.2 {}
N -540 -430 -540 -450 {lab=ival}
N -540 -370 -540 -350 {lab=VSS}
N -580 -400 -600 -400 {lab=ival}
N -540 -400 -520 -400 {lab=VSS}
N -380 -430 -380 -450 {lab=nb}
N -380 -370 -380 -350 {lab=foot}
N -420 -400 -440 -400 {lab=ival}
N -380 -400 -360 -400 {lab=VSS}
N -380 -250 -380 -270 {lab=foot}
N -380 -190 -380 -170 {lab=VSS}
N -420 -220 -440 -220 {lab=en}
N -380 -220 -360 -220 {lab=VSS}
N -220 -430 -220 -450 {lab=hi}
N -220 -370 -220 -350 {lab=VSS}
N -260 -400 -280 -400 {lab=ival}
N -220 -400 -200 -400 {lab=VSS}
N -60 -430 -60 -450 {lab=ival}
N -60 -370 -60 -350 {lab=VSS}
N -100 -400 -120 -400 {lab=enb}
N -60 -400 -40 -400 {lab=VSS}
N 180 -590 180 -610 {lab=VDD}
N 180 -530 180 -510 {lab=vr}
N 140 -560 120 -560 {lab=vr}
N 180 -560 200 -560 {lab=VDD}
N 160 -430 160 -450 {lab=vr}
N 160 -370 160 -350 {lab=nb}
N 380 -590 380 -610 {lab=VDD}
N 380 -530 380 -510 {lab=vr}
N 340 -560 320 -560 {lab=en}
N 380 -560 400 -560 {lab=VDD}
N 680 -590 680 -610 {lab=VDD}
N 680 -530 680 -510 {lab=v2}
N 640 -560 620 -560 {lab=vr}
N 680 -560 700 -560 {lab=VDD}
N 660 -430 660 -450 {lab=v2}
N 660 -370 660 -350 {lab=qv}
N 660 -270 660 -290 {lab=qv}
N 660 -210 660 -190 {lab=VSS}
N 620 -240 600 -240 {lab=qv}
N 660 -240 680 -240 {lab=VSS}
N 860 -270 860 -290 {lab=lo}
N 860 -210 860 -190 {lab=VSS}
N 820 -240 800 -240 {lab=qv}
N 860 -240 880 -240 {lab=VSS}
N 880 -590 880 -610 {lab=VDD}
N 880 -530 880 -510 {lab=lo}
N 840 -560 820 -560 {lab=vr}
N 880 -560 900 -560 {lab=VDD}
N 1160 -590 1160 -610 {lab=VDD}
N 1160 -530 1160 -510 {lab=psw}
N 1120 -560 1100 -560 {lab=lo}
N 1160 -560 1180 -560 {lab=VDD}
N 1160 -430 1160 -450 {lab=psw}
N 1160 -370 1160 -350 {lab=hi}
N 1120 -400 1100 -400 {lab=vr}
N 1160 -400 1180 -400 {lab=VDD}
N 1160 -250 1160 -270 {lab=hi}
N 1160 -190 1160 -170 {lab=VSS}
N 1120 -220 1100 -220 {lab=enb}
N 1160 -220 1180 -220 {lab=VSS}
N -540 -10 -540 -30 {lab=VDD}
N -540 50 -540 70 {lab=rtop}
N -580 20 -600 20 {lab=enb}
N -540 20 -520 20 {lab=VDD}
N -540 150 -540 130 {lab=rtop}
N -540 210 -540 230 {lab=ref}
N -380 310 -380 290 {lab=ref}
N -380 370 -380 390 {lab=VSS}
N -420 340 -440 340 {lab=ref}
N -380 340 -360 340 {lab=VSS}
N -220 310 -220 290 {lab=hi}
N -220 370 -220 390 {lab=VSS}
N -260 340 -280 340 {lab=ref}
N -220 340 -200 340 {lab=VSS}
N -60 310 -60 290 {lab=ref}
N -60 370 -60 390 {lab=VSS}
N -100 340 -120 340 {lab=enb}
N -60 340 -40 340 {lab=VSS}
N 260 -10 260 -30 {lab=VDD}
N 260 50 260 70 {lab=pending}
N 220 20 200 20 {lab=hi}
N 260 20 280 20 {lab=VDD}
N 260 150 260 130 {lab=pending}
N 260 210 260 230 {lab=VSS}
N 220 180 200 180 {lab=hi}
N 260 180 280 180 {lab=VSS}
N 440 70 440 50 {lab=pending}
N 440 130 440 150 {lab=dly}
N 640 70 640 50 {lab=dly}
N 640 130 640 150 {lab=VDD}
N 960 -10 960 -30 {lab=VDD}
N 960 50 960 70 {lab=dly}
N 920 20 900 20 {lab=en}
N 960 20 980 20 {lab=VDD}
N 960 170 960 150 {lab=VDD}
N 960 230 960 250 {lab=dly}
N 920 200 900 200 {lab=hi}
N 960 200 980 200 {lab=VDD}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -800 -580 0 0 {name=p4 lab=enb}
C {ipin.sym} -800 -540 0 0 {name=p5 lab=ival}
C {opin.sym} -800 -500 0 0 {name=p6 lab=dly}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -400 0 0 {name=MA[9:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -400 0 0 {name=MB[4:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -220 0 0 {name=MF l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -400 0 0 {name=MC[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -400 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -560 0 0 {name=MR l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -400 0 0 {name=RS w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=35 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -560 0 0 {name=MQC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -560 0 0 {name=MT l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 -400 0 0 {name=RM w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=40 m=1}
C {sg13g2_pr/npn13G2.sym} 640 -240 0 0 {name=QV[3:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 840 -240 0 0 {name=QW[5:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -560 0 0 {name=MU l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -560 0 0 {name=MS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -400 0 0 {name=MP l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -220 0 0 {name=MH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 20 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -540 180 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=46 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 340 0 0 {name=M2[4:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 340 0 0 {name=M3 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 340 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 20 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 180 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 100 0 0 {name=R2 w=0.5e-6 l=98e-6 model=rppd body=VSS spiceprefix=X b=17 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 100 0 0 {name=C1[1:0] model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 20 0 0 {name=M8 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 200 0 0 {name=M9 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -450 0 1 {name=l1 sig_type=std_logic lab=ival}
C {lab_pin.sym} -540 -350 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 -400 0 0 {name=l3 sig_type=std_logic lab=ival}
C {lab_pin.sym} -520 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -450 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} -380 -350 0 1 {name=l6 sig_type=std_logic lab=foot}
C {lab_pin.sym} -440 -400 0 0 {name=l7 sig_type=std_logic lab=ival}
C {lab_pin.sym} -360 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -270 0 1 {name=l9 sig_type=std_logic lab=foot}
C {lab_pin.sym} -380 -170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -220 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} -360 -220 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -450 0 1 {name=l13 sig_type=std_logic lab=hi}
C {lab_pin.sym} -220 -350 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -400 0 0 {name=l15 sig_type=std_logic lab=ival}
C {lab_pin.sym} -200 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -450 0 1 {name=l17 sig_type=std_logic lab=ival}
C {lab_pin.sym} -60 -350 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -400 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} -40 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -610 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -510 0 1 {name=l22 sig_type=std_logic lab=vr}
C {lab_pin.sym} 120 -560 0 0 {name=l23 sig_type=std_logic lab=vr}
C {lab_pin.sym} 200 -560 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -450 0 1 {name=l25 sig_type=std_logic lab=vr}
C {lab_pin.sym} 160 -350 0 1 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 -610 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -510 0 1 {name=l28 sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 -560 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 -560 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -610 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -510 0 1 {name=l32 sig_type=std_logic lab=v2}
C {lab_pin.sym} 620 -560 0 0 {name=l33 sig_type=std_logic lab=vr}
C {lab_pin.sym} 700 -560 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -450 0 1 {name=l35 sig_type=std_logic lab=v2}
C {lab_pin.sym} 660 -350 0 1 {name=l36 sig_type=std_logic lab=qv}
C {lab_pin.sym} 660 -290 0 1 {name=l37 sig_type=std_logic lab=qv}
C {lab_pin.sym} 660 -190 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -240 0 0 {name=l39 sig_type=std_logic lab=qv}
C {lab_pin.sym} 680 -240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -290 0 1 {name=l41 sig_type=std_logic lab=lo}
C {lab_pin.sym} 860 -190 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -240 0 0 {name=l43 sig_type=std_logic lab=qv}
C {lab_pin.sym} 880 -240 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -610 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -510 0 1 {name=l46 sig_type=std_logic lab=lo}
C {lab_pin.sym} 820 -560 0 0 {name=l47 sig_type=std_logic lab=vr}
C {lab_pin.sym} 900 -560 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -610 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -510 0 1 {name=l50 sig_type=std_logic lab=psw}
C {lab_pin.sym} 1100 -560 0 0 {name=l51 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1180 -560 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -450 0 1 {name=l53 sig_type=std_logic lab=psw}
C {lab_pin.sym} 1160 -350 0 1 {name=l54 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1100 -400 0 0 {name=l55 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1180 -400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -270 0 1 {name=l57 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1160 -170 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -220 0 0 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 -220 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 -30 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 70 0 1 {name=l62 sig_type=std_logic lab=rtop}
C {lab_pin.sym} -600 20 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} -520 20 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 130 0 1 {name=l65 sig_type=std_logic lab=rtop}
C {lab_pin.sym} -540 230 0 1 {name=l66 sig_type=std_logic lab=ref}
C {lab_pin.sym} -380 290 0 1 {name=l67 sig_type=std_logic lab=ref}
C {lab_pin.sym} -380 390 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 340 0 0 {name=l69 sig_type=std_logic lab=ref}
C {lab_pin.sym} -360 340 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 290 0 1 {name=l71 sig_type=std_logic lab=hi}
C {lab_pin.sym} -220 390 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 340 0 0 {name=l73 sig_type=std_logic lab=ref}
C {lab_pin.sym} -200 340 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 290 0 1 {name=l75 sig_type=std_logic lab=ref}
C {lab_pin.sym} -60 390 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 340 0 0 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} -40 340 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -30 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 70 0 1 {name=l80 sig_type=std_logic lab=pending}
C {lab_pin.sym} 200 20 0 0 {name=l81 sig_type=std_logic lab=hi}
C {lab_pin.sym} 280 20 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 130 0 1 {name=l83 sig_type=std_logic lab=pending}
C {lab_pin.sym} 260 230 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 180 0 0 {name=l85 sig_type=std_logic lab=hi}
C {lab_pin.sym} 280 180 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 50 0 1 {name=l87 sig_type=std_logic lab=pending}
C {lab_pin.sym} 440 150 0 1 {name=l88 sig_type=std_logic lab=dly}
C {lab_pin.sym} 640 50 0 1 {name=l89 sig_type=std_logic lab=dly}
C {lab_pin.sym} 640 150 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -30 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 70 0 1 {name=l92 sig_type=std_logic lab=dly}
C {lab_pin.sym} 900 20 0 0 {name=l93 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 20 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 150 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 250 0 1 {name=l96 sig_type=std_logic lab=dly}
C {lab_pin.sym} 900 200 0 0 {name=l97 sig_type=std_logic lab=hi}
C {lab_pin.sym} 980 200 0 1 {name=l98 sig_type=std_logic lab=VDD}
