ALMA-TIA gain-change bench: the active core's output after GAIN moves between 00 and 11
.include ../netlist/tia_core.spice
.include parts/mixer_bias.spice
.include parts/nodeset_core.spice
.include parts/controls.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core

idc mixn mixp dc 40u

* All three step lines move at `change`, from GAIN `before` to `after`, as the
* sequencer's flops move them at one clock edge. A run with before = after
* gives the settled output of the new step.
.param gain=0 before=0 after=3 change=100n
vgain1 gain1_bar 0 pwl(0 {before >= 1 ? 0 : vdd} {change} {before >= 1 ? 0 : vdd} {change+100p} {after >= 1 ? 0 : vdd})
vgain2 gain2_bar 0 pwl(0 {before >= 2 ? 0 : vdd} {change} {before >= 2 ? 0 : vdd} {change+100p} {after >= 2 ? 0 : vdd})
vgain3 gain3_bar 0 pwl(0 {before >= 3 ? 0 : vdd} {change} {before >= 3 ? 0 : vdd} {change+100p} {after >= 3 ? 0 : vdd})

.options method=gear reltol=1e-4

.control
set num_threads=1

* 00 to 11: settled value at 11, then the change
alterparam before = 3
reset
op
let final_up = v(outp)-v(outn)
echo "final_up_v = $&final_up"
wrdata gain_final_up.txt final_up
alterparam before = 0
reset
save v(outp) v(outn)
tran 0.2n 700n 0 1n
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
wrdata gain_up.txt out_diff out_cm
rusage time

* 11 to 00
alterparam after = 0
reset
op
let final_down = v(outp)-v(outn)
echo "final_down_v = $&final_down"
wrdata gain_final_down.txt final_down
alterparam before = 3
reset
save v(outp) v(outn)
tran 0.2n 700n 0 1n
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
wrdata gain_down.txt out_diff out_cm
rusage time
.endc
.end
