* ALMA-TIA drawn core: the OTA and its CMFB amplifier
.subckt ota_cmfb vdd vss inp inn outp outn vcm pbias nbias cmc
xota vdd vss inp inn outp outn pbias nbias cmc ota
xcmfb vdd vss outp outn vcm pbias cmc cmfb
.ends ota_cmfb
