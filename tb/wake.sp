ALMA-TIA wake bench: whole macro with its sequencer, from power-down to a tone after READY
.include ../netlist/alma_tia.spice
.include ../build/netlist/seq.spice

* Timeline: PD high from the operating point to release, 0.5 ns after a clock edge,
* 40 uA DC in throughout, READY 800 ns after release, and one 1 MHz period of tone
* from the clock edge after READY, when the gated clock has stopped. Each start is
* its own run, from power-down (force=0) or with the outputs and inputs at VDD (force=1).
.param release=100n tone_start=925n tone_stop=1.925u force=0 reference=1 dut=0

* The macro and its drivers join once the reference is solved.
.if (dut == 1)
.include parts/mixer_bias.spice

* macro, its supply and IBIAS currents sensed at the pins
vmacro vdd vdd_macro 0
vibias ibias ibias_pin 0
xdut vdd_macro vss inp inn outp outn ibias_pin clk pd gain0 gain1 ready alma_tia

* clock, power-down and GAIN drivers, kit buffers on their own supply, with GAIN held at 00
vdrv vdd_drv 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 24.5n 100p 100p 12.4n 25n)
vpower pd_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vgain gain_source 0 0
xclockdrv clk clock_source vdd_drv vss sg13g2_buf_1
xpowerdrv pd pd_source vdd_drv vss sg13g2_buf_1
xgain0drv gain0 gain_source vdd_drv vss sg13g2_buf_1
xgain1drv gain1 gain_source vdd_drv vss sg13g2_buf_1
creadyload ready vss 5f

* input: 40 uA DC and the tone
idc mixn mixp dc 40u
itone mixn mixp sin(0 20u 1meg {tone_start})

* start from the rails: OUTP, OUTN, INP and INN held at VDD until the release
vforce force_control 0 pwl(0 {force} {release} {force} {release+100p} 0)
sforceop outp vdd force_control 0 forcing
sforceon outn vdd force_control 0 forcing
sforceip inp vdd force_control 0 forcing
sforcein inn vdd force_control 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13
.endif

* Reference: the enabled core at its operating point with the same 40 uA,
* solved alone before the transients and then taken out of the netlist.
.if (reference == 1)
.include parts/nodeset_reference.spice
vref vdd_ref 0 {vdd}
vssref vss 0 0
ibrefr grefr vss 10u
xgrefr grefr grefr vdd_ref vdd_ref sg13_lv_pmos w=10u l=1u ng=1
xgoutr ibias_ref grefr vdd_ref vdd_ref sg13_lv_pmos w=10u l=1u ng=1
rmixr mixp_ref mixn_ref 1k
cmixpr mixp_ref vss 20p
cmixnr mixn_ref vss 20p
cloadpr outp_ref vss 2p
cloadnr outn_ref vss 2p
idcr mixn_ref mixp_ref dc 40u
xref vdd_ref vss mixp_ref mixn_ref outp_ref outn_ref ibias_ref pd_ref preset_ref hold_ref
+ step1_ref step2_ref step3_ref tia_core
xpdr pd_ref vdd_ref vdd_ref vss sg13g2_inv_1
xpresetr preset_ref vdd_ref vdd_ref vss sg13g2_inv_1
xholdr hold_ref vdd_ref vdd_ref vss sg13g2_inv_1
xstep1r step1_ref vdd_ref vdd_ref vss sg13g2_inv_1
xstep2r step2_ref vdd_ref vdd_ref vss sg13g2_inv_1
xstep3r step3_ref vdd_ref vdd_ref vss sg13g2_inv_1
.endif

* 1 TOhm from every node to ground. At ss_cold the inner node of the clock gate's NAND3
* stack, left floating with every input low in power-down, is pumped to -0.26 V by the
* clock and the step fell to 2 ps from 76 ns on; the shunts draw about 1 nA in all.
* chgtol is 30 times the default. With the default floor on the charge error, the
* sequencer's cell nodes (a few fC each) set steps of a few ps at every clock edge.
* States above 0.3 pC, the analog nodes among them, are still held to reltol. At 1e-13
* the start from the rails at tt stalled for 10 ns of power-down in steps of 17 ps, each
* third step refused, and took 376 s against about 200 s for the other starts.
.options method=gear reltol=1e-4 chgtol=3e-13 rshunt=1e12

.control
set num_threads=1

op
let reference_v = v(outp_ref)-v(outn_ref)
echo "reference_v = $&reference_v"
wrdata wake_reference.txt reference_v
rusage time

alterparam reference = 0
alterparam dut = 1
reset
save v(outp) v(outn) v(ready) i(vmacro) i(vibias) v(vdd_macro) v(xdut.hold)
save v(xdut.xcore.pbias) v(xdut.xcore.nbias) v(xdut.xcore.vcm) v(force_control)
tran 0.2n 1.925u 0 1n
let out_diff = v(outp)-v(outn)
let out_cm = (v(outp)+v(outn))/2
let supply = i(vmacro)+i(vibias)
let pbias_vsg = v(vdd_macro)-v(xdut.xcore.pbias)
wrdata wake_start.txt out_diff out_cm v(ready) v(xdut.hold) supply pbias_vsg v(xdut.xcore.nbias) v(xdut.xcore.vcm) v(force_control)
rusage time accept rejected traniter
.endc
.end
