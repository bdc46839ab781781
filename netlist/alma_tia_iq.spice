* ALMA-TIA I/Q pair hard macro
.include tia_iq_core.spice

.subckt alma_tia_iq VDD VSS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q IBIAS CLK PD GAIN0 GAIN1 READY
xcore VDD VSS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q IBIAS pd_a preset hold step1 step2 step3 tia_iq_core
xseq VDD VSS CLK PD GAIN0 GAIN1 pd_a preset hold READY step1 step2 step3 seq
.ends alma_tia_iq
