v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_boost: switched current into each output at GAIN 11} -700 -680 0 0 0.4 0.4 {}
N -700 -560 -300 -560 {lab=vdd}
N -300 -560 0 -560 {lab=vdd}
N 0 -560 300 -560 {lab=vdd}
N -300 -560 -300 -520 {lab=vdd}
N -300 -520 -300 -510 {lab=vdd}
N -300 -480 -310 -480 {lab=vdd}
N -310 -480 -310 -520 {lab=vdd}
N -310 -520 -300 -520 {lab=vdd}
N -300 -450 -300 -380 {lab=sourcep}
N -300 -380 -300 -330 {lab=sourcep}
N -300 -300 -380 -300 {lab=vdd}
N -300 -270 -300 -140 {lab=outp}
N -700 -140 -500 -140 {lab=outp}
N -500 -140 -300 -140 {lab=outp}
N 300 -560 300 -520 {lab=vdd}
N 300 -520 300 -510 {lab=vdd}
N 300 -480 310 -480 {lab=vdd}
N 310 -480 310 -520 {lab=vdd}
N 310 -520 300 -520 {lab=vdd}
N 300 -450 300 -380 {lab=sourcen}
N 300 -380 300 -330 {lab=sourcen}
N 300 -300 380 -300 {lab=vdd}
N 300 -270 300 -140 {lab=outn}
N 700 -140 500 -140 {lab=outn}
N 500 -140 300 -140 {lab=outn}
N 0 -560 0 -80 {lab=vdd}
N 0 -80 0 -70 {lab=vdd}
N 0 -40 10 -40 {lab=vdd}
N 10 -40 10 -80 {lab=vdd}
N 10 -80 0 -80 {lab=vdd}
N 0 -10 0 20 {lab=step3_bar}
N 0 20 0 50 {lab=step3_bar}
N 0 20 120 20 {lab=step3_bar}
N -700 20 -500 20 {lab=step3}
N -500 20 -80 20 {lab=step3}
N -80 -40 -40 -40 {lab=step3}
N -80 -40 -80 20 {lab=step3}
N -80 20 -80 80 {lab=step3}
N -80 80 -40 80 {lab=step3}
N 0 80 10 80 {lab=vss}
N 10 80 10 120 {lab=vss}
N 10 120 0 120 {lab=vss}
N 0 110 0 120 {lab=vss}
N 0 120 0 200 {lab=vss}
N -700 200 -500 200 {lab=vss}
N -500 200 0 200 {lab=vss}
N -500 80 -500 200 {lab=vss}
C {iopin.sym} -700 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 -140 0 1 {name=p3 lab=outp}
C {iopin.sym} 700 -140 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -300 0 0 {name=p5 lab=pbias}
C {ipin.sym} -700 20 0 0 {name=p6 lab=step3}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -480 0 1 {name=M1P l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -480 0 1 {name=l1 sig_type=std_logic lab=step3_bar}
T {switch at the source, 60u: drops 15 mV
at tt and 18 mV at ss_hot} -311 -435 0 1 0.2 0.2 {}
C {lab_wire.sym} -300 -380 0 1 {name=l2 sig_type=std_logic lab=sourcep}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -300 0 1 {name=M2P l=0.5u w=486.08u ng=49 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -300 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {49 of the 97 fingers of M7: 0.43 mA
at tt, 0.50 mA at ff_hot, where it takes
IM3 at GAIN 11 from -58 to -70 dBc} -311 -255 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 -110 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -500 -80 0 1 {name=l5 sig_type=std_logic lab=vss}
T {wire to the OTA's outp} -485 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -480 0 0 {name=M1N l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -480 0 0 {name=l6 sig_type=std_logic lab=step3_bar}
T {matches M1P} 311 -435 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 -380 0 0 {name=l7 sig_type=std_logic lab=sourcen}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M2N l=0.5u w=486.08u ng=49 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -300 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {matches M2P} 311 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -110 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -80 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire to the OTA's outn} 515 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -40 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l11 sig_type=std_logic lab=step3_bar}
T {step3 inverter, 4u/2u: both switch
gates move in 0.4 ns at ss_cold} 11 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 50 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {step3 wire from
the sequencer} -485 95 0 0 0.2 0.2 {}
