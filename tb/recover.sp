ALMA-TIA recover bench: the active core after its inputs and outputs are forced to a rail for 100 ns
.include ../netlist/tia_core.spice
.include parts/mixer_bias.spice
.include parts/nodeset_core.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core

idc mixn mixp dc 40u

* Bench switches pull INP, INN, OUTP and OUTN to the rail `level` from 300 ns
* to 400 ns; level 1 is VDD, 0 is VSS.
.param level=1
vrail rail 0 {level*vdd}
vforce force_control 0 pwl(0 0 300n 0 300.1n 1 400n 1 400.1n 0)
sforceop outp rail force_control 0 forcing
sforceon outn rail force_control 0 forcing
sforceip inp rail force_control 0 forcing
sforcein inn rail force_control 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let before_v = v(outp)-v(outn)
echo "before_v = $&before_v"

save v(outp) v(outn)
tran 0.2n 1.6u 0 1n
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
wrdata recover_high.txt out_diff out_cm
rusage time

alterparam level = 0
reset
save v(outp) v(outn)
tran 0.2n 1.6u 0 1n
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
wrdata recover_low.txt out_diff out_cm
rusage time
.endc
.end
