* pair bench surroundings: supply, one bias generator, a mixer model and loads for each channel

vdd vdd 0 {vdd}
vss vss 0 0

* bias generator, a kit PMOS mirror on VDD
ibref gref vss 10u
xgref gref gref vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xgout ibias gref vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* I mixer, a Norton current between mixp_i and mixn_i with 1 kOhm and 20 pF per side
rmixi mixp_i mixn_i 1k noisy=0
cmixpi mixp_i vss 20p
cmixni mixn_i vss 20p
vsensepi mixp_i inp_i 0
vsenseni mixn_i inn_i 0

* Q mixer
rmixq mixp_q mixn_q 1k noisy=0
cmixpq mixp_q vss 20p
cmixnq mixn_q vss 20p
vsensepq mixp_q inp_q 0
vsensenq mixn_q inn_q 0

* next stages
cloadpi outp_i vss 2p
cloadni outn_i vss 2p
cloadpq outp_q vss 2p
cloadnq outn_q vss 2p
