"""ngspice decks of the model bench, written into the run folder."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "tb" / "parts"

# frequencies of the linear fit and of the noise density
AC_SWEEP = "dec 20 1k 1g"
NOISE_SWEEP = "dec 20 10k 10meg"

# second-stage sweep: steps on each side of the closed-loop point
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
    """Operating point, in-loop AC from the input and from the outputs, a lone feedback network, and .noise."""
    half = {
        "half_x": "(v(inn)-v(inp))/2",
        "half_v1": "(v(xdut.xota.stage1p)-v(xdut.xota.stage1n))/2",
        "half_vz": "(v(xdut.xota.zerop)-v(xdut.xota.zeron))/2",
        "half_vo": "(v(outp)-v(outn))/2",
        "half_icore": "(i(vsensen)-i(vsensep))/2",
    }
    lets = "\n".join(f"let {name} = {expression}" for name, expression in half.items())
    columns = " ".join(f"real({name}) imag({name})" for name in half)
    return core("operating point, in-loop AC, feedback network and noise", header, netlist) + f"""
iin mixn mixp dc 0 ac 1

* differential current into the outputs, 1 A into each half
iinjp vss outp dc 0 ac 0
iinjn vss outn dc 0 ac 0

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

alter iin acmag=1
alter iinjp acmag=0
alter iinjn acmag=0
noise v(outp,outn) iin {NOISE_SWEEP}
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


def second_stage(header, netlist, op, span_v1, span_vo):
    """Second stage alone: both stage-1 nodes and both outputs forced, differential sweeps around the closed-loop point.

    The stage-1 nodes are reached by their names inside the OTA, and the
    first stage's current flows into the sources that hold them. The common
    modes stay at their closed-loop values, since the common-mode paths add
    little to IM3. Each sweep ends half a step past its span, so that rounding
    of the step never drops its last point.
    """
    return preamble("second stage DC transfer", header, netlist) + f""".include {PARTS}/mixer_bias.spice

xbias vdd vss ibias pd_a pbias nbias bias_bank
xota vdd vss inp inn outp outn pbias nbias cmc ota
xpd pd_a vdd vdd vss sg13g2_inv_1
.nodeset v(pbias)={{vdd-0.46}} v(nbias)={{vdd < 1.1 ? 0.48 : 0.42}} v(gref)={{vdd-0.5}} v(ibias)=0.43

* inputs and CMFB control at their closed-loop values
vinp inp 0 dc {op['op_in_cm']:.6g}
vinn inn 0 dc {op['op_in_cm']:.6g}
vcmc cmc 0 dc {op['op_cmc']:.6g}

* differential drives around the closed-loop common modes
vstage1 stage1_diff 0 dc 0
voutput output_diff 0 dc 0
bstage1p xota.stage1p 0 v={op['op_stage1_cm']:.6g}+v(stage1_diff)
bstage1n xota.stage1n 0 v={op['op_stage1_cm']:.6g}-v(stage1_diff)
boutp forcep 0 v={op['op_out_cm']:.6g}+v(output_diff)
boutn forcen 0 v={op['op_out_cm']:.6g}-v(output_diff)
vforcep forcep outp dc 0
vforcen forcen outn dc 0

.control
set num_threads=1
dc voutput {-span_vo:.6g} {span_vo * (1 + 0.5 / STAGE_STEPS):.6g} {span_vo / STAGE_STEPS:.6g} vstage1 {-span_v1:.6g} {span_v1 * (1 + 0.5 / STAGE_STEPS):.6g} {span_v1 / STAGE_STEPS:.6g}
let v1 = v(stage1_diff)
let vo = v(output_diff)
let current = (i(vforcep)-i(vforcen))/2
wrdata stage.txt v1 vo current
.endc
.end
"""


def two_tone(header, netlist, amplitude, low, high, start, stop):
    """Transistor two-tone, as the im3 bench runs it: tone currents from an AC run, then a transient."""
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
wrdata tones.txt out_diff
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
