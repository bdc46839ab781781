v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 80 0 1 {name=p2 lab=vss}
C {ipin.sym} -1100 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -1100 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -1100 -300 0 1 {name=p5 lab=outp}
C {opin.sym} 1100 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -1100 -40 0 0 {name=p7 lab=pbias}
C {ipin.sym} -1100 0 0 0 {name=p8 lab=nbias}
C {ipin.sym} -1100 40 0 0 {name=p9 lab=cmc}
N -1100 -560 900 -560 {lab=vdd}
N -1100 80 900 80 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -480 0 0 {name=M5 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -480 0 0 {name=l1 sig_type=std_logic lab=pbias}
N 0 -560 0 -520 {lab=vdd}
N 0 -520 0 -510 {lab=vdd}
N 0 -480 10 -480 {lab=vdd}
N 10 -480 10 -520 {lab=vdd}
N 10 -520 0 -520 {lab=vdd}
N 0 -450 0 -400 {lab=tail}
T {tail 90 uA, PMOS unit density} 11 -432 0 0 0.2 0.2 {}
N -480 -400 480 -400 {lab=tail}
C {lab_wire.sym} -80 -400 0 0 {name=l2 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -320 0 0 {name=M1 l=0.5u w=270u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -320 0 0 {name=l3 sig_type=std_logic lab=inp}
N -200 -400 -200 -360 {lab=tail}
N -200 -360 -200 -350 {lab=tail}
N -200 -320 -190 -320 {lab=tail}
N -190 -320 -190 -360 {lab=tail}
N -190 -360 -200 -360 {lab=tail}
N -200 -290 -200 -160 {lab=stage1p}
T {gm1 1.07 mS for fu 190 MHz,
own n-well on tail} -189 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -320 0 1 {name=M2 l=0.5u w=270u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -320 0 1 {name=l4 sig_type=std_logic lab=inn}
N 200 -400 200 -360 {lab=tail}
N 200 -360 200 -350 {lab=tail}
N 200 -320 190 -320 {lab=tail}
N 190 -320 190 -360 {lab=tail}
N 190 -360 200 -360 {lab=tail}
N 200 -290 200 -160 {lab=stage1n}
T {matches M1} 189 -275 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -320 0 0 {name=MC1 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -320 0 0 {name=l5 sig_type=std_logic lab=pbias}
N -480 -400 -480 -360 {lab=tail}
N -480 -360 -480 -350 {lab=tail}
N -480 -320 -470 -320 {lab=tail}
N -470 -320 -470 -360 {lab=tail}
N -470 -360 -480 -360 {lab=tail}
N -480 -290 -480 -160 {lab=stage1p}
T {tail clamp, same density as M5,
off while M5 is in saturation,
takes the tail current when the
inputs reach the rail} -469 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 1 {name=MC2 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -320 0 1 {name=l6 sig_type=std_logic lab=pbias}
N 480 -400 480 -360 {lab=tail}
N 480 -360 480 -350 {lab=tail}
N 480 -320 470 -320 {lab=tail}
N 470 -320 470 -360 {lab=tail}
N 470 -360 480 -360 {lab=tail}
N 480 -290 480 -160 {lab=stage1n}
T {matches MC1} 469 -275 0 1 0.2 0.2 {}
N -860 -160 -700 -160 {lab=stage1p}
N -700 -160 -480 -160 {lab=stage1p}
N -480 -160 -200 -160 {lab=stage1p}
C {lab_wire.sym} -260 -160 0 0 {name=l7 sig_type=std_logic lab=stage1p}
N 860 -160 700 -160 {lab=stage1n}
N 700 -160 480 -160 {lab=stage1n}
N 480 -160 200 -160 {lab=stage1n}
C {lab_wire.sym} 330 -160 0 0 {name=l8 sig_type=std_logic lab=stage1n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -60 0 0 {name=M3 l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -60 0 0 {name=l9 sig_type=std_logic lab=nbias}
N -200 -160 -200 -90 {lab=stage1p}
N -200 -30 -200 -20 {lab=vss}
N -200 -20 -200 80 {lab=vss}
N -200 -60 -190 -60 {lab=vss}
N -190 -60 -190 -20 {lab=vss}
N -190 -20 -200 -20 {lab=vss}
T {fixed load 18 uA, 40% of I5/2,
small so a starved pair
cannot balance it} -189 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 1 {name=M4 l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -60 0 1 {name=l10 sig_type=std_logic lab=nbias}
N 200 -160 200 -90 {lab=stage1n}
N 200 -30 200 -20 {lab=vss}
N 200 -20 200 80 {lab=vss}
N 200 -60 190 -60 {lab=vss}
N 190 -60 190 -20 {lab=vss}
N 190 -20 200 -20 {lab=vss}
T {matches M3} 189 -15 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -60 0 0 {name=M3C l=1u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -60 0 0 {name=l11 sig_type=std_logic lab=cmc}
N -480 -160 -480 -90 {lab=stage1p}
N -480 -30 -480 -20 {lab=vss}
N -480 -20 -480 80 {lab=vss}
N -480 -60 -470 -60 {lab=vss}
N -470 -60 -470 -20 {lab=vss}
N -470 -20 -480 -20 {lab=vss}
T {CMFB load 27 uA at balance,
NMOS unit density} -469 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 1 {name=M4C l=1u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -60 0 1 {name=l12 sig_type=std_logic lab=cmc}
N 480 -160 480 -90 {lab=stage1n}
N 480 -30 480 -20 {lab=vss}
N 480 -20 480 80 {lab=vss}
N 480 -60 470 -60 {lab=vss}
N 470 -60 470 -20 {lab=vss}
N 470 -20 480 -20 {lab=vss}
T {matches M3C} 469 -15 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -480 0 1 {name=M7P l=0.5u w=962.24u ng=97 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -860 -480 0 1 {name=l13 sig_type=std_logic lab=pbias}
N -900 -560 -900 -520 {lab=vdd}
N -900 -520 -900 -510 {lab=vdd}
N -900 -480 -910 -480 {lab=vdd}
N -910 -480 -910 -520 {lab=vdd}
N -910 -520 -900 -520 {lab=vdd}
T {1.0 mA by the slew rule, PMOS unit
density less 4% for CLM} -911 -432 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -160 0 1 {name=M6P l=0.3u w=616.9u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
N -900 -130 -900 -120 {lab=vss}
N -900 -120 -900 80 {lab=vss}
N -900 -160 -910 -160 {lab=vss}
N -910 -160 -910 -120 {lab=vss}
N -910 -120 -900 -120 {lab=vss}
T {Vdsat6 under Vout,min - 40 mV
at ss_cold, gm6 21 mS at tt} -911 -115 0 1 0.2 0.2 {}
N -900 -450 -900 -380 {lab=outp}
N -900 -380 -900 -300 {lab=outp}
N -900 -300 -900 -190 {lab=outp}
N -1100 -300 -900 -300 {lab=outp}
N -700 -160 -700 -180 {lab=stage1p}
C {sg13g2_pr/rppd.sym} -700 -210 2 0 {name=RCP w=4.14e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rc 48 Ohm = 1/gm6 at tt} -670 -230 0 0 0.2 0.2 {}
N -700 -240 -700 -280 {lab=zerop}
C {lab_pin.sym} -700 -260 0 1 {name=l14 sig_type=std_logic lab=zerop}
C {sg13g2_pr/cap_cmim.sym} -700 -310 2 0 {name=CCP model=cap_cmim w=20.82e-6 l=20.82e-6 m=1 spiceprefix=X}
T {Cc 0.65 pF, with Cgd6 0.25 pF
gives 0.9 pF} -670 -300 0 0 0.2 0.2 {}
N -700 -340 -700 -380 {lab=outp}
N -700 -380 -900 -380 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -480 0 0 {name=M7N l=0.5u w=962.24u ng=97 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -480 0 0 {name=l15 sig_type=std_logic lab=pbias}
N 900 -560 900 -520 {lab=vdd}
N 900 -520 900 -510 {lab=vdd}
N 900 -480 910 -480 {lab=vdd}
N 910 -480 910 -520 {lab=vdd}
N 910 -520 900 -520 {lab=vdd}
T {matches M7P} 911 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -160 0 0 {name=M6N l=0.3u w=616.9u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -130 900 -120 {lab=vss}
N 900 -120 900 80 {lab=vss}
N 900 -160 910 -160 {lab=vss}
N 910 -160 910 -120 {lab=vss}
N 910 -120 900 -120 {lab=vss}
T {matches M6P} 911 -115 0 0 0.2 0.2 {}
N 900 -450 900 -380 {lab=outn}
N 900 -380 900 -300 {lab=outn}
N 900 -300 900 -190 {lab=outn}
N 1100 -300 900 -300 {lab=outn}
N 700 -160 700 -180 {lab=stage1n}
C {sg13g2_pr/rppd.sym} 700 -210 2 1 {name=RCN w=4.14e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RCP} 670 -230 0 1 0.2 0.2 {}
N 700 -240 700 -280 {lab=zeron}
C {lab_pin.sym} 700 -260 0 0 {name=l16 sig_type=std_logic lab=zeron}
C {sg13g2_pr/cap_cmim.sym} 700 -310 2 1 {name=CCN model=cap_cmim w=20.82e-6 l=20.82e-6 m=1 spiceprefix=X}
T {matches CCP} 670 -300 0 1 0.2 0.2 {}
N 700 -340 700 -380 {lab=outn}
N 700 -380 900 -380 {lab=outn}
