v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {valid comparator and settling delay} -1120 -900 0 0 0.4 0.4 {}
T {input diode and
copies of I/2} -1000 -820 0 0 0.3 0.3 {}
T {ten units,
27 nA each at 27 C} -610 30 0 0 0.2 0.2 {}
T {foot switch: RS holds nb
at VDD in power-down} -300 -140 0 0 0.2 0.2 {}
T {I/4 into the
replica leg} -300 -280 0 0 0.2 0.2 {}
T {sink 0.4 of the
replica current} 750 45 0 0 0.2 0.2 {}
T {clamp to
not valid} -930 45 0 0 0.2 0.2 {}
T {mirror replica} -480 -800 0 0 0.3 0.3 {}
T {a mirror unit at I/4:
vr sits where vbp does} -380 -650 0 0 0.2 0.2 {}
T {1.8 Mohm: MB needs
this much above the
op-amp's sink floor} -290 -450 0 0 0.2 0.2 {}
T {holds the copies
off in power-down} -80 -650 0 0 0.2 0.2 {}
T {cold-end replica} 120 -800 0 0 0.3 0.3 {}
T {I/4 over four npn units
at Q1's density, so v2
follows node A} 240 -650 0 0 0.2 0.2 {}
T {2.1 Mohm, margin over
the op-amp input's
headroom at -40 C} 310 -450 0 0 0.2 0.2 {}
T {six units: sinks 1.5 times
MU while MT is saturated} 520 -140 0 0 0.2 0.2 {}
T {comparator} 680 -800 0 0 0.3 0.3 {}
T {opens while the
cold end lacks headroom} 800 -650 0 0 0.2 0.2 {}
T {the replica current
back to hi} 800 -470 0 0 0.2 0.2 {}
T {clamp, long to
keep leakage low} 990 45 0 0 0.2 0.2 {}
T {reference, opened at its supply end in power-down} 1440 -780 0 0 0.2 0.2 {}
T {2.4 Mohm at 0.4 uA,
rppd as R_T1} 1670 -450 0 0 0.2 0.2 {}
T {offset sink, about 0.2 of I/4:
hi stays low until I passes
about 40% of its value} 1260 -200 0 0 0.2 0.2 {}
T {sink gate
off} 1790 45 0 0 0.2 0.2 {}
T {inverter and settling delay} 1920 -780 0 0 0.2 0.2 {}
T {long, limits crowbar} 2120 -470 0 0 0.2 0.2 {}
T {0.9 Mohm} 2150 -270 0 0 0.2 0.2 {}
T {4.9 pF, RC 4.5 us. Returned to
VDD so that dly starts at the
supply in a ramp with EN high} 2420 -470 0 0 0.2 0.2 {}
T {recharges C1 within one 100 ns clock of
en low, so a quick second wake runs a
full delay} 2720 -470 0 0 0.2 0.2 {}
T {restarts the delay
at once when hi drops} 3120 -470 0 0 0.2 0.2 {}
N -440 -720 -440 -600 {lab=VDD}
N -160 -720 -160 -600 {lab=VDD}
N 160 -720 160 -600 {lab=VDD}
N 440 -720 440 -600 {lab=VDD}
N 720 -720 720 -600 {lab=VDD}
N 1520 -720 1520 -600 {lab=VDD}
N 2040 -720 2040 -420 {lab=VDD}
N 2640 -720 2640 -420 {lab=VDD}
N 3040 -720 3040 -420 {lab=VDD}
N 2320 -720 2320 -450 {lab=VDD}
N -960 0 -960 120 {lab=VSS}
N -700 0 -700 120 {lab=VSS}
N -440 -120 -440 120 {lab=VSS}
N 720 0 720 120 {lab=VSS}
N 960 0 960 120 {lab=VSS}
N 1240 0 1240 120 {lab=VSS}
N 1520 0 1520 120 {lab=VSS}
N 1760 0 1760 120 {lab=VSS}
N 2040 -180 2040 120 {lab=VSS}
N 160 -180 160 120 {lab=VSS}
N 440 -180 440 120 {lab=VSS}
N -1120 -720 -440 -720 {lab=VDD}
N -440 -720 -160 -720 {lab=VDD}
N -160 -720 160 -720 {lab=VDD}
N 160 -720 440 -720 {lab=VDD}
N 440 -720 720 -720 {lab=VDD}
N 720 -720 1520 -720 {lab=VDD}
N 1520 -720 2040 -720 {lab=VDD}
N 2040 -720 2320 -720 {lab=VDD}
N 2320 -720 2640 -720 {lab=VDD}
N 2640 -720 3040 -720 {lab=VDD}
N -1120 120 -960 120 {lab=VSS}
N -960 120 -700 120 {lab=VSS}
N -700 120 -440 120 {lab=VSS}
N -440 120 160 120 {lab=VSS}
N 160 120 440 120 {lab=VSS}
N 440 120 720 120 {lab=VSS}
N 720 120 960 120 {lab=VSS}
N 960 120 1240 120 {lab=VSS}
N 1240 120 1520 120 {lab=VSS}
N 1520 120 1760 120 {lab=VSS}
N 1760 120 2040 120 {lab=VSS}
N -1040 -80 -960 -80 {lab=ival}
N -960 -80 -700 -80 {lab=ival}
N -700 -80 -620 -80 {lab=ival}
N -620 -80 -620 0 {lab=ival}
N -960 -30 -960 -80 {lab=ival}
N -700 -30 -700 -80 {lab=ival}
N -660 0 -620 0 {lab=ival}
N -620 0 -480 0 {lab=ival}
N -480 0 680 0 {lab=ival}
N -480 0 -480 -260 {lab=ival}
N -440 -570 -440 -540 {lab=vr}
N -440 -540 -440 -450 {lab=vr}
N -440 -540 -400 -540 {lab=vr}
N -400 -540 -160 -540 {lab=vr}
N -160 -540 -160 -570 {lab=vr}
N -400 -600 -400 -540 {lab=vr}
N -440 -390 -440 -290 {lab=nb}
N -440 -230 -440 -150 {lab=foot}
N -440 -260 -380 -260 {lab=VSS}
N -400 -600 -400 -670 {lab=vr}
N -400 -670 120 -670 {lab=vr}
N 120 -670 400 -670 {lab=vr}
N 400 -670 760 -670 {lab=vr}
N 120 -670 120 -600 {lab=vr}
N 400 -670 400 -600 {lab=vr}
N 760 -670 760 -480 {lab=vr}
N 160 -570 160 -450 {lab=v2}
N 160 -390 160 -240 {lab=qv}
N 160 -240 160 -210 {lab=qv}
N 160 -240 260 -240 {lab=qv}
N 260 -240 260 -180 {lab=qv}
N 200 -180 260 -180 {lab=qv}
N 260 -180 400 -180 {lab=qv}
N 440 -570 440 -540 {lab=lo}
N 440 -540 440 -210 {lab=lo}
N 440 -540 640 -540 {lab=lo}
N 640 -540 640 -600 {lab=lo}
N 640 -600 680 -600 {lab=lo}
N 720 -570 720 -510 {lab=psw}
N 720 -450 720 -300 {lab=hi}
N 720 -300 720 -30 {lab=hi}
N 720 -300 960 -300 {lab=hi}
N 960 -300 960 -30 {lab=hi}
N 960 -300 1240 -300 {lab=hi}
N 1240 -300 1240 -30 {lab=hi}
N 720 -480 620 -480 {lab=VDD}
N 1520 -570 1520 -450 {lab=rtop}
N 1520 -390 1520 -120 {lab=ref}
N 1520 -120 1520 -60 {lab=ref}
N 1520 -60 1520 -30 {lab=ref}
N 1280 0 1380 0 {lab=ref}
N 1380 0 1480 0 {lab=ref}
N 1380 0 1380 -60 {lab=ref}
N 1380 -60 1520 -60 {lab=ref}
N 1520 -120 1760 -120 {lab=ref}
N 1760 -120 1760 -30 {lab=ref}
N 1240 -300 1960 -300 {lab=hi}
N 2000 -420 1960 -420 {lab=hi}
N 1960 -420 1960 -300 {lab=hi}
N 1960 -300 1960 -180 {lab=hi}
N 1960 -180 2000 -180 {lab=hi}
N 2040 -390 2040 -300 {lab=pending}
N 2040 -300 2040 -210 {lab=pending}
N 2040 -300 2150 -300 {lab=pending}
N 2210 -300 2320 -300 {lab=dly}
N 2320 -300 2640 -300 {lab=dly}
N 2640 -300 3040 -300 {lab=dly}
N 3040 -300 3200 -300 {lab=dly}
N 2320 -390 2320 -300 {lab=dly}
N 2640 -390 2640 -300 {lab=dly}
N 3040 -390 3040 -300 {lab=dly}
N -260 -600 -200 -600 {lab=en}
N -1060 0 -1000 0 {lab=enb}
N -400 -120 -360 -120 {lab=en}
C {iopin.sym} -1120 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1120 120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -600 0 0 {name=p3 lab=en}
C {ipin.sym} -1060 0 0 0 {name=p4 lab=enb}
C {ipin.sym} -1040 -80 0 0 {name=p5 lab=ival}
C {opin.sym} 3200 -300 0 0 {name=p6 lab=dly}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 0 0 1 {name=MA[9:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -260 0 0 {name=MB[4:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -120 0 1 {name=MF l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MC[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -600 0 1 {name=MR l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -440 -420 0 0 {name=RS w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=35 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -600 0 0 {name=MQC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -600 0 0 {name=MT l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -420 0 0 {name=RM w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=40 m=1}
C {sg13g2_pr/npn13G2.sym} 180 -180 0 1 {name=QV[3:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 420 -180 0 0 {name=QW[5:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=MU l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -480 0 1 {name=MP l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1520 -420 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=46 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2[4:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 1 {name=M3 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -420 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -180 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2180 -300 3 0 {name=R2 w=0.5e-6 l=98e-6 model=rppd body=VSS spiceprefix=X b=17 m=1}
C {sg13g2_pr/cap_cmim.sym} 2320 -420 2 0 {name=C1[1:0] model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -420 0 0 {name=M8 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -420 0 0 {name=M9 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -120 0 1 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -380 -260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -480 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l4 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1480 -600 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2600 -420 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 3000 -420 0 0 {name=l8 sig_type=std_logic lab=hi}
C {lab_wire.sym} -440 -340 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_wire.sym} -440 -190 0 0 {name=l10 sig_type=std_logic lab=foot}
C {lab_wire.sym} -300 -540 0 0 {name=l11 sig_type=std_logic lab=vr}
C {lab_wire.sym} 160 -510 0 0 {name=l12 sig_type=std_logic lab=v2}
C {lab_wire.sym} 210 -240 0 0 {name=l13 sig_type=std_logic lab=qv}
C {lab_wire.sym} 540 -540 0 0 {name=l14 sig_type=std_logic lab=lo}
C {lab_wire.sym} 720 -530 0 0 {name=l15 sig_type=std_logic lab=psw}
C {lab_wire.sym} 840 -300 0 0 {name=l16 sig_type=std_logic lab=hi}
C {lab_wire.sym} 1520 -510 0 0 {name=l17 sig_type=std_logic lab=rtop}
C {lab_wire.sym} 1440 -60 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_wire.sym} 2090 -300 0 0 {name=l19 sig_type=std_logic lab=pending}
