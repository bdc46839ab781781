* ALMA-TIA channel of the I/Q pair: amplifier, feedback and wake switches, biased from outside

.subckt tia_channel VDD VSS INP INN OUTP OUTN pbias nbias vcm preset hold step1 step2 step3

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

.ends tia_channel
