v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pbias}
C {ipin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {ipin.sym} -400 320 0 0 {name=p9 lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail 90 uA, PMOS unit density} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1 l=0.5u w=270u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {gm1 0.94 mS for fu 166 MHz, own n-well on tail} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M2 l=0.5u w=270u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {matches M1} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {fixed load 18 uA, 40% of I5/2, small so a starved pair cannot balance it} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3C l=1u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {CMFB load 27 uA at balance, NMOS unit density} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M3} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M4C l=1u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 980 300 0 0 {name=l26 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches M3C} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M6P l=0.3u w=616.9u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 300 0 0 {name=l30 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 1520 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Vdsat6 under Vout,min - 40 mV at ss_cold, gm6 21 mS at tt} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6N l=0.3u w=616.9u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matches M6P} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M7P l=0.5u w=962.24u ng=97 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 630 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1.0 mA by the slew rule, PMOS unit density less 4% for CLM} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M7N l=0.5u w=962.24u ng=97 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 630 0 1 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches M7P} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RCP w=4.14e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l45 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 0 1030 0 0 {name=l46 sig_type=std_logic lab=zerop}
T {Rc 48 Ohm = 1/gm6 at tt} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CCP model=cap_cmim w=20.82e-6 l=20.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l47 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 400 1030 0 0 {name=l48 sig_type=std_logic lab=outp}
T {Cc 0.65 pF, with Cgd6 0.25 pF gives 0.9 pF} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RCN w=4.14e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l49 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 800 1030 0 0 {name=l50 sig_type=std_logic lab=zeron}
T {matches RCP} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CCN model=cap_cmim w=20.82e-6 l=20.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l51 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 1200 1030 0 0 {name=l52 sig_type=std_logic lab=outn}
T {matches CCP} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MC1 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l101 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1600 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1630 0 1 {name=l103 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 20 1600 0 1 {name=l104 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MC2 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l105 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 1600 0 0 {name=l106 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 1630 0 1 {name=l107 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 520 1600 0 1 {name=l108 sig_type=std_logic lab=tail}
