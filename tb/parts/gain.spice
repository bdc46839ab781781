* GAIN step from {gain}, thermometer-coded: stepK is high for gain >= K

vgain1 gain1_bar 0 {gain >= 1 ? 0 : vdd}
vgain2 gain2_bar 0 {gain >= 2 ? 0 : vdd}
vgain3 gain3_bar 0 {gain >= 3 ? 0 : vdd}
