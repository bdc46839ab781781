* ALMA-TIA hard macro
.include tia_core.spice

.subckt alma_tia VDD VSS INP INN OUTP OUTN IBIAS CLK PD GAIN0 GAIN1 READY
xcore VDD VSS INP INN OUTP OUTN IBIAS pd_a preset hold step1 step2 step3 tia_core
xseq VDD VSS CLK PD GAIN0 GAIN1 pd_a preset hold READY step1 step2 step3 seq
.ends alma_tia
