ALMA-TIA im3 bench: two tones at 1.0 and 1.2 MHz, 200 mV peak differential each
.include ../netlist/tia_core.spice
.include parts/mixer_bias.spice
.include parts/nodeset_core.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core

.param tone_low=1u tone_high=1u swing=0
itonelow mixn mixp dc 0 ac 1 sin(0 {tone_low} 1meg)
itonehigh mixn mixp sin(0 {tone_high} 1.2meg)
iswing mixn mixp dc {swing}

* equal common-mode test currents into both outputs, for the CM sensing gain
icmp vss outp dc 0 ac 0
icmn vss outn dc 0 ac 0

* outputs held apart by the swing current
.nodeset v(outp)={(nscold ? 0.395 : vdd/3)+swing*2500/pow(2, gain)} v(outn)={(nscold ? 0.395 : vdd/3)-swing*2500/pow(2, gain)}

.options method=gear reltol=1e-4

.control
set num_threads=1

* tone currents that give 200 mV peak differential each
op
ac lin 3 1meg 1.2meg
let zt = mag(v(outp)-v(outn))
let low = 0.2/zt[0]
let high = 0.2/zt[2]
let full = 0.4/zt[0]
set full_value = "$&full"
let low_ua = low*1e6
echo "tone_low_ua = $&low_ua"
alterparam tone_low = $&low
alterparam tone_high = $&high

* Sensing gain of the CM loop, at rest and with each output held 0.2 V
* from the common mode: the ratio of the output CM impedances.
alter itonelow acmag=0
alter icmp acmag=0.5
alter icmn acmag=0.5
ac lin 1 10k 10k
let zcm_rest = mean(mag((v(outp)+v(outn))/2))
set zcm_rest_value = "$&zcm_rest"
alterparam swing = $full_value
rusage time
reset
alter itonelow acmag=0
alter icmp acmag=0.5
alter icmn acmag=0.5
op
let out_diff = v(outp)-v(outn)
echo "held_diff_v = $&out_diff"
ac lin 1 10k 10k
let cm_sense_ratio = $zcm_rest_value/mean(mag((v(outp)+v(outn))/2))
echo "cm_sense_ratio = $&cm_sense_ratio"

* two-tone transient, spectrum over the last 5 us
alterparam swing = 0
rusage time
reset
save v(outp) v(outn)
tran 2n 7u 1.9u 2n
let out_diff = v(outp)-v(outn)
wrdata im3.txt out_diff
rusage time
.endc
.end
