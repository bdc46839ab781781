ALMA-TIA core bench: unity-gain frequency of the OTA with its CMFB and its loads in the macro
.include ../netlist/ota_cmfb.spice
.include ../build/netlist/bias_bank.spice
.include ../build/netlist/vcm_ref.spice
.include ../build/netlist/fb_net.spice

vdd vdd 0 {vdd}
vss vss 0 0

xdut vdd vss inp inn outp outn vcm pbias nbias cmc ota_cmfb

* bias as in tia_core, enabled, from a kit PMOS mirror on VDD
xbias vdd vss ibias vss pbias nbias bias_bank
xvcm vdd vss vss vcm vcm_ref
ibref gref vss 10u
xgref gref gref vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xgout ibias gref vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* Loads as in the macro: 2 pF, and Rf || Cf into the mixer's 500 Ohm and 20 pF,
* whose far end is held at the input common mode for AC.
cloadp outp vss 2p
cloadn outn vss 2p
xfbp outp farn vss vss vss vss fb_net
xfbn outn farp vss vss vss vss fb_net
rmixp farp quiet 500 noisy=0
rmixn farn quiet 500 noisy=0
cmixp farp vss 20p
cmixn farn vss 20p

* The inputs follow the outputs at DC through 1 GOhm and sit on 1 F, so the
* open-loop gain is measured at the operating point of the closed loop.
rdcp outn inp_dc 1g
rdcn outp inn_dc 1g
chold_p inp_dc vss 1
chold_n inn_dc vss 1
vinp inp inp_dc dc 0 ac 0.5
vinn inn inn_dc dc 0 ac 0.5 180
equiet quiet vss inp_dc vss 1

.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm"
ac dec 40 100k 2g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
meas ac fu_hz when gain_db=0 fall=1
let fu_mhz = fu_hz/1e6
let dc_gain = mag(gain[0])
echo "fu_mhz = $&fu_mhz"
echo "gain_100k = $&dc_gain"
rusage time
.endc
.end
