ALMA-TIA offset bench: differential output with no input current, one mismatch sample
.include ../netlist/tia_core.spice
.include parts/mixer_bias.spice
.include parts/nodeset_core.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core

.control
set num_threads=1
op
let vos_mv = (v(outp)-v(outn))*1000
let out_cm = (v(outp)+v(outn))/2
echo "vos_mv = $&vos_mv"
echo "out_cm_v = $&out_cm"
rusage time
.endc
.end
