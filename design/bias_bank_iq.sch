v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_bank_iq: power-down inverter, IBIAS switches, nbias and one pbias leg a channel} -600 -540 0 0 0.4 0.4 {}
N -600 -420 420 -420 {lab=vdd}
N 420 -420 1060 -420 {lab=vdd}
N 1060 -420 1460 -420 {lab=vdd}
N -600 340 -280 340 {lab=vss}
N -280 340 60 340 {lab=vss}
N 60 340 420 340 {lab=vss}
N 420 340 660 340 {lab=vss}
N -600 -240 420 -240 {lab=ibias}
N 420 -240 660 -240 {lab=ibias}
N -600 70 -360 70 {lab=pd_a}
N -360 -120 -320 -120 {lab=pd_a}
N -360 0 -320 0 {lab=pd_a}
N -360 140 -320 140 {lab=pd_a}
N -360 260 -320 260 {lab=pd_a}
N -360 -120 -360 0 {lab=pd_a}
N -360 0 -360 70 {lab=pd_a}
N -360 70 -360 140 {lab=pd_a}
N -360 140 -360 260 {lab=pd_a}
N -280 -120 -280 -150 {lab=vdd}
N -280 -150 -280 -180 {lab=vdd}
N -280 -90 -280 -60 {lab=inv_mid}
N -280 -60 -280 -30 {lab=inv_mid}
N -280 0 -200 0 {lab=vdd}
N -280 30 -280 70 {lab=pdn}
N -280 70 -280 110 {lab=pdn}
N -280 140 -200 140 {lab=vss}
N -280 170 -280 200 {lab=inv_low}
N -280 200 -280 230 {lab=inv_low}
N -280 260 -280 290 {lab=vss}
N -280 290 -280 340 {lab=vss}
N -280 70 60 70 {lab=pdn}
N 60 70 160 70 {lab=pdn}
N 60 130 60 340 {lab=vss}
N 420 -330 420 -360 {lab=vdd}
N 420 -360 420 -420 {lab=vdd}
N 420 -300 420 -240 {lab=ibias}
N 420 -240 420 -210 {lab=ibias}
N 660 -240 660 -210 {lab=ibias}
N 420 -180 500 -180 {lab=vss}
N 660 -180 740 -180 {lab=vdd}
N 420 -150 420 -120 {lab=ibias_mid}
N 420 -120 420 -90 {lab=ibias_mid}
N 660 -150 660 -120 {lab=ibias_mid}
N 660 -120 660 -90 {lab=ibias_mid}
N 420 -120 540 -120 {lab=ibias_mid}
N 540 -120 660 -120 {lab=ibias_mid}
N 420 -60 500 -60 {lab=vss}
N 660 -60 740 -60 {lab=vdd}
N 420 -30 420 0 {lab=nbias}
N 660 -30 660 0 {lab=nbias}
N 420 0 660 0 {lab=nbias}
N 420 0 420 100 {lab=nbias}
N 420 100 420 130 {lab=nbias}
N 380 160 340 160 {lab=nbias}
N 340 160 340 100 {lab=nbias}
N 340 100 420 100 {lab=nbias}
N 420 160 420 190 {lab=vss}
N 420 190 420 340 {lab=vss}
N 660 0 660 130 {lab=nbias}
N 660 160 660 190 {lab=vss}
N 660 190 660 340 {lab=vss}
N 660 0 820 0 {lab=nbias}
N 820 0 960 0 {lab=nbias}
N 960 0 960 160 {lab=nbias}
N 960 160 1020 160 {lab=nbias}
N 960 160 960 260 {lab=nbias}
N 960 260 1960 260 {lab=nbias}
N 1960 260 2800 260 {lab=nbias}
N 1060 160 1060 190 {lab=vss}
N 1060 190 1060 220 {lab=vss}
N 1060 130 1060 40 {lab=leg_i}
N 1060 40 1060 -30 {lab=leg_i}
N 1060 -60 1140 -60 {lab=vss}
N 1060 40 1180 40 {lab=leg_i}
N 1180 40 1300 40 {lab=leg_i}
N 1300 100 1300 130 {lab=vss}
N 1060 -300 1060 -330 {lab=vdd}
N 1060 -330 1060 -420 {lab=vdd}
N 1060 -270 1060 -210 {lab=pbias_i}
N 1060 -210 1060 -90 {lab=pbias_i}
N 1020 -300 980 -300 {lab=pbias_i}
N 980 -300 980 -210 {lab=pbias_i}
N 980 -210 1060 -210 {lab=pbias_i}
N 1460 -300 1460 -330 {lab=vdd}
N 1460 -330 1460 -420 {lab=vdd}
N 1460 -270 1460 -210 {lab=pbias_i}
N 1060 -210 1460 -210 {lab=pbias_i}
N 1460 -210 1800 -210 {lab=pbias_i}
N 1460 -420 2060 -420 {lab=vdd}
N 2060 -420 2460 -420 {lab=vdd}
N 1960 160 2020 160 {lab=nbias}
N 1960 160 1960 260 {lab=nbias}
N 2060 160 2060 190 {lab=vss}
N 2060 190 2060 220 {lab=vss}
N 2060 130 2060 40 {lab=leg_q}
N 2060 40 2060 -30 {lab=leg_q}
N 2060 -60 2140 -60 {lab=vss}
N 2060 40 2180 40 {lab=leg_q}
N 2180 40 2300 40 {lab=leg_q}
N 2300 100 2300 130 {lab=vss}
N 2060 -300 2060 -330 {lab=vdd}
N 2060 -330 2060 -420 {lab=vdd}
N 2060 -270 2060 -210 {lab=pbias_q}
N 2060 -210 2060 -90 {lab=pbias_q}
N 2020 -300 1980 -300 {lab=pbias_q}
N 1980 -300 1980 -210 {lab=pbias_q}
N 1980 -210 2060 -210 {lab=pbias_q}
N 2460 -300 2460 -330 {lab=vdd}
N 2460 -330 2460 -420 {lab=vdd}
N 2460 -270 2460 -210 {lab=pbias_q}
N 2060 -210 2460 -210 {lab=pbias_q}
N 2460 -210 2800 -210 {lab=pbias_q}
C {iopin.sym} -600 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 340 0 1 {name=p2 lab=vss}
C {iopin.sym} -600 -240 0 1 {name=p3 lab=ibias}
C {ipin.sym} -600 70 0 0 {name=p4 lab=pd_a}
C {opin.sym} 1800 -210 0 0 {name=p5 lab=pbias_i}
C {opin.sym} 2800 -210 0 0 {name=p6 lab=pbias_q}
C {opin.sym} 2800 260 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -120 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l1 lab=vdd}
T {stacked inverter, two off
devices in either state} -150 -145 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -60 0 1 {name=l2 lab=inv_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 0 0 1 {name=l3 lab=vdd}
T {stacked inverter pull-up} -150 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 140 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 140 0 1 {name=l4 lab=vss}
T {stacked inverter pull-down} -150 115 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 200 0 1 {name=l5 lab=inv_low}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 260 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked inverter pull-down} -150 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 100 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
T {pdn wire to seven
gates across both legs} 80 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 70 0 1 {name=l6 lab=pdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l7 lab=pdn}
T {parks ibias at VDD so the
generator delivers nothing} 530 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l8 lab=pdn}
C {lab_pin.sym} 500 -180 0 1 {name=l9 lab=vss}
T {IBIAS switch, two gates
in series hold VDD in PD} 330 -205 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=M14 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l10 lab=pd_a}
C {lab_pin.sym} 740 -180 0 1 {name=l11 lab=vdd}
T {PMOS half, the NMOS alone
drops out at ss_cold} 790 -205 0 0 0.2 0.2 {}
C {lab_wire.sym} 540 -120 0 0 {name=l12 lab=ibias_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l13 lab=pdn}
C {lab_pin.sym} 500 -60 0 1 {name=l14 lab=vss}
T {second IBIAS switch} 330 -85 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=M15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l15 lab=pd_a}
C {lab_pin.sym} 740 -60 0 1 {name=l16 lab=vdd}
T {second IBIAS switch,
PMOS half} 790 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias diode, NMOS unit at 10 uA,
2 legs and 4 OTA loads on its gate} 330 135 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 160 0 0 {name=l17 lab=pd_a}
T {nbias clamp to VSS in PD} 770 135 0 0 0.2 0.2 {}
C {lab_wire.sym} 820 0 0 0 {name=l24 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M10I l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 220 0 1 {name=l18 lab=vss}
T {pbias_i feed, 4 units
for 40 uA} 1160 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 0 {name=M11I l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=l19 lab=pdn}
C {lab_pin.sym} 1140 -60 0 1 {name=l20 lab=vss}
T {leg series switch, NMOS since
pbias falls to 0.6 V at ss_cold} 1190 -85 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 40 0 0 {name=l21 lab=leg_i}
C {sg13g2_pr/cap_cpara.sym} 1300 70 0 0 {name=C2I model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l22 lab=vss}
T {leg wire} 1390 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M12I l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias_i diode, 4 PMOS units at
40 uA to slew one channel's 10 pF} 1160 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -300 0 0 {name=M13I l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 0 {name=l23 lab=pdn}
T {pbias_i clamp to VDD in PD} 1560 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 160 0 0 {name=M10Q l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 220 0 1 {name=l25 lab=vss}
T {pbias_q feed, matches M10I} 2160 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -60 0 0 {name=M11Q l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -60 0 0 {name=l26 lab=pdn}
C {lab_pin.sym} 2140 -60 0 1 {name=l27 lab=vss}
T {matches M11I} 2190 -85 0 0 0.2 0.2 {}
C {lab_wire.sym} 2180 40 0 0 {name=l28 lab=leg_q}
C {sg13g2_pr/cap_cpara.sym} 2300 70 0 0 {name=C2Q model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 130 0 1 {name=l29 lab=vss}
T {leg wire} 2390 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -300 0 0 {name=M12Q l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias_q diode, matches M12I; one
leg for both would take 600 ns} 2160 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -300 0 0 {name=M13Q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -300 0 0 {name=l30 lab=pdn}
T {pbias_q clamp to VDD in PD} 2560 -325 0 0 0.2 0.2 {}
