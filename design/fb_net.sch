v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_net: feedback network, Rf in parallel with Cf} -400 -220 0 0 0.4 0.4 {}
N -400 -100 -200 -100 {lab=b}
N -200 -100 0 -100 {lab=b}
N 0 -100 200 -100 {lab=b}
N 200 -100 400 -100 {lab=b}
N 400 -100 600 -100 {lab=b}
N 600 -100 800 -100 {lab=b}
N 0 100 200 100 {lab=a}
N 200 100 400 100 {lab=a}
N 400 100 600 100 {lab=a}
N 600 100 800 100 {lab=a}
N 800 100 1000 100 {lab=a}
N 1000 100 1200 100 {lab=a}
N -400 200 -200 200 {lab=vss}
N -200 200 1000 200 {lab=vss}
N -200 -100 -200 -30 {lab=b}
N -200 30 -200 200 {lab=vss}
N 0 -100 0 -30 {lab=b}
N 0 30 0 100 {lab=a}
N 200 -100 200 -30 {lab=b}
N 200 30 200 100 {lab=a}
N 400 -100 400 -30 {lab=b}
N 400 30 400 100 {lab=a}
N 600 -100 600 -30 {lab=b}
N 600 30 600 100 {lab=a}
N 800 -100 800 -30 {lab=b}
N 800 30 800 100 {lab=a}
N 1000 100 1000 120 {lab=a}
N 1000 180 1000 200 {lab=vss}
C {iopin.sym} 1200 100 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -100 0 1 {name=p2 lab=b}
C {iopin.sym} -400 200 0 1 {name=p3 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
T {input end of
the feedback wire} -185 45 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {output end of
the feedback wire} 1090 125 0 0 0.2 0.2 {}
