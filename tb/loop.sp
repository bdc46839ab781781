ALMA-TIA loop bench: differential and common-mode loops by double injection at the OTA outputs
.include parts/mixer_bias.spice
.include parts/nodeset_loop.spice

* the leaves wired as in tia_core, with both loops broken at the OTA outputs
xbias vdd vss ibias pd_a pbias nbias bias_bank
xvcm vdd vss pd_a vcm_source vcm_ref
xota vdd vss inp inn drivep driven pbias nbias cmc ota
xcmfb vdd vss outp outn vcm pbias cmc cmfb
xfbp outp inn vss step1 step2 step3 fb_net
xfbn outn inp vss step1 step2 step3 fb_net
xwake vdd vss outp outn cmc hold preset wake_sw
* the boost belongs to the OTA's output stage, so it sits on the driving side
xboost vdd vss drivep driven pbias step3 out_boost

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

* The output impedance of a Miller OTA falls to about 1/gm6 above a few MHz,
* where its load is only a few hundred ohms, so one voltage source at the
* output does not give the return ratio. We inject a voltage and then a current
* at the same break and combine them (Tian's method).
vinjp outp drivep dc 0 ac 0
vinjn outn driven dc 0 ac 0
iinjp vss outp dc 0 ac 0
iinjn vss outn dc 0 ac 0

* 10 mV step on the CMFB reference and 2 uA step of input current, for the
* overshoot of each loop in time
vstep vcm vcm_source dc 0 pwl(0 0 100n 0 100.5n 10m)
istep mixn mixp dc 0 pwl(0 0 600n 0 600.5n 2u)

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm"

* differential: voltage, then current
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter vinjn acphase=180
ac dec 40 10k 3g
let tv_dm = -(v(drivep)-v(driven))/(v(outp)-v(outn))
wrdata loop_dm_voltage.txt real(tv_dm) imag(tv_dm)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
ac dec 40 10k 3g
let ti_dm = (i(vinjp)-i(vinjn))/(1-(i(vinjp)-i(vinjn)))
wrdata loop_dm_current.txt real(ti_dm) imag(ti_dm)

* common mode: voltage, then current
alter iinjp acmag=0
alter iinjn acmag=0
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter vinjn acphase=0
ac dec 40 10k 3g
let tv_cm = -(v(drivep)+v(driven))/(v(outp)+v(outn))
wrdata loop_cm_voltage.txt real(tv_cm) imag(tv_cm)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=0
ac dec 40 10k 3g
let ti_cm = (i(vinjp)+i(vinjn))/(1-(i(vinjp)+i(vinjn)))
wrdata loop_cm_current.txt real(ti_cm) imag(ti_cm)

* both steps in one run
save v(outp) v(outn)
tran 0.2n 1.1u 0 0.5n
let out_cm_step = (v(outp)+v(outn))/2
let out_dm_step = v(outp)-v(outn)
wrdata loop_steps.txt out_cm_step out_dm_step
rusage time
.endc
.end
