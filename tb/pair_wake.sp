ALMA-TIA I/Q pair wake bench: pair macro with its sequencer, from power-down to a tone after READY
.include ../netlist/alma_tia_iq.spice
.include ../build/netlist/seq.spice

* Timeline as in wake.sp: PD high from the operating point to release, 0.5 ns after a
* clock edge, 40 uA DC into each channel throughout, READY 800 ns after release, and one
* 1 MHz period of tone from the clock edge after READY. Each start is its own run, from
* power-down (force=0) or with the outputs and inputs at VDD (force=1).
.param release=100n tone_start=925n tone_stop=1.925u force=0 reference=1 dut=0

* The macro and its drivers join once the reference is solved.
.if (dut == 1)

* supply and bias generator
vdd vdd 0 {vdd}
vss vss 0 0
ibref gref vss 10u
xgref gref gref vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xgout ibias gref vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* mixers, 1 kOhm and 20 pF a side, and the next stage's 2 pF
rmixi inp_i inn_i 1k noisy=0
cmixpi inp_i vss 20p
cmixni inn_i vss 20p
rmixq inp_q inn_q 1k noisy=0
cmixpq inp_q vss 20p
cmixnq inn_q vss 20p
cloadpi outp_i vss 2p
cloadni outn_i vss 2p
cloadpq outp_q vss 2p
cloadnq outn_q vss 2p

* macro, its supply and IBIAS currents sensed at the pins
vmacro vdd vdd_macro 0
vibias ibias ibias_pin 0
xdut vdd_macro vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias_pin clk pd gain0 gain1 ready
+ alma_tia_iq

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

* inputs: 40 uA DC and the tone into each channel
idci inn_i inp_i dc 40u
itonei inn_i inp_i sin(0 20u 1meg {tone_start})
idcq inn_q inp_q dc 40u
itoneq inn_q inp_q sin(0 20u 1meg {tone_start})

* start from the rails: all four outputs and all four inputs held at VDD until the release
vforce force_control 0 pwl(0 {force} {release} {force} {release+100p} 0)
sforceopi outp_i vdd force_control 0 forcing
sforceoni outn_i vdd force_control 0 forcing
sforceipi inp_i vdd force_control 0 forcing
sforceini inn_i vdd force_control 0 forcing
sforceopq outp_q vdd force_control 0 forcing
sforceonq outn_q vdd force_control 0 forcing
sforceipq inp_q vdd force_control 0 forcing
sforceinq inn_q vdd force_control 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13
.endif

* Reference: the enabled pair core at its operating point with the same 40 uA a channel,
* solved alone before the transients and then taken out of the netlist.
.if (reference == 1)
.include parts/nodeset_pair_reference.spice
vref vdd_ref 0 {vdd}
vssref vss 0 0
ibrefr grefr vss 10u
xgrefr grefr grefr vdd_ref vdd_ref sg13_lv_pmos w=10u l=1u ng=1
xgoutr ibias_ref grefr vdd_ref vdd_ref sg13_lv_pmos w=10u l=1u ng=1
rmixri mixp_ref_i mixn_ref_i 1k
cmixpri mixp_ref_i vss 20p
cmixnri mixn_ref_i vss 20p
rmixrq mixp_ref_q mixn_ref_q 1k
cmixprq mixp_ref_q vss 20p
cmixnrq mixn_ref_q vss 20p
cloadpri outp_ref_i vss 2p
cloadnri outn_ref_i vss 2p
cloadprq outp_ref_q vss 2p
cloadnrq outn_ref_q vss 2p
idcri mixn_ref_i mixp_ref_i dc 40u
idcrq mixn_ref_q mixp_ref_q dc 40u
xref vdd_ref vss mixp_ref_i mixn_ref_i outp_ref_i outn_ref_i mixp_ref_q mixn_ref_q outp_ref_q outn_ref_q
+ ibias_ref pd_ref preset_ref hold_ref step1_ref step2_ref step3_ref tia_iq_core
xpdr pd_ref vdd_ref vdd_ref vss sg13g2_inv_1
xpresetr preset_ref vdd_ref vdd_ref vss sg13g2_inv_1
xholdr hold_ref vdd_ref vdd_ref vss sg13g2_inv_1
xstep1r step1_ref vdd_ref vdd_ref vss sg13g2_inv_1
xstep2r step2_ref vdd_ref vdd_ref vss sg13g2_inv_1
xstep3r step3_ref vdd_ref vdd_ref vss sg13g2_inv_1
.endif

* Shunts and charge floor as in wake.sp: 1 TOhm from every node to ground gets ngspice
* past the clock gate's floating stack node at ss_cold, and chgtol at 30 times the
* default keeps the sequencer's few-fC cell nodes from setting ps steps at every edge.
* abstol is ten times the default. With the inputs held at VDD in power-down, Newton at
* ss_cold missed its 1 pA current tolerance at nearly every step above 0.25 ns, so the
* first 99 ns of that start took 139 s of its 372 s.
.options method=gear reltol=1e-4 chgtol=3e-13 abstol=1e-11 rshunt=1e12

.control
set num_threads=1

op
let reference_i = v(outp_ref_i)-v(outn_ref_i)
let reference_q = v(outp_ref_q)-v(outn_ref_q)
echo "reference_i_v = $&reference_i"
echo "reference_q_v = $&reference_q"
wrdata pair_wake_reference.txt reference_i reference_q
rusage time

alterparam reference = 0
alterparam dut = 1
reset
save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(ready) i(vmacro) i(vibias) v(vdd_macro)
save v(xdut.hold) v(xdut.preset) v(xdut.pd_a) v(force_control)
save v(xdut.xcore.pbias_i) v(xdut.xcore.pbias_q) v(xdut.xcore.nbias) v(xdut.xcore.vcm)
tran 0.2n 1.925u 0 1n
let out_diff_i = v(outp_i)-v(outn_i)
let out_cm_i = (v(outp_i)+v(outn_i))/2
let out_diff_q = v(outp_q)-v(outn_q)
let out_cm_q = (v(outp_q)+v(outn_q))/2
let supply = i(vmacro)+i(vibias)
let pbias_vsg_i = v(vdd_macro)-v(xdut.xcore.pbias_i)
let pbias_vsg_q = v(vdd_macro)-v(xdut.xcore.pbias_q)
wrdata pair_wake_start.txt out_diff_i out_cm_i out_diff_q out_cm_q v(ready) v(xdut.hold) v(xdut.preset) v(xdut.pd_a) supply pbias_vsg_i pbias_vsg_q v(xdut.xcore.nbias) v(xdut.xcore.vcm) v(force_control)
rusage time accept rejected traniter
.endc
.end
