ALMA-TIA pair overload bench: one channel driven far past full scale while the other carries a tone
.include ../netlist/tia_iq_core.spice
.include parts/mixer_bias_iq.spice
.include parts/nodeset_pair.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias pd_a preset hold
+ step1 step2 step3 tia_iq_core

idci mixn_i mixp_i dc 40u
idcq mixn_q mixp_q dc 40u

* The tone goes to Q and the pulse to I with tone_q = 1, the other way round with
* tone_q = 0. The pulse is 100 ns wide at half height, from 1 us, and only with pulse = 1.
.param tone_q=1 tone=40u pulse=0
itonei mixn_i mixp_i dc 0 ac {1-tone_q} sin(0 {(1-tone_q)*tone} 1meg)
itoneq mixn_q mixp_q dc 0 ac {tone_q} sin(0 {tone_q*tone} 1meg)
ipulsei mixn_i mixp_i pulse(0 {pulse*tone_q*800u} 0.9995u 1n 1n 99n 10u)
ipulseq mixn_q mixp_q pulse(0 {pulse*(1-tone_q)*800u} 0.9995u 1n 1n 99n 10u)

.options method=gear reltol=1e-4

.control
set num_threads=1

* pulse into I and tone on Q, then the roles swapped
foreach toneq 1 0
  alterparam tone_q = $toneq
  alterparam pulse = 0
  reset
  set role = i
  if $toneq = 1
    set role = q
  end

  * tone current for 200 mV peak differential at the tone's output
  op
  ac lin 1 1meg 1meg
  let zt = mag(v(outp_$role)-v(outn_$role))
  let amplitude = 0.2/zt
  let amplitude_ua = amplitude*1e6
  echo "tone_{$role}_ua = $&amplitude_ua"
  alterparam tone = $&amplitude

  * undisturbed, then with the pulse
  foreach pulse 0 1
    alterparam pulse = $pulse
    reset
    save v(outp_i) v(outn_i) v(outp_q) v(outn_q)
    tran 0.2n 3u 0 1n
    let out_i = v(outp_i)-v(outn_i)
    let out_q = v(outp_q)-v(outn_q)
    wrdata overload_tone_{$role}_pulse_{$pulse}.txt out_i out_q
    rusage time
  end
end
.endc
.end
