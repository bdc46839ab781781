ALMA-TIA pair ac bench: output CM and offset of each channel, image rejection and crosstalk at 1 MHz
.include ../netlist/tia_iq_core.spice
.include parts/mixer_bias_iq.spice
.include parts/nodeset_pair.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias pd_a preset hold
+ step1 step2 step3 tia_iq_core

iini mixn_i mixp_i dc 0 ac 1
iinq mixn_q mixp_q dc 0 ac 0

.control
set num_threads=1

* operating point with no input current
op
let out_cm_i = (v(outp_i)+v(outn_i))/2
let out_cm_q = (v(outp_q)+v(outn_q))/2
let vos_i_mv = (v(outp_i)-v(outn_i))*1000
let vos_q_mv = (v(outp_q)-v(outn_q))*1000
echo "out_cm_i_v = $&out_cm_i"
echo "out_cm_q_v = $&out_cm_q"
echo "vos_i_mv = $&vos_i_mv"
echo "vos_q_mv = $&vos_q_mv"
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"

* I driven, then Q driven
ac lin 1 1meg 1meg
let zi = v(outp_i)-v(outn_i)
let leak_q = v(outp_q)-v(outn_q)
let zt_i_kohm = mag(zi)/1000
echo "zt_i_kohm = $&zt_i_kohm"
wrdata pair_ac_i.txt zi leak_q

alter iini acmag=0
alter iinq acmag=1
ac lin 1 1meg 1meg
let zq = v(outp_q)-v(outn_q)
let leak_i = v(outp_i)-v(outn_i)
let zt_q_kohm = mag(zq)/1000
echo "zt_q_kohm = $&zt_q_kohm"
wrdata pair_ac_q.txt zq leak_i
rusage time
.endc
.end
