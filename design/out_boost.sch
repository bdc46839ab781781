v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_boost: current into each output at GAIN 11, switched at the gate} -700 -680 0 0 0.4 0.4 {}
N -700 -560 -320 -560 {lab=vdd}
N -320 -560 0 -560 {lab=vdd}
N 0 -560 320 -560 {lab=vdd}
N 320 -560 700 -560 {lab=vdd}
N -320 -560 -320 -470 {lab=vdd}
N -320 -440 -360 -440 {lab=vdd}
N -320 -410 -320 -300 {lab=outp}
N -700 -300 -500 -300 {lab=outp}
N -500 -300 -320 -300 {lab=outp}
N 320 -560 320 -470 {lab=vdd}
N 320 -440 360 -440 {lab=vdd}
N 320 -410 320 -300 {lab=outn}
N 700 -300 500 -300 {lab=outn}
N 500 -300 320 -300 {lab=outn}
N -280 -440 -140 -440 {lab=gate}
N -140 -440 0 -440 {lab=gate}
N 0 -440 200 -440 {lab=gate}
N 200 -440 280 -440 {lab=gate}
N 0 -560 0 -530 {lab=vdd}
N 0 -470 0 -440 {lab=gate}
N 0 -500 40 -500 {lab=vdd}
N 0 -440 0 -400 {lab=gate}
N -100 -400 0 -400 {lab=gate}
N 0 -400 80 -400 {lab=gate}
N -100 -400 -100 -370 {lab=gate}
N 80 -400 80 -370 {lab=gate}
N -100 -340 -60 -340 {lab=vss}
N 80 -340 40 -340 {lab=vdd}
N -100 -310 -100 -280 {lab=pbias}
N 80 -310 80 -280 {lab=pbias}
N -100 -280 0 -280 {lab=pbias}
N 0 -280 80 -280 {lab=pbias}
N 0 -280 0 -200 {lab=pbias}
N -700 -200 0 -200 {lab=pbias}
N -700 65 -620 65 {lab=step3}
N -620 65 -540 65 {lab=step3}
N -540 20 -540 65 {lab=step3}
N -540 65 -540 110 {lab=step3}
N -500 50 -500 65 {lab=step3_bar}
N -500 65 -500 80 {lab=step3_bar}
N -500 65 -400 65 {lab=step3_bar}
N -500 20 -480 20 {lab=vdd}
N -500 110 -480 110 {lab=vss}
N -500 140 -500 240 {lab=vss}
N -700 240 -500 240 {lab=vss}
N -500 240 700 240 {lab=vss}
C {iopin.sym} -700 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 240 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 -300 0 1 {name=p3 lab=outp}
C {iopin.sym} 700 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -200 0 0 {name=p5 lab=pbias}
C {ipin.sym} -700 65 0 0 {name=p6 lab=step3}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 1 {name=M1P l=0.5u w=297.6u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -440 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -140 -440 0 0 {name=l17 sig_type=std_logic lab=gate}
T {30 of the 97 fingers of M7, same finger:
0.34 mA a side at tt. Supply at GAIN 11
stays under 3.2 mA at tt (3.12 mA), and
IM3 at GAIN 11 under -65 dBc at ff_hot} -640 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=M1N l=0.5u w=297.6u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -440 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {matches M1P} 340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -500 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -500 0 0 {name=l3 sig_type=std_logic lab=step3}
C {lab_pin.sym} 40 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {gate pull-up below GAIN 11, so the
gate never floats; 2u charges both
gates to VDD well within a clock} 60 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -410 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 -380 0 1 {name=l5 sig_type=std_logic lab=vss}
T {gate wire across both outputs} 215 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -340 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -340 0 0 {name=l6 sig_type=std_logic lab=step3}
C {lab_pin.sym} -60 -340 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 1 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -340 0 1 {name=l8 sig_type=std_logic lab=step3_bar}
C {lab_pin.sym} 40 -340 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {pbias to both gates at GAIN 11. pbias
leaves the NMOS little overdrive at ss_cold,
so the 10u PMOS carries the gate charge.
One gate node keeps the switch's noise
and charge common mode} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 -270 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -500 -240 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire to the OTA's outp} -485 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -270 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -240 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wire to the OTA's outn} 515 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 20 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 -10 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 20 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 110 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 110 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 65 0 1 {name=l15 sig_type=std_logic lab=step3_bar}
T {step3 inverter for the PMOS switch,
4u/2u: a sub-ns edge at ss_cold} -460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -620 95 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -620 125 0 1 {name=l16 sig_type=std_logic lab=vss}
T {step3 wire from
the sequencer} -690 140 0 0 0.2 0.2 {}
