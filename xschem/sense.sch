v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drytrip sense stage} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=enb}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=hys}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=base}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=sns}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RH[60:0] w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=base,h[59:0]}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=h[59:0],mid}
T {R_T2H, 61 units as R_T1, rising trip near 110 C} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RL[8:0] w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l3 lab=mid,k[7:0]}
C {lab_pin.sym} 200 230 0 1 {name=l4 lab=k[7:0],VSS}
T {R_T2L, 9 units, about 20 C of hysteresis} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MH l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=hys}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
T {on-resistance under 1% of R_T2L, L=0.5u for low leakage hot} 650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QS[3:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sns}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=base}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {four units, averages the per-device Is spread} 650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=base}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VSS}
T {base clamp, power-down} 1050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MCS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1020 230 0 1 {name=l19 lab=sns}
C {lab_pin.sym} 1020 200 0 1 {name=l20 lab=VDD}
T {sns clamp high, reads OT low} 1050 190 0 0 0.2 0.2 {}
