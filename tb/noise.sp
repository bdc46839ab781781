ALMA-TIA noise bench: input-referred noise current at 1 MHz
.include ../netlist/tia_core.spice
.include parts/mixer_bias.spice
.include parts/nodeset_core.spice

.param gain=0
.include parts/gain.spice
.include parts/controls.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core

iin mixn mixp dc 0 ac 1

* a lone feedback network, to show that rppd makes thermal noise here
icheck 0 rcheck dc 1u ac 1
xcheck rcheck vss vss vss vss vss fb_net
btemp celsius 0 v=temper

.control
set num_threads=1
op
let rf_ohm = v(rcheck)/1u
let kelvin = v(celsius)+273.15
set rf_value = "$&rf_ohm"
set kelvin_value = "$&kelvin"
echo "rf_ohm = $rf_value"

noise v(outp,outn) iin lin 1 1meg 1meg
let in_parthz = mean(inoise_spectrum)*1e12
let out_nvrthz = mean(onoise_spectrum)*1e9
echo "in_parthz = $&in_parthz"
echo "out_nvrthz = $&out_nvrthz"

* density curves for the datasheet
noise v(outp,outn) iin dec 10 10k 100meg
setplot previous
wrdata noise_curves.txt inoise_spectrum onoise_spectrum

* Rf alone against 4kT/R, because rppd noise must show in .noise
noise v(rcheck) icheck lin 1 1meg 1meg
let rf_noise_ratio = mean(inoise_spectrum)/sqrt(4*1.380649e-23*$kelvin_value/$rf_value)
echo "rf_noise_ratio = $&rf_noise_ratio"
rusage time
.endc
.end
