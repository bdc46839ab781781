* ALMA-TIA I/Q pair analog core: two channels on one bias bank and one vcm reference
.include tia_channel.spice

.subckt tia_iq_core VDD VSS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q IBIAS
+ pd_a preset hold step1 step2 step3

* shared bias, one pbias diode leg a channel
xbias VDD VSS IBIAS pd_a pbias_i pbias_q nbias bias_bank_iq
xvcm VDD VSS pd_a vcm vcm_ref_iq

* step line drivers, one set a channel, so the sequencer's outputs keep the load of one channel
xstep1i step1_i step1 VDD VSS sg13g2_buf_2
xstep2i step2_i step2 VDD VSS sg13g2_buf_4
xstep3i step3_i step3 VDD VSS sg13g2_buf_8
xstep1q step1_q step1 VDD VSS sg13g2_buf_2
xstep2q step2_q step2 VDD VSS sg13g2_buf_4
xstep3q step3_q step3 VDD VSS sg13g2_buf_8

* channels, Q the mirror image of I about the bias bank
xi VDD VSS INP_I INN_I OUTP_I OUTN_I pbias_i nbias vcm preset hold step1_i step2_i step3_i tia_channel
xq VDD VSS INP_Q INN_Q OUTP_Q OUTN_Q pbias_q nbias vcm preset hold step1_q step2_q step3_q tia_channel

* Estimated wire loads: a shared line runs from the axis to both channels, about 500 um
* of Metal2 at 0.1 fF/um, and a channel's own pbias about 250 um.
cwire_pbias_i pbias_i VSS 25f
cwire_pbias_q pbias_q VSS 25f
cwire_nbias nbias VSS 50f
cwire_vcm vcm VSS 50f
cwire_pd_a pd_a VSS 50f
cwire_preset preset VSS 50f
cwire_hold hold VSS 50f
cwire_step1 step1 VSS 50f
cwire_step2 step2 VSS 50f
cwire_step3 step3 VSS 50f

.ends tia_iq_core
