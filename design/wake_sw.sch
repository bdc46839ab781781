v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake_sw: output short and preset pull-downs} -700 -480 0 0 0.4 0.4 {}
N -700 -180 -300 -180 {lab=outp}
N -300 -180 0 -180 {lab=outp}
N 0 -180 0 -150 {lab=outp}
N -300 -180 -300 30 {lab=outp}
N 0 -90 0 -60 {lab=outn}
N 0 -60 300 -60 {lab=outn}
N 300 -60 800 -60 {lab=outn}
N 300 -60 300 30 {lab=outn}
N -700 -300 -500 -300 {lab=hold}
N -500 -300 100 -300 {lab=hold}
N 100 -300 100 -120 {lab=hold}
N 100 -120 40 -120 {lab=hold}
N -500 -240 -500 -220 {lab=vss}
N 0 -120 -80 -120 {lab=vss}
N -700 60 -500 60 {lab=preset}
N -500 60 -340 60 {lab=preset}
N -500 120 -500 200 {lab=vss}
N -300 60 -300 90 {lab=vss}
N -300 90 -300 200 {lab=vss}
N 300 60 300 90 {lab=vss}
N 300 90 300 200 {lab=vss}
N 540 60 540 90 {lab=vss}
N 540 90 540 200 {lab=vss}
N 540 30 540 0 {lab=cmc}
N 540 0 800 0 {lab=cmc}
N -700 200 -500 200 {lab=vss}
N -500 200 -300 200 {lab=vss}
N -300 200 300 200 {lab=vss}
N 300 200 540 200 {lab=vss}
C {iopin.sym} -700 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 -180 0 1 {name=p3 lab=outp}
C {iopin.sym} 800 -60 0 0 {name=p4 lab=outn}
C {iopin.sym} 800 0 0 0 {name=p5 lab=cmc}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=hold}
C {ipin.sym} -700 60 0 0 {name=p7 lab=preset}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -120 0 1 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -120 0 0 {name=l1 lab=vss}
T {output short, 80u gives 21 ohm
tt and 70 ohm ss_cold at 0.4 V} 120 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 -270 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -500 -220 0 1 {name=l2 lab=vss}
T {hold wire from
the sequencer} -515 -265 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 60 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outp pull-down, beats 1 mA
of M7 within tens of mV} -290 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 1 {name=M4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 60 0 1 {name=l3 lab=preset}
T {outn pull-down,
matches M3} 290 105 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 90 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {preset wire from
the sequencer} -515 75 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 60 0 0 {name=l4 lab=preset}
T {cmc clamp, sinks the
CMFB diode feed} 550 105 0 0 0.2 0.2 {}
