"""ngspice decks of the model bench, written into the run folder."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "tb" / "parts"

# frequencies of the linear fit and of the noise density
AC_SWEEP = "dec 20 1k 1g"
NOISE_SWEEP = "dec 20 10k 10meg"

# output-stage sweep: steps on each side of the closed-loop point
STAGE_STEPS = 20

# wake step: hold falls at WAKE_RELEASE with 40 uA in, observed until WAKE_STOP
WAKE_RELEASE = 50e-9
WAKE_STOP = 350e-9
WAKE_INPUT = 40e-6


def preamble(title, header, netlist):
    return f"""ALMA-TIA model bench: {title}
.include {header}
.include {netlist}
"""


def core(title, header, netlist, hold_input="vdd"):
    """The core as the block benches wire it: mixer model, output loads, controls held by kit cells."""
    return preamble(title, header, netlist) + f""".include {ROOT}/netlist/tia_core.spice
.include {PARTS}/mixer_bias.spice
.include {PARTS}/nodeset_core.spice

xdut vdd vss inp inn outp outn ibias pd_a preset hold tia_core
xpd pd_a vdd vdd vss sg13g2_inv_1
xpreset preset vdd vdd vss sg13g2_inv_1
xhold hold {hold_input} vdd vss sg13g2_inv_1
"""


def small_signal(header, netlist):
    """Operating point, in-loop AC from the input and from the outputs, common-mode AC, a lone feedback network, and .noise."""
    half = {
        "half_x": "(v(inn)-v(inp))/2",
        "half_v1": "(v(xdut.xota.stage1p)-v(xdut.xota.stage1n))/2",
        "half_vz": "(v(xdut.xota.zerop)-v(xdut.xota.zeron))/2",
        "half_vo": "(v(outp)-v(outn))/2",
        "half_icore": "(i(vsensen)-i(vsensep))/2",
    }
    lets = "\n".join(f"let {name} = {expression}" for name, expression in half.items())
    columns = " ".join(f"real({name}) imag({name})" for name in half)
    common = {
        "common_stage1": "(v(xdut.xota.stage1p)+v(xdut.xota.stage1n))/2",
        "common_output": "(v(outp)+v(outn))/2",
    }
    common_lets = "\n".join(f"let {name} = {expression}" for name, expression in common.items())
    common_columns = " ".join(f"real({name}) imag({name})" for name in common)
    return core("operating point, in-loop AC, feedback network and noise", header, netlist) + f"""
iin mixn mixp dc 0 ac 1

* differential current into the outputs, 1 A into each half
iinjp vss outp dc 0 ac 0
iinjn vss outn dc 0 ac 0

* common-mode currents into both outputs and into cmc
icmp vss outp dc 0 ac 0
icmn vss outn dc 0 ac 0
icmc vss xdut.cmc dc 0 ac 0

* lone feedback network, both ends at the common mode
xfbcheck fba fbb vss fb_net
vfba fba 0 dc {{vdd/3}} ac 1
vfbb fbb 0 dc {{vdd/3}} ac 0

.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(inp)+v(inn))/2
let stage1_cm = (v(xdut.xota.stage1p)+v(xdut.xota.stage1n))/2
let cmc = v(xdut.cmc)
echo "op_out_cm = $&out_cm"
echo "op_in_cm = $&in_cm"
echo "op_stage1_cm = $&stage1_cm"
echo "op_cmc = $&cmc"

* from the mixer
ac {AC_SWEEP}
{lets}
let feedback_y = i(vfbb)
wrdata ac_input.txt {columns} real(feedback_y) imag(feedback_y)

* into the outputs
alter iin acmag=0
alter vfba acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac {AC_SWEEP}
{lets}
wrdata ac_output.txt {columns}

* common mode, into the outputs and into cmc
alter iinjp acmag=0
alter iinjn acmag=0
alter iinjn acphase=0
alter icmp acmag=1
alter icmn acmag=1
ac {AC_SWEEP}
{common_lets}
wrdata cm_output.txt {common_columns}
alter icmp acmag=0
alter icmn acmag=0
alter icmc acmag=1
ac {AC_SWEEP}
{common_lets}
wrdata cm_cmc.txt {common_columns}

alter icmc acmag=0
alter iin acmag=1
noise v(outp,outn) iin {NOISE_SWEEP}
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


def output_stage(header, netlist, op, span_gate, span_drain):
    """One output stage and the CMFB alone, each swept in DC over a grid around the closed-loop point.

    The P side's stage-1 node (reached by its name inside the OTA, its first
    stage's current flowing into the source that holds it) and output are
    swept, with the N side held at its operating point, and the current drawn
    by OUTP is the output stage's. The CMFB senses two nodes of its own, the
    drain sweep on one and the gate sweep scaled to the drain's range on the
    other, with cmc held, so the same grid gives its current out of cmc
    against both outputs. Each sweep ends half a step past its span, so that
    rounding of the step never drops its last point.
    """
    gate, drain, control = op["op_stage1_cm"], op["op_out_cm"], op["op_cmc"]
    # steps rounded as printed, so that the middle point is the operating point
    gate_step, drain_step = (float(f"{span / STAGE_STEPS:.6g}") for span in (span_gate, span_drain))
    gate_low, drain_low = gate - STAGE_STEPS * gate_step, drain - STAGE_STEPS * drain_step
    return preamble("output stage and CMFB DC transfer", header, netlist) + f""".include {PARTS}/mixer_bias.spice

xbias vdd vss ibias pd_a pbias nbias bias_bank
xvcm vdd vss pd_a vcm vcm_ref
xota vdd vss inp inn outp outn pbias nbias cmc ota
xcmfb vdd vss sensep sensen vcm pbias cmc_sense cmfb
xpd pd_a vdd vdd vss sg13g2_inv_1
.nodeset v(pbias)={{vdd-0.46}} v(nbias)={{vdd < 1.1 ? 0.48 : 0.42}} v(gref)={{vdd-0.5}} v(ibias)=0.43

* inputs, the N side and both cmc nodes at their closed-loop values
vinp inp 0 dc {op['op_in_cm']:.6g}
vinn inn 0 dc {op['op_in_cm']:.6g}
vstage1n xota.stage1n 0 dc {gate:.6g}
voutn outn 0 dc {drain:.6g}
vcmc cmc 0 dc {control:.6g}
vcmchold cmc_hold 0 dc {control:.6g}
vcmcsense cmc_hold cmc_sense dc 0

* the P side's gate and drain, and the CMFB's inputs
vgate gate 0 dc {gate:.6g}
vdrain drain 0 dc {drain:.6g}
vstage1p gate xota.stage1p dc 0
voutp drain outp dc 0
vcmfbp drain sensep dc 0
bsensen sensen 0 v={drain:.6g}+(v(gate)-{gate:.6g})*{span_drain / span_gate:.6g}

.control
set num_threads=1
dc vdrain {drain_low:.9g} {drain + (STAGE_STEPS + 0.5) * drain_step:.9g} {drain_step:.6g} vgate {gate_low:.9g} {gate + (STAGE_STEPS + 0.5) * gate_step:.9g} {gate_step:.6g}
let gate = v(gate)
let drain = v(drain)
let sensen = v(sensen)
let stage = i(voutp)
let cmfb = i(vcmcsense)
wrdata stage.txt gate drain sensen stage cmfb
.endc
.end
"""


def two_tone(header, netlist, amplitude, low, high, start, stop, name="two_tone"):
    """Transistor two-tone, as the im3 bench runs it: tone currents from an AC run, then a transient into NAME.txt."""
    return core("transistor two-tone", header, netlist) + f"""
.param tone_low=1u tone_high=1u
itonelow mixn mixp dc 0 ac 1 sin(0 {{tone_low}} {low:.6g})
itonehigh mixn mixp sin(0 {{tone_high}} {high:.6g})

.options method=gear reltol=1e-4

.control
set num_threads=1
op
ac lin 3 {low:.6g} {high:.6g}
let zt = mag(v(outp)-v(outn))
let low = {amplitude:.6g}/zt[0]
let high = {amplitude:.6g}/zt[2]
alterparam tone_low = $&low
alterparam tone_high = $&high
reset
save v(outp) v(outn)
tran 2n {stop:.6g} {start - 0.1e-6:.6g} 2n
let out_diff = v(outp)-v(outn)
wrdata {name}.txt out_diff
.endc
.end
"""


def wake_step(header, netlist):
    """Release of the output short with 40 uA in and the CMFB loop closed."""
    return core("wake step", header, netlist, hold_input="hold_drive") + f"""
iin mixn mixp dc {WAKE_INPUT:.6g}
vhold hold_drive 0 dc 0 pwl(0 0 {WAKE_RELEASE:.6g} 0 {WAKE_RELEASE + 0.2e-9:.6g} {{vdd}})

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n {WAKE_STOP:.6g} 0 0.5n
let out_diff = v(outp)-v(outn)
wrdata wake.txt out_diff
.endc
.end
"""
