v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm_ref_iq: switched VDD/3 divider for two CMFB loads} -300 -500 0 0 0.4 0.4 {}
N -300 -400 20 -400 {lab=vdd}
N -300 400 20 400 {lab=vss}
N 20 400 440 400 {lab=vss}
N 440 400 640 400 {lab=vss}
N -300 -260 -60 -260 {lab=pd_a}
N -60 -320 -20 -320 {lab=pd_a}
N -60 -200 -20 -200 {lab=pd_a}
N -60 -320 -60 -260 {lab=pd_a}
N -60 -260 -60 -200 {lab=pd_a}
N 20 -320 20 -350 {lab=vdd}
N 20 -350 20 -400 {lab=vdd}
N 20 -290 20 -260 {lab=head}
N 20 -260 20 -230 {lab=head}
N 20 -200 100 -200 {lab=vdd}
N 20 -170 20 -140 {lab=top}
N 20 -140 20 -110 {lab=top}
N 20 -50 20 -20 {lab=mid}
N 20 -20 20 10 {lab=mid}
N 20 70 20 110 {lab=vcm}
N 20 110 20 150 {lab=vcm}
N 20 210 20 240 {lab=low}
N 20 240 20 270 {lab=low}
N 20 330 20 400 {lab=vss}
N 20 110 440 110 {lab=vcm}
N 440 110 640 110 {lab=vcm}
N 640 110 800 110 {lab=vcm}
N 440 170 440 400 {lab=vss}
N 640 170 640 400 {lab=vss}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=pd_a}
C {opin.sym} 800 110 0 0 {name=p4 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, short and stacked
to keep PD leakage low} 150 -345 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -260 0 1 {name=l1 lab=head}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -200 0 1 {name=l2 lab=vdd}
T {second header, 10u keeps
the drop near 1 mV} 150 -225 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -140 0 1 {name=l3 lab=top}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {upper leg, 37k unit, all four
units alike for interleaving} 170 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -20 0 1 {name=l4 lab=mid}
C {sg13g2_pr/rppd.sym} 20 40 0 0 {name=R2 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {upper leg, 37k unit} 170 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 180 0 0 {name=R3 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower leg 2 x 37k matches the two 150k
CMFB dividers in parallel for VDD/3} 170 155 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 240 0 1 {name=l5 lab=low}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R4 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower leg, 37k unit} 170 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 140 0 0 {name=C1 model=cap_cmim w=31.55e-6 l=31.55e-6 m=1 spiceprefix=X}
T {filter 1.5p, 25k source
settles 1% in 210 ns ss_cold} 455 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 140 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {vcm wire in
the leaf} 655 175 0 0 0.2 0.2 {}
