v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -660 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 510 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=outp}
C {ipin.sym} -700 -70 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 230 0 0 {name=p5 lab=vcm}
C {ipin.sym} -700 -560 0 0 {name=p6 lab=pbias}
C {opin.sym} 1500 200 0 0 {name=p7 lab=cmc}
N -700 -660 1240 -660 {lab=vdd}
N -700 510 1240 510 {lab=vss}
N -700 -370 -200 -370 {lab=outp}
N -200 -370 60 -370 {lab=outp}
N -200 -370 -200 -350 {lab=outp}
C {sg13g2_pr/rppd.sym} -200 -320 0 1 {name=R3 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3, 50k unit} -160 -332 0 0 0.2 0.2 {}
N -200 -290 -200 -280 {lab=gp}
N -200 -280 -200 -270 {lab=gp}
N -200 -280 60 -280 {lab=gp}
N 60 -280 360 -280 {lab=gp}
C {lab_wire.sym} 300 -280 0 0 {name=l1 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 60 -320 2 1 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 60 -370 60 -350 {lab=outp}
N 60 -290 60 -280 {lab=gp}
T {0.34 pF speed-up across R3,
phase lead for the CM loop} 185 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -240 0 1 {name=R4 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3, keeps the tails
out of triode at ss_cold peaks} -160 -252 0 0 0.2 0.2 {}
N -200 -210 -200 -190 {lab=gp_low}
C {lab_pin.sym} -200 -200 0 1 {name=l2 sig_type=std_logic lab=gp_low}
C {sg13g2_pr/rppd.sym} -200 -160 0 1 {name=R5 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3} -160 -172 0 0 0.2 0.2 {}
N -200 -130 -200 -110 {lab=vss}
N -200 -110 -170 -110 {lab=vss}
C {lab_pin.sym} -170 -110 0 1 {name=l3 sig_type=std_logic lab=vss}
N -700 -70 -200 -70 {lab=outn}
N -200 -70 60 -70 {lab=outn}
N -200 -70 -200 -50 {lab=outn}
C {sg13g2_pr/rppd.sym} -200 -20 0 1 {name=R6 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3, 50k unit} -160 -32 0 0 0.2 0.2 {}
N -200 10 -200 20 {lab=gn}
N -200 20 -200 30 {lab=gn}
N -200 20 60 20 {lab=gn}
N 60 20 220 20 {lab=gn}
C {lab_pin.sym} 220 20 0 1 {name=l4 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 60 -20 2 1 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 60 -70 60 -50 {lab=outn}
N 60 10 60 20 {lab=gn}
T {0.34 pF speed-up across R6} 185 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 60 0 1 {name=R7 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3} -160 48 0 0 0.2 0.2 {}
N -200 90 -200 110 {lab=gn_low}
C {lab_pin.sym} -200 100 0 1 {name=l5 sig_type=std_logic lab=gn_low}
C {sg13g2_pr/rppd.sym} -200 140 0 1 {name=R8 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3} -160 128 0 0 0.2 0.2 {}
N -200 170 -200 190 {lab=vss}
N -200 190 -170 190 {lab=vss}
C {lab_pin.sym} -170 190 0 1 {name=l6 sig_type=std_logic lab=vss}
N -700 230 -200 230 {lab=vcm}
N -200 230 -200 250 {lab=vcm}
C {sg13g2_pr/rppd.sym} -200 280 0 1 {name=R9 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3, loads vcm_ref
with 150k} -160 268 0 0 0.2 0.2 {}
N -200 310 -200 320 {lab=gv}
N -200 320 -200 330 {lab=gv}
N -200 320 220 320 {lab=gv}
C {lab_pin.sym} 220 320 0 1 {name=l7 sig_type=std_logic lab=gv}
C {sg13g2_pr/rppd.sym} -200 360 0 1 {name=R10 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3} -160 348 0 0 0.2 0.2 {}
N -200 390 -200 410 {lab=gv_low}
C {lab_pin.sym} -200 400 0 1 {name=l8 sig_type=std_logic lab=gv_low}
C {sg13g2_pr/rppd.sym} -200 440 0 1 {name=R11 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 2/3} -160 428 0 0 0.2 0.2 {}
N -200 470 -200 510 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -580 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -580 0 0 {name=l9 sig_type=std_logic lab=pbias}
N 400 -660 400 -620 {lab=vdd}
N 400 -620 400 -610 {lab=vdd}
N 400 -580 410 -580 {lab=vdd}
N 410 -580 410 -620 {lab=vdd}
N 410 -620 400 -620 {lab=vdd}
T {split tail, 2 PMOS units,
20 uA} 411 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -580 0 1 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -660 720 -620 {lab=vdd}
N 720 -620 720 -610 {lab=vdd}
N 720 -580 710 -580 {lab=vdd}
N 710 -580 710 -620 {lab=vdd}
N 710 -620 720 -620 {lab=vdd}
T {split tail, 20 uA} 709 -535 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -580 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -660 920 -620 {lab=vdd}
N 920 -620 920 -610 {lab=vdd}
N 920 -580 930 -580 {lab=vdd}
N 930 -580 930 -620 {lab=vdd}
N 930 -620 920 -620 {lab=vdd}
T {split tail, 20 uA} 931 -535 0 0 0.2 0.2 {}
N 760 -580 880 -580 {lab=pbias}
C {lab_wire.sym} 840 -580 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -580 0 1 {name=M3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -580 0 1 {name=l11 sig_type=std_logic lab=pbias}
N 1240 -660 1240 -620 {lab=vdd}
N 1240 -620 1240 -610 {lab=vdd}
N 1240 -580 1230 -580 {lab=vdd}
N 1230 -580 1230 -620 {lab=vdd}
N 1230 -620 1240 -620 {lab=vdd}
T {split tail, 20 uA} 1229 -535 0 1 0.2 0.2 {}
N 400 -550 400 -490 {lab=sa1}
N 400 -490 400 -320 {lab=sa1}
C {lab_pin.sym} 400 -450 0 0 {name=l12 sig_type=std_logic lab=sa1}
N 400 -490 560 -490 {lab=sa1}
N 560 -490 560 -470 {lab=sa1}
C {sg13g2_pr/rppd.sym} 560 -440 0 1 {name=R1 w=0.5e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 30k, range
and CM loop margin} 575 -382 0 0 0.2 0.2 {}
N 560 -410 560 -390 {lab=sa2}
N 560 -390 720 -390 {lab=sa2}
N 720 -550 720 -390 {lab=sa2}
N 720 -390 720 -320 {lab=sa2}
C {lab_pin.sym} 720 -450 0 1 {name=l13 sig_type=std_logic lab=sa2}
N 920 -550 920 -390 {lab=sb2}
N 920 -390 920 -320 {lab=sb2}
C {lab_pin.sym} 920 -450 0 0 {name=l14 sig_type=std_logic lab=sb2}
N 1240 -550 1240 -490 {lab=sb1}
N 1240 -490 1240 -320 {lab=sb1}
C {lab_pin.sym} 1240 -450 0 1 {name=l15 sig_type=std_logic lab=sb1}
N 1240 -490 1080 -490 {lab=sb1}
N 1080 -490 1080 -470 {lab=sb1}
C {sg13g2_pr/rppd.sym} 1080 -440 0 0 {name=R2 w=0.5e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration 30k} 1065 -382 0 1 0.2 0.2 {}
N 1080 -410 1080 -390 {lab=sb2}
N 1080 -390 920 -390 {lab=sb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -280 0 0 {name=M5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -320 400 -310 {lab=sa1}
N 400 -280 420 -280 {lab=vdd}
C {lab_pin.sym} 420 -280 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {pair A, weak inversion, well on
vdd: the body effect lifts the
source on a low output, off cmc
at ff, 1.08 V, 85 C} 411 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -280 0 1 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -320 720 -310 {lab=sa2}
N 720 -280 700 -280 {lab=vdd}
C {lab_pin.sym} 700 -280 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pair A, vcm side, well on vdd} 709 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 0 {name=M8 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -320 920 -310 {lab=sb2}
N 920 -280 940 -280 {lab=vdd}
C {lab_pin.sym} 940 -280 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {pair B, vcm side, well on vdd} 931 -235 0 0 0.2 0.2 {}
N 760 -280 880 -280 {lab=gv}
C {lab_wire.sym} 840 -280 0 0 {name=l16 sig_type=std_logic lab=gv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -280 0 1 {name=M7 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -280 0 1 {name=l17 sig_type=std_logic lab=gn}
N 1240 -320 1240 -310 {lab=sb1}
N 1240 -280 1220 -280 {lab=vdd}
C {lab_pin.sym} 1220 -280 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {pair B, weak inversion,
well on vdd} 1229 -235 0 1 0.2 0.2 {}
N 720 -250 720 -170 {lab=ref}
N 920 -250 920 -170 {lab=ref}
N 720 -170 820 -170 {lab=ref}
N 820 -170 920 -170 {lab=ref}
C {lab_wire.sym} 790 -170 0 0 {name=l18 sig_type=std_logic lab=ref}
N 820 -170 820 250 {lab=ref}
N 820 250 820 310 {lab=ref}
N 400 -250 400 200 {lab=cmc}
N 400 200 400 250 {lab=cmc}
N 400 250 400 310 {lab=cmc}
N 1240 -250 1240 200 {lab=cmc}
N 1240 200 1240 310 {lab=cmc}
N 400 200 1240 200 {lab=cmc}
N 1240 200 1500 200 {lab=cmc}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 340 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 340 340 340 {lab=cmc}
N 340 340 340 250 {lab=cmc}
N 340 250 400 250 {lab=cmc}
N 400 370 400 380 {lab=vss}
N 400 380 400 510 {lab=vss}
N 400 340 410 340 {lab=vss}
N 410 340 410 380 {lab=vss}
N 410 380 400 380 {lab=vss}
T {cmc diode, 10 uA at
NMOS unit density} 411 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 1 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 340 880 340 {lab=ref}
N 880 340 1200 340 {lab=ref}
N 880 340 880 250 {lab=ref}
N 880 250 820 250 {lab=ref}
N 820 370 820 380 {lab=vss}
N 820 380 820 510 {lab=vss}
N 820 340 810 340 {lab=vss}
N 810 340 810 380 {lab=vss}
N 810 380 820 380 {lab=vss}
T {dummy diode, matches
the drain of M5 and M7} 809 385 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=M11 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 370 1240 380 {lab=vss}
N 1240 380 1240 510 {lab=vss}
N 1240 340 1250 340 {lab=vss}
N 1250 340 1250 380 {lab=vss}
N 1250 380 1240 380 {lab=vss}
T {copies 3/4 of the vcm side
into cmc, so the diode sees
4x the relative error current} 1251 385 0 0 0.2 0.2 {}
