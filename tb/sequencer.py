#!/usr/bin/env python3
"""Sequencer benches in Icarus, on the RTL and on the gate netlist, with their figures for signoff."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import cdl_to_spice  # noqa: E402

BENCH = ROOT / "tb" / "seq_tb.sv"
RTL = ROOT / "rtl" / "seq.sv"
FLOW = ROOT / "build" / "flow"
FLOW_RTL = FLOW / "seq.sv"
GATES = FLOW / "results" / "ihp-sg13g2" / "seq" / "base" / "6_final.v"
SPICE = ROOT / "build" / "netlist" / "seq.spice"
CONFIG = ROOT / "signoff" / "alma_tia.toml"
TOPS = {"seq_tb": ("trials", "changes", "checks", "failures"), "seq_reset_tb": ("checks", "failures", "unknown_outputs")}

# Icarus runs at once; the power-up test from every flop state takes most of the time
JOBS = 2


class BenchError(Exception):
    pass


def parse_log(text, top):
    """The summary of one bench run. Every line must be a failure, a note or the summary."""
    summaries = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("FAIL ", "NOTE ")):
            continue
        match = re.fullmatch(r"SUMMARY (\w+)((?: \w+ \d+)+)", line)
        if not match:
            raise BenchError(f"{top}: unparsed line {number}: {line[:120]!r}")
        if match[1] != top:
            raise BenchError(f"{top}: summary of another bench, {match[1]}")
        words = match[2].split()
        summaries.append({name: int(value) for name, value in zip(words[::2], words[1::2])})
    if len(summaries) != 1:
        raise BenchError(f"{top}: {len(summaries)} summary lines, expected one (the bench ended early?)")
    summary = summaries[0]
    if sorted(summary) != sorted(TOPS[top]):
        raise BenchError(f"{top}: summary has {sorted(summary)}, expected {sorted(TOPS[top])}")
    if summary["checks"] == 0:
        raise BenchError(f"{top}: no check was made")
    return summary


def run(command, log, cwd=ROOT, env=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(done.stdout)
    if done.returncode:
        tail = "\n".join(done.stdout.splitlines()[-5:])
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}\n{tail}")
    return done.stdout


def kit_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no kit Verilog {path}")
    return files


def stale_netlists():
    """The routed netlists must come from a flow run on this rtl/seq.sv. A stale one is one failed check."""
    for path in (FLOW_RTL, GATES, SPICE):
        if not path.is_file():
            raise BenchError(f"no {path.relative_to(ROOT)}: run make flow")
    if FLOW_RTL.read_text() != RTL.read_text():
        return ["the routed netlists come from another rtl/seq.sv than this one (make flow)"]
    return []


def used_cells(spice_text):
    return {line.split()[-1] for line in spice_text.splitlines() if line[:1].upper() == "X"}


def cell_mismatches(spice, netlist, config):
    """The kit cells of the configuration must be exactly those of the gate netlist and the bench drivers, and
    signoff must supply each with the kit's pins. Each miss is one failed check."""
    used = used_cells(Path(spice).read_text())
    wanted = used | cdl_to_spice.BENCH_DRIVERS
    missing, unused = cdl_to_spice.listed_cell_differences(used, config)
    kit_spice = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    kit = cdl_to_spice.kit_pins(kit_spice / "sg13g2_stdcell.spice")
    given = cdl_to_spice.kit_pins(netlist)
    misses = [f"{name} is used but not a kit cell of {Path(config).name}" for name in missing]
    misses += [f"{name} is a kit cell of {Path(config).name} but unused" for name in unused]
    misses += [f"{name} has pins {given.get(name)} in {netlist}, {kit.get(name)} in the kit"
               for name in sorted(wanted) if given.get(name) != kit.get(name)]
    return misses


def write_flop_include(gates, path):
    """Macros that set every flop of the gate netlist through its D pin, for the power-up test."""
    flops = re.findall(r"^\s*sg13g2_[a-z]*df\w*\s+(\S+)\s*\(", Path(gates).read_text(), flags=re.M)
    if not flops:
        raise BenchError(f"no flop in {gates}")
    names = [name if not name.startswith("\\") else name + " " for name in flops]
    sets = " \\\n".join(f"  force dut.{name}.D = state[{index}];" for index, name in enumerate(names))
    releases = " \\\n".join(f"  release dut.{name}.D;" for name in names)
    path.write_text(f"`define SEQ_FLOPS {len(flops)}\n`define SEQ_SET_FLOPS(state) \\\n{sets}\n"
                    f"`define SEQ_RELEASE_FLOPS \\\n{releases}\n")
    return len(flops)


def compile_bench(out, variant, top, sources, defines=()):
    binary = out / f"{variant}_{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-I", str(out), *(f"-D{name}" for name in defines), "-o", str(binary),
         str(BENCH), *map(str, sources)], out / f"{variant}_{top}_compile.log")
    return binary


def simulate(out, variant, top, binary):
    return parse_log(run(["vvp", "-n", str(binary)], out / f"{variant}_{top}.log"), top)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "sequencer")))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells that signoff supplies to the benches (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        if not args.netlist:
            raise BenchError("no cell netlist: set SIGNOFF_NETLIST or give --netlist")
        misses = stale_netlists() + cell_mismatches(SPICE, args.netlist, CONFIG)
        for miss in misses:
            print(f"failed: {miss}")
        flops = write_flop_include(GATES, out / "seq_gate_flops.svh")
        print(f"gate netlist: {flops} flops, cells checked against {args.netlist}")

        runs = []
        for variant, sources, defines in (("rtl", [RTL], ()), ("gates", [GATES, *kit_verilog()], ("GATES",))):
            for top in TOPS:
                runs.append((variant, top, compile_bench(out, variant, top, sources, defines)))
        # Longest first: the power-up test on the gates, then on the RTL
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            futures = {run_args: pool.submit(simulate, out, *run_args)
                       for run_args in sorted(runs, key=lambda run_args: (run_args[1] != "seq_reset_tb",
                                                                          run_args[0] != "gates"))}
            results = [futures[run_args].result() for run_args in runs]

        for (variant, top, _), summary in zip(runs, results):
            counts = ", ".join(f"{value} {name.replace('_', ' ')}" for name, value in summary.items())
            print(f"{variant} {top}: {counts}")
            for line in (out / f"{variant}_{top}.log").read_text().splitlines():
                if line.startswith("NOTE "):
                    print(f"{variant} {top}: {line[5:]}")
    except (BenchError, cdl_to_spice.NetlistError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    print(f"failures = {sum(result['failures'] for result in results) + len(misses)}")
    print(f"unknown_outputs = {sum(result.get('unknown_outputs', 0) for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
