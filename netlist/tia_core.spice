* ALMA-TIA analog core

.subckt tia_core VDD VSS INP INN OUTP OUTN IBIAS pd_a preset hold step1 step2 step3

* bias and references
xbias VDD VSS IBIAS pd_a pbias nbias bias_bank
xvcm VDD VSS pd_a vcm vcm_ref

* amplifier and common-mode loop
xota VDD VSS INP INN OUTP OUTN pbias nbias cmc ota
xcmfb VDD VSS OUTP OUTN vcm pbias cmc cmfb

* feedback, crossed for negative feedback
xfbp OUTP INN VSS step1 step2 step3 fb_net
xfbn OUTN INP VSS step1 step2 step3 fb_net

* wake-up switches
xwake VDD VSS OUTP OUTN cmc hold preset wake_sw

* output-stage boost at GAIN 11
xboost VDD VSS OUTP OUTN pbias step3 out_boost

.ends tia_core
