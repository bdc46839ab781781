"""ngspice decks of the model bench, written into the run folder."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "tb" / "parts"

# frequencies of the linear fit and of the noise density
AC_SWEEP = "dec 20 1k 1g"
NOISE_SWEEP = "dec 20 10k 10meg"

# DC table sweeps: steps on each side of the closed-loop point. With 20, the density check of
# the output-stage tables read 0.22% against 0.2% at ss_cold with the planted bias fault.
STAGE_STEPS = 24

# gate-charge sweeps: points on each side of the closed-loop point, and the
# AC frequency at which the capacitances are read
CHARGE_STEPS = 10
CHARGE_FREQ = 1e6

# wake step: hold falls at WAKE_RELEASE with 40 uA in, observed until WAKE_STOP
WAKE_RELEASE = 50e-9
WAKE_STOP = 350e-9
WAKE_INPUT = 40e-6


def preamble(title, header, netlist):
    return f"""ALMA-TIA model bench: {title}
.include {header}
.include {netlist}
"""


def core(title, header, netlist, hold_input="vdd", step=0):
    """The core as the block benches wire it: mixer model, output loads, controls held by kit cells.

    The gain step is the deck parameter gain; each step line comes from a kit
    inverter whose input is tied low when the line is high (step1 at 1 to 3,
    step2 at 2 and 3, step3 at 3).
    """
    return preamble(title, header, netlist) + f""".include {ROOT}/netlist/tia_core.spice
.include {PARTS}/mixer_bias.spice
.include {PARTS}/nodeset_core.spice

.param gain={step}
xdut vdd vss inp inn outp outn ibias pd_a preset hold step1 step2 step3 tia_core
xpd pd_a vdd vdd vss sg13g2_inv_1
xpreset preset vdd vdd vss sg13g2_inv_1
xhold hold {hold_input} vdd vss sg13g2_inv_1
vstep1 step1_in 0 dc {{gain >= 1 ? 0 : vdd}}
vstep2 step2_in 0 dc {{gain >= 2 ? 0 : vdd}}
vstep3 step3_in 0 dc {{gain >= 3 ? 0 : vdd}}
xstep1 step1 step1_in vdd vss sg13g2_inv_1
xstep2 step2 step2_in vdd vss sg13g2_inv_1
xstep3 step3 step3_in vdd vss sg13g2_inv_1
"""


def boost(step):
    """The output-stage boost on the stage's outputs and pbias, with step3 from a kit inverter as in tia_core."""
    return f"""xboost vdd vss outp outn pbias step3 out_boost
vstep3 step3_in 0 dc {'0' if step >= 3 else '{vdd}'}
xstep3 step3 step3_in vdd vss sg13g2_inv_1
"""


def small_signal(header, netlist, steps=(0,)):
    """Operating point, in-loop AC, common-mode AC, a lone feedback network and .noise, at each gain step.

    Every step writes its own files (NAME_gainK.txt): AC from the mixer with
    the network's output end driven, AC into the outputs (differential) with
    its input end driven, common-mode AC into the outputs, into cmc, into the
    stage-1 nodes and into the inputs, and the noise densities.
    """
    half = {
        "half_x": "(v(inn)-v(inp))/2",
        "half_v1": "(v(xdut.xota.stage1p)-v(xdut.xota.stage1n))/2",
        "half_vz": "(v(xdut.xota.zerop)-v(xdut.xota.zeron))/2",
        "half_vo": "(v(outp)-v(outn))/2",
        "half_icore": "(i(vsensen)-i(vsensep))/2",
    }
    network = {"network_a": "i(vfba)", "network_b": "i(vfbb)"}
    common = {
        "common_stage1": "(v(xdut.xota.stage1p)+v(xdut.xota.stage1n))/2",
        "common_output": "(v(outp)+v(outn))/2",
        "common_input": "(v(inp)+v(inn))/2",
    }

    def lets(names):
        return "\n".join(f"let {name} = {expression}" for name, expression in names.items())

    def columns(names):
        return " ".join(f"real({name}) imag({name})" for name in names)

    # each common-mode run turns its sources on and the previous run's off
    common_sources = [("output", ["icmp", "icmn"]), ("cmc", ["icmc"]), ("stage1", ["icmsp", "icmsn"]),
                      ("input", ["icmip", "icmin"])]

    def common_run(index, suffix):
        name, sources = common_sources[index]
        previous = common_sources[index - 1][1] if index else []
        switches = [f"alter {source} acmag=0" for source in previous]
        switches += [f"alter {source} acmag=1" for source in sources]
        run = [f"ac {AC_SWEEP}", lets(common), f"wrdata cm_{name}{suffix}.txt {columns(common)}"]
        return "\n".join(switches + run)

    blocks = []
    for step in steps:
        suffix = f"_gain{step}"
        common_runs = "\n\n".join(common_run(index, suffix) for index in range(len(common_sources)))
        blocks.append(f"""
* gain step {step}
alterparam gain={step}
reset
op
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(inp)+v(inn))/2
let stage1_cm = (v(xdut.xota.stage1p)+v(xdut.xota.stage1n))/2
let cmc = v(xdut.cmc)
echo "op_out_cm{suffix} = $&out_cm"
echo "op_in_cm{suffix} = $&in_cm"
echo "op_stage1_cm{suffix} = $&stage1_cm"
echo "op_cmc{suffix} = $&cmc"

* from the mixer, and the network driven at its output end
ac {AC_SWEEP}
{lets(half)}
{lets(network)}
wrdata ac_input{suffix}.txt {columns(half)} {columns(network)}

* into the outputs, and the network driven at its input end
alter iin acmag=0
alter vfba acmag=0
alter vfbb acmag=1
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac {AC_SWEEP}
{lets(half)}
{lets(network)}
wrdata ac_output{suffix}.txt {columns(half)} {columns(network)}

* common mode, into the outputs, cmc, the stage-1 nodes and the inputs
alter vfbb acmag=0
alter iinjp acmag=0
alter iinjn acmag=0
alter iinjn acphase=0
{common_runs}
alter icmip acmag=0
alter icmin acmag=0
alter iin acmag=1
noise v(outp,outn) iin {NOISE_SWEEP}
setplot previous
wrdata noise{suffix}.txt inoise_spectrum onoise_spectrum
""")
    return core("operating point, in-loop AC, feedback network and noise", header, netlist) + f"""
iin mixn mixp dc 0 ac 1

* differential current into the outputs, 1 A into each half
iinjp vss outp dc 0 ac 0
iinjn vss outn dc 0 ac 0

* common-mode currents into both outputs, into cmc, into both stage-1 nodes and into both inputs
icmp vss outp dc 0 ac 0
icmn vss outn dc 0 ac 0
icmc vss xdut.cmc dc 0 ac 0
icmsp vss xdut.xota.stage1p dc 0 ac 0
icmsn vss xdut.xota.stage1n dc 0 ac 0
icmip vss inp dc 0 ac 0
icmin vss inn dc 0 ac 0

* lone feedback network on the core's step lines, both ends at the common mode
xfbcheck fba fbb vss step1 step2 step3 fb_net
vfba fba 0 dc {{vdd/3}} ac 1
vfbb fbb 0 dc {{vdd/3}} ac 0

.control
set num_threads=1
{"".join(blocks)}.endc
.end
"""


def output_stage(header, netlist, op, span_gate, span_drain, step=0):
    """One output stage and the CMFB alone, each swept in DC over a grid around the closed-loop point.

    The P side's stage-1 node (reached by its name inside the OTA) and output
    are swept, with the N side held at its operating point. The current drawn
    by OUTP is the output stage's, and the current drawn by the stage-1 node
    is the first stage's against its output voltage. The CMFB senses two nodes of its own, the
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
{boost(step)}.nodeset v(pbias)={{vdd-0.46}} v(nbias)={{vdd < 1.1 ? 0.48 : 0.42}} v(gref)={{vdd-0.5}} v(ibias)=0.43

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
let first = i(vstage1p)
let cmfb = i(vcmcsense)
wrdata stage.txt gate drain sensen stage first cmfb
.endc
.end
"""


def gate_charge(header, netlist, op, span_gate, span_drain, step=0):
    """The stage-1 node's capacitance to its own voltage and to the output's, along two sweeps through the closed-loop point.

    Both sides sit at the same DC point and are driven in antiphase, so that
    the shared nodes (tail, pbias, cmc) stay still, as they do for the
    differential signal. Along the gate sweep the stage-1 nodes are driven,
    along the drain sweep the outputs, and each point echoes the charge
    derivative dQ/dv = -Im(i) / w of the P side's stage-1 node.
    """
    gate, drain = op["op_stage1_cm"], op["op_out_cm"]
    points = [("gate", gate + span_gate * k / CHARGE_STEPS, drain) for k in range(-CHARGE_STEPS, CHARGE_STEPS + 1)]
    points += [("drain", gate, drain + span_drain * k / CHARGE_STEPS) for k in range(-CHARGE_STEPS, CHARGE_STEPS + 1)]
    runs = []
    for index, (driven, gate_dc, drain_dc) in enumerate(points):
        drive = {"gate": (1, 0), "drain": (0, 1)}[driven]
        runs.append(f"""alter vgatep dc={gate_dc:.9g}
alter vgaten dc={gate_dc:.9g}
alter vdrainp dc={drain_dc:.9g}
alter vdrainn dc={drain_dc:.9g}
alter vgatep acmag={drive[0]}
alter vgaten acmag={drive[0]}
alter vdrainp acmag={drive[1]}
alter vdrainn acmag={drive[1]}
ac lin 1 {CHARGE_FREQ:.6g} {CHARGE_FREQ:.6g}
let charge = -imag(i(vgatep))/(2*pi*{CHARGE_FREQ:.6g})
echo "{driven}_charge {gate_dc - gate:.9g} {drain_dc - drain:.9g} $&charge"
destroy all""")
    return preamble("stage-1 node charge", header, netlist) + f""".include {PARTS}/mixer_bias.spice

xbias vdd vss ibias pd_a pbias nbias bias_bank
xota vdd vss inp inn outp outn pbias nbias cmc ota
xpd pd_a vdd vdd vss sg13g2_inv_1
{boost(step)}.nodeset v(pbias)={{vdd-0.46}} v(nbias)={{vdd < 1.1 ? 0.48 : 0.42}} v(gref)={{vdd-0.5}} v(ibias)=0.43

vinp inp 0 dc {op['op_in_cm']:.6g}
vinn inn 0 dc {op['op_in_cm']:.6g}
vcmc cmc 0 dc {op['op_cmc']:.6g}
vgatep xota.stage1p 0 dc {gate:.6g} ac 0
vgaten xota.stage1n 0 dc {gate:.6g} ac 0 180
vdrainp outp 0 dc {drain:.6g} ac 0
vdrainn outn 0 dc {drain:.6g} ac 0 180

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def network_sweep(header, netlist, op, span_input, span_across, steps):
    """One lone feedback network for each gain step, all swept in DC over their input end and the voltage across them.

    Each network has its own kit-inverter drivers on its step lines and its
    own zero-volt source at the input end, whose current is the network's
    current from output to input.
    """
    level = op["op_in_cm"]
    input_step, across_step = (float(f"{span / STAGE_STEPS:.6g}") for span in (span_input, span_across))
    networks = []
    for step in steps:
        low = {line: "0" if step >= line else "{vdd}" for line in (1, 2, 3)}
        networks.append(f"""vstep1_{step} step1_in_{step} 0 dc {low[1]}
vstep2_{step} step2_in_{step} 0 dc {low[2]}
vstep3_{step} step3_in_{step} 0 dc {low[3]}
xstep1_{step} step1_{step} step1_in_{step} vdd vss sg13g2_inv_1
xstep2_{step} step2_{step} step2_in_{step} vdd vss sg13g2_inv_1
xstep3_{step} step3_{step} step3_in_{step} vdd vss sg13g2_inv_1
xnetwork_{step} output input_{step} vss step1_{step} step2_{step} step3_{step} fb_net
vinput_{step} input_{step} input 0""")
    return preamble("feedback networks' DC transfer", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vss vss 0 0

* the input end, and the output end across from it
vinput input 0 dc {level:.6g}
vacross across 0 dc 0
boutput output 0 v=v(input)+v(across)

{chr(10).join(networks)}

.control
set num_threads=1
dc vacross {-STAGE_STEPS * across_step:.9g} {(STAGE_STEPS + 0.5) * across_step:.9g} {across_step:.6g} vinput {level - STAGE_STEPS * input_step:.9g} {level + (STAGE_STEPS + 0.5) * input_step:.9g} {input_step:.6g}
let input_level = v(input)
let across_level = v(across)
{chr(10).join(f"let network_{step} = i(vinput_{step})" for step in steps)}
wrdata network.txt input_level across_level {" ".join(f"network_{step}" for step in steps)}
.endc
.end
"""


def two_tone(header, netlist, amplitude, low, high, start, stop, name="two_tone", step=0):
    """Transistor two-tone, as the im3 bench runs it: tone currents from an AC run, then a transient into NAME.txt."""
    return core("transistor two-tone", header, netlist, step=step) + f"""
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
