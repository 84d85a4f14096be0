v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffer and hysteresis select} -200 -560 0 0 0.4 0.4 {}
T {named ENABLE, not EN:\nngspice folds case, so\nEN would short to the en\noutput} -180 40 0 0 0.2 0.2 {}
T {enable drivers, 150 fF each} 40 -300 0 0 0.2 0.2 {}
T {0.3 um, off in power-down} 320 -220 0 0 0.2 0.2 {}
T {validb = NOT (vd AND en):\nthe off NMOS pair is\nstacked, so it leaks\nlittle in power-down} 560 -330 0 0 0.2 0.2 {}
T {sel = en AND NOT vd,\nlow in power-down, so the\nlong gate of M8 sits low} 840 -380 0 0 0.2 0.2 {}
T {1 um long: holds off\nthe supply in power-down} 930 -180 0 0 0.2 0.2 {}
T {header and M22 hold hys\nlow in power-down: the switch\nin sense then has no gate\ncurrent and no channel leak} 1340 -400 0 0 0.2 0.2 {}
T {hys = NOT OT_PREV before vd,\nNOT OT after. Long M8, M9 and\nM10 slow the fall of hys to\ntens of ns: a fast edge couples\nthrough the switch into the\ninterleaved resistor row and\nkicks R_T1.} 1330 270 0 0 0.2 0.2 {}
T {vd: VALID delayed on its rise only,\nabout 0.2 us, so that\nthe hysteresis keeps the side that\nOT_PREV selects while OT settles\nafter the hold lets go. M24 long\nand C1 set the delay.} 2000 -420 0 0 0.2 0.2 {}
T {hold = en AND NOT VALID,\nlow in power-down} 2660 -420 0 0 0.2 0.2 {}
T {minimum size: its\ngate sits high in\npower-down when\nOT_PREV is high} 1100 40 0 0 0.2 0.2 {}
N -200 -400 100 -400 {lab=VDD}
N 100 -400 300 -400 {lab=VDD}
N 300 -400 660 -400 {lab=VDD}
N 660 -400 780 -400 {lab=VDD}
N 780 -400 900 -400 {lab=VDD}
N 900 -400 1300 -400 {lab=VDD}
N 1300 -400 1700 -400 {lab=VDD}
N -200 400 100 400 {lab=VSS}
N 100 400 300 400 {lab=VSS}
N 300 400 660 400 {lab=VSS}
N 660 400 900 400 {lab=VSS}
N 900 400 1020 400 {lab=VSS}
N 1020 400 1300 400 {lab=VSS}
N 1300 400 1560 400 {lab=VSS}
N 1560 400 1700 400 {lab=VSS}
N 100 -400 100 -150 {lab=VDD}
N 300 -400 300 -150 {lab=VDD}
N 100 150 100 400 {lab=VSS}
N 300 150 300 400 {lab=VSS}
N -200 0 40 0 {lab=ENABLE}
N 40 -150 40 0 {lab=ENABLE}
N 40 -150 60 -150 {lab=ENABLE}
N 40 0 40 150 {lab=ENABLE}
N 40 150 60 150 {lab=ENABLE}
N 100 -120 100 0 {lab=enb}
N 100 0 100 120 {lab=enb}
N 100 0 180 0 {lab=enb}
N 180 0 240 0 {lab=enb}
N 240 -150 240 0 {lab=enb}
N 240 -150 260 -150 {lab=enb}
N 240 0 240 150 {lab=enb}
N 240 150 260 150 {lab=enb}
N 180 0 180 260 {lab=enb}
N 180 260 460 260 {lab=enb}
N 300 -120 300 0 {lab=en}
N 300 0 300 120 {lab=en}
N 300 0 460 0 {lab=en}
N 660 -400 660 -150 {lab=VDD}
N 780 -400 780 -150 {lab=VDD}
N 660 100 730 100 {lab=VSS}
N 660 220 660 400 {lab=VSS}
N 660 -120 660 -60 {lab=validb}
N 660 -60 660 70 {lab=validb}
N 660 -60 780 -60 {lab=validb}
N 780 -120 780 -60 {lab=validb}
N 660 130 660 190 {lab=nv}
N 900 -400 900 -250 {lab=VDD}
N 900 -150 970 -150 {lab=VDD}
N 900 100 900 400 {lab=VSS}
N 1020 100 1020 400 {lab=VSS}
N 900 -220 900 -180 {lab=ps}
N 900 -120 900 0 {lab=sel}
N 900 0 900 70 {lab=sel}
N 900 0 1020 0 {lab=sel}
N 1020 0 1020 70 {lab=sel}
N 1300 -400 1300 -330 {lab=VDD}
N 1300 -230 1370 -230 {lab=VDD}
N 1560 -230 1630 -230 {lab=VDD}
N 1300 -120 1370 -120 {lab=VDD}
N 1560 -120 1630 -120 {lab=VDD}
N 1300 100 1370 100 {lab=VSS}
N 1300 220 1300 400 {lab=VSS}
N 1560 100 1630 100 {lab=VSS}
N 1560 220 1560 400 {lab=VSS}
N 1700 100 1700 400 {lab=VSS}
N 1300 -300 1300 -280 {lab=ph}
N 1300 -280 1300 -260 {lab=ph}
N 1300 -280 1560 -280 {lab=ph}
N 1560 -280 1560 -260 {lab=ph}
N 1300 -200 1300 -175 {lab=pa}
N 1300 -175 1300 -150 {lab=pa}
N 1300 -175 1560 -175 {lab=pa}
N 1560 -200 1560 -175 {lab=pa}
N 1560 -175 1560 -150 {lab=pa}
N 1300 -90 1300 0 {lab=hys}
N 1300 0 1300 70 {lab=hys}
N 1560 -90 1560 0 {lab=hys}
N 1560 0 1560 70 {lab=hys}
N 1300 0 1560 0 {lab=hys}
N 1560 0 1700 0 {lab=hys}
N 1700 0 1800 0 {lab=hys}
N 1700 0 1700 70 {lab=hys}
N 1300 130 1300 190 {lab=na}
N 1560 130 1560 190 {lab=nb}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ENABLE}
C {ipin.sym} -200 200 0 0 {name=p4 lab=OT_PREV}
C {ipin.sym} -200 250 0 0 {name=p5 lab=OT}
C {ipin.sym} -200 300 0 0 {name=p6 lab=VALID}
C {opin.sym} 460 0 0 0 {name=p7 lab=en}
C {opin.sym} 460 260 0 0 {name=p8 lab=enb}
C {opin.sym} 1800 0 0 0 {name=p9 lab=hys}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 150 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -150 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -150 0 0 {name=M5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -150 0 0 {name=M15 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=M17 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -150 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -330 0 0 {name=M21 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -230 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -230 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -120 0 0 {name=M13 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -120 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M8 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 100 0 0 {name=M9 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 220 0 0 {name=M10 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 100 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l1 sig_type=std_logic lab=vd}
C {lab_pin.sym} 740 -150 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 730 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l4 sig_type=std_logic lab=vd}
C {lab_pin.sym} 620 220 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_wire.sym} 720 -60 0 0 {name=l6 sig_type=std_logic lab=validb}
C {lab_wire.sym} 660 160 0 0 {name=l7 sig_type=std_logic lab=nv}
C {lab_pin.sym} 860 -250 0 0 {name=l8 sig_type=std_logic lab=vd}
C {lab_pin.sym} 970 -150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -150 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 100 0 0 {name=l11 sig_type=std_logic lab=vd}
C {lab_pin.sym} 980 100 0 0 {name=l12 sig_type=std_logic lab=enb}
C {lab_wire.sym} 900 -200 0 0 {name=l13 sig_type=std_logic lab=ps}
C {lab_wire.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1260 -330 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1370 -230 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -230 0 0 {name=l17 sig_type=std_logic lab=OT_PREV}
C {lab_pin.sym} 1630 -230 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -230 0 0 {name=l19 sig_type=std_logic lab=validb}
C {lab_pin.sym} 1370 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -120 0 0 {name=l21 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1630 -120 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -120 0 0 {name=l23 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1370 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 100 0 0 {name=l25 sig_type=std_logic lab=OT_PREV}
C {lab_pin.sym} 1260 220 0 0 {name=l26 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1630 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l28 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1520 220 0 0 {name=l29 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1660 100 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_wire.sym} 1430 -280 0 0 {name=l31 sig_type=std_logic lab=ph}
C {lab_wire.sym} 1430 -175 0 0 {name=l32 sig_type=std_logic lab=pa}
C {lab_wire.sym} 1300 160 0 0 {name=l33 sig_type=std_logic lab=na}
C {lab_wire.sym} 1560 160 0 0 {name=l34 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=lm230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -170 0 1 {name=lm231 sig_type=std_logic lab=va}
C {lab_pin.sym} 2080 -200 0 0 {name=lm232 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2120 -200 0 1 {name=lm233 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M24 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=lm240 sig_type=std_logic lab=va}
C {lab_pin.sym} 2120 30 0 1 {name=lm241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=lm242 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2120 0 0 1 {name=lm243 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M25 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=lm250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -170 0 1 {name=lm251 sig_type=std_logic lab=vd}
C {lab_pin.sym} 2380 -200 0 0 {name=lm252 sig_type=std_logic lab=va}
C {lab_pin.sym} 2420 -200 0 1 {name=lm253 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M26 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lm260 sig_type=std_logic lab=vd}
C {lab_pin.sym} 2420 30 0 1 {name=lm261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=lm262 sig_type=std_logic lab=va}
C {lab_pin.sym} 2420 0 0 1 {name=lm263 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2250 200 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 170 0 0 {name=lc0 sig_type=std_logic lab=va}
C {lab_pin.sym} 2250 230 0 0 {name=lc1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M27 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=lm270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -270 0 1 {name=lm271 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2680 -300 0 0 {name=lm272 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2720 -300 0 1 {name=lm273 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -150 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 1 {name=lm280 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2720 -120 0 1 {name=lm281 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2680 -150 0 0 {name=lm282 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -150 0 1 {name=lm283 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=lm290 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2720 30 0 1 {name=lm291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 0 0 0 {name=lm292 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2720 0 0 1 {name=lm293 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=lm300 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2920 30 0 1 {name=lm301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 0 0 0 {name=lm302 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 0 0 1 {name=lm303 sig_type=std_logic lab=VSS}
C {opin.sym} 1800 100 0 0 {name=p10 lab=hold}
