ALMA-TIA ac bench: transimpedance at 1 MHz, input impedance at 5 MHz, and the step from GAIN 00
.include ../netlist/tia_core.spice
.include parts/mixer_bias.spice
.include parts/nodeset_core.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core

iin mixn mixp dc 0 ac 1

* the step as a node voltage, for the control section
vstep step_value 0 {gain}
rstep step_value 0 1meg

.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(inp)+v(inn))/2
let idd = -i(vdd)*1000
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"
echo "idd_ma = $&idd"
let step = v(step_value)
set step_value = "$&step"

ac lin 5 1meg 5meg
let zt = mag(v(outp)-v(outn))
let zin = mag(v(inp)-v(inn))/mag((i(vsensep)-i(vsensen))/2)
let zt_kohm = zt[0]/1000
let zin_ohm = zin[4]
set zt_value = "$&zt_kohm"
echo "zt_kohm = $&zt_kohm"
echo "zin_ohm = $&zin_ohm"

* curves for the datasheet
ac dec 20 10k 1g
let zt_curve = mag(v(outp)-v(outn))
let zin_curve = mag(v(inp)-v(inn))/mag((i(vsensep)-i(vsensen))/2)
wrdata ac_curves.txt zt_curve zin_curve
rusage time

* the same circuit at GAIN 00, for the step
alterparam gain = 0
reset
op
ac lin 1 1meg 1meg
let zt_base_kohm = mag(v(outp)-v(outn))/1000
echo "zt_base_kohm = $&zt_base_kohm"
let step_db = 20*log10($zt_value/zt_base_kohm)
let step_error_db = step_db + 20*log10(2)*$step_value
echo "step_db = $&step_db"
echo "step_error_db = $&step_error_db"
rusage time
.endc
.end
