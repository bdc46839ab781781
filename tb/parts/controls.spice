* tia_core controls from the bench, each through a kit inverter: pd_a, preset and
* hold held low, and the GAIN step lines from gain1_bar to gain3_bar

xpd pd_a vdd vdd vss sg13g2_inv_1
xpreset preset vdd vdd vss sg13g2_inv_1
xhold hold vdd vdd vss sg13g2_inv_1
xstep1 step1 gain1_bar vdd vss sg13g2_inv_1
xstep2 step2 gain2_bar vdd vss sg13g2_inv_1
xstep3 step3 gain3_bar vdd vss sg13g2_inv_1
