v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_net: feedback network, Rf in parallel with Cf, with switched Rf units for the gain steps} -400 -800 0 0 0.4 0.4 {}
N -400 -640 -300 -640 {lab=step1}
N -300 -580 -300 -560 {lab=vss}
N -400 -520 -200 -520 {lab=step2}
N -200 -460 -200 -440 {lab=vss}
N -400 -400 -100 -400 {lab=step3}
N -100 -340 -100 -320 {lab=vss}
N -400 -200 -200 -200 {lab=b}
N -200 -200 0 -200 {lab=b}
N 0 -200 200 -200 {lab=b}
N 200 -200 400 -200 {lab=b}
N 400 -200 600 -200 {lab=b}
N 600 -200 800 -200 {lab=b}
N 800 -200 1100 -200 {lab=b}
N 1100 -200 1400 -200 {lab=b}
N 1400 -200 1700 -200 {lab=b}
N 1700 -200 2000 -200 {lab=b}
N 2000 -200 2300 -200 {lab=b}
N 2300 -200 2600 -200 {lab=b}
N 2600 -200 2900 -200 {lab=b}
N 2900 -200 3200 -200 {lab=b}
N -200 -200 -200 -130 {lab=b}
N -200 -70 -200 400 {lab=vss}
N 0 -200 0 -30 {lab=b}
N 0 30 0 200 {lab=a}
N 200 -200 200 -30 {lab=b}
N 200 30 200 200 {lab=a}
N 400 -200 400 -30 {lab=b}
N 400 30 400 200 {lab=a}
N 600 -200 600 -30 {lab=b}
N 600 30 600 200 {lab=a}
N 800 -200 800 -30 {lab=b}
N 800 30 800 200 {lab=a}
N 1100 -200 1100 -140 {lab=b}
N 1100 -110 1140 -110 {lab=vss}
N 1100 -80 1100 0 {lab=#net1}
N 1100 60 1100 200 {lab=a}
N 1400 -200 1400 -140 {lab=b}
N 1400 -110 1440 -110 {lab=vss}
N 1400 -80 1400 0 {lab=#net2}
N 1400 60 1400 200 {lab=a}
N 1700 -200 1700 -140 {lab=b}
N 1700 -110 1740 -110 {lab=vss}
N 1700 -80 1700 0 {lab=#net3}
N 1700 60 1700 200 {lab=a}
N 2000 -200 2000 -140 {lab=b}
N 2000 -110 2040 -110 {lab=vss}
N 2000 -80 2000 0 {lab=#net4}
N 2000 60 2000 200 {lab=a}
N 2300 -200 2300 -140 {lab=b}
N 2300 -110 2340 -110 {lab=vss}
N 2300 -80 2300 0 {lab=#net5}
N 2300 60 2300 200 {lab=a}
N 2600 -200 2600 -140 {lab=b}
N 2600 -110 2640 -110 {lab=vss}
N 2600 -80 2600 0 {lab=#net6}
N 2600 60 2600 200 {lab=a}
N 2900 -200 2900 -140 {lab=b}
N 2900 -110 2940 -110 {lab=vss}
N 2900 -80 2900 0 {lab=#net7}
N 2900 60 2900 200 {lab=a}
N 3200 -200 3200 -140 {lab=b}
N 3200 -110 3240 -110 {lab=vss}
N 3200 -80 3200 0 {lab=#net8}
N 3200 0 3500 0 {lab=#net8}
N 3500 0 3800 0 {lab=#net8}
N 3800 0 4100 0 {lab=#net8}
N 4100 0 4300 0 {lab=#net8}
N 3200 60 3200 200 {lab=a}
N 3500 60 3500 200 {lab=a}
N 3800 60 3800 200 {lab=a}
N 4100 60 4100 200 {lab=a}
N 0 200 200 200 {lab=a}
N 200 200 400 200 {lab=a}
N 400 200 600 200 {lab=a}
N 600 200 800 200 {lab=a}
N 800 200 1100 200 {lab=a}
N 1100 200 1400 200 {lab=a}
N 1400 200 1700 200 {lab=a}
N 1700 200 2000 200 {lab=a}
N 2000 200 2300 200 {lab=a}
N 2300 200 2600 200 {lab=a}
N 2600 200 2900 200 {lab=a}
N 2900 200 3200 200 {lab=a}
N 3200 200 3500 200 {lab=a}
N 3500 200 3800 200 {lab=a}
N 3800 200 4100 200 {lab=a}
N 4100 200 4300 200 {lab=a}
N 4300 200 4500 200 {lab=a}
N 4300 200 4300 240 {lab=a}
N 4300 60 4300 200 {lab=a}
N 4300 300 4300 400 {lab=vss}
N -400 400 -200 400 {lab=vss}
N -200 400 4300 400 {lab=vss}
C {iopin.sym} 4500 200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -200 0 1 {name=p2 lab=b}
C {iopin.sym} -400 400 0 1 {name=p3 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=step1}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=step2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=step3}
C {sg13g2_pr/cap_cpara.sym} -300 -610 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 -560 0 1 {name=l1 lab=vss}
T {step1 wire from
the sequencer} -285 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -490 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 -440 0 1 {name=l2 lab=vss}
T {step2 wire from
the sequencer} -185 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 -370 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 -320 0 1 {name=l3 lab=vss}
T {step3 wire from
the sequencer} -85 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -100 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {input end of
the feedback wire} -185 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {Cf quarter 2p, bottom
plate on the output side} 15 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {Cf quarter 2p, bottom
plate on the output side} 215 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {Cf quarter 2p, bottom
plate on the output side} 415 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {Cf quarter 2p, bottom
plate on the output side} 615 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 2 1 {name=R1 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf 2.56k, trimmed so Zt is 5.0k at tt,
w 2u keeps 1/f noise and nonlinearity low} 815 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -110 2 1 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 0 {name=l4 lab=step1}
C {lab_pin.sym} 1140 -110 0 1 {name=l5 lab=vss}
T {switch at the input end, 120u:
16 ohm tt, 58 ohm ss_cold, 2% of a unit} 1115 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 30 2 1 {name=R2 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1, so the
steps come from matched units} 1115 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -110 2 1 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -110 0 0 {name=l6 lab=step2}
C {lab_pin.sym} 1440 -110 0 1 {name=l7 lab=vss}
T {as M1, one switch
per unit} 1415 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 30 2 1 {name=R3 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1} 1415 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -110 2 1 {name=M3 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -110 0 0 {name=l8 lab=step2}
C {lab_pin.sym} 1740 -110 0 1 {name=l9 lab=vss}
T {as M1} 1715 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 30 2 1 {name=R4 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1} 1715 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -110 2 1 {name=M4 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -110 0 0 {name=l10 lab=step3}
C {lab_pin.sym} 2040 -110 0 1 {name=l11 lab=vss}
T {as M1} 2015 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 30 2 1 {name=R5 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1} 2015 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -110 2 1 {name=M5 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -110 0 0 {name=l12 lab=step3}
C {lab_pin.sym} 2340 -110 0 1 {name=l13 lab=vss}
T {as M1} 2315 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 30 2 1 {name=R6 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1} 2315 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -110 2 1 {name=M6 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -110 0 0 {name=l14 lab=step3}
C {lab_pin.sym} 2640 -110 0 1 {name=l15 lab=vss}
T {as M1} 2615 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 30 2 1 {name=R7 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1} 2615 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -110 2 1 {name=M7 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -110 0 0 {name=l16 lab=step3}
C {lab_pin.sym} 2940 -110 0 1 {name=l17 lab=vss}
T {as M1} 2915 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 30 2 1 {name=R8 w=2e-6 l=19.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf unit as R1} 2915 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -110 2 1 {name=M8 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -110 0 0 {name=l18 lab=step3}
C {lab_pin.sym} 3240 -110 0 1 {name=l19 lab=vss}
T {Cf switch, 160u: 43 ohm ss_cold
puts the zero with 8p at 420 MHz} 3215 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 30 0 0 {name=C7 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {step-11 Cf quarter 2p, 8p lifts
the DM margin 46 to 53 deg ff_hot} 3215 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 30 0 0 {name=C8 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {as C7} 3515 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 30 0 0 {name=C9 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {as C7} 3815 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4100 30 0 0 {name=C10 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {as C7} 4115 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 270 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {output end of
the feedback wire} 4315 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4300 30 2 1 {name=R9 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1M keeps the step-11 Cf plate at the output's
DC level while M8 is off. Leakage alone left
the operating point unsolved at ss_cold.
Costs 0.002 to 0.004 dB at GAIN 11} 4315 75 0 0 0.2 0.2 {}
