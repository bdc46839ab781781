"""ngspice CPU time of every deck run of a sign-off, the wall time of every command run and every fault."""

import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_times(folder):
    """{(bench, run): seconds} for every run.log under folder/spec."""
    times = {}
    for log in sorted(Path(folder, "spec").glob("*/*/run.log")):
        found = TIME.findall(log.read_text(errors="replace"))
        if not found:
            raise SystemExit(f"bench_times: {log} prints no analysis time")
        times[(log.parent.parent.name, log.parent.name)] = sum(float(value) for value in found)
    if not times:
        raise SystemExit(f"bench_times: no bench runs under {folder}/spec")
    return times


def command_times(folder):
    """{(bench, run): seconds} for every command bench's run, from its command line being written to its log's end."""
    times = {}
    for log in sorted(Path(folder, "spec").glob("*/*/command.log")):
        start = log.with_name("command.log.cmd")
        if not start.is_file():
            raise SystemExit(f"bench_times: {log} has no {start.name} beside it")
        times[(log.parent.parent.name, log.parent.name)] = log.stat().st_mtime - start.stat().st_mtime
    return times


def summary(times):
    """Per bench: runs, the sum and the longest run."""
    rows = {}
    for (bench, _), seconds in times.items():
        runs, total, longest = rows.get(bench, (0, 0.0, 0.0))
        rows[bench] = (runs + 1, total + seconds, max(longest, seconds))
    return rows


def fault_times(folder):
    """{fault: seconds} from the first file that the fault check wrote in its folder to the last."""
    times = {}
    faults = Path(folder, "faults")
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        stamps = [path.stat().st_mtime for path in fault.rglob("*") if path.is_file()]
        if not stamps:
            raise SystemExit(f"bench_times: fault folder {fault} holds no file")
        times[fault.name] = max(stamps) - min(stamps)
    return times


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/alma_tia"
    times = run_times(folder)
    print("deck         runs   CPU s total   CPU s longest run")
    for bench, (runs, total, longest) in sorted(summary(times).items()):
        print(f"{bench:12} {runs:4}   {total:11.1f}   {longest:17.1f}")
    print(f"all          {len(times):4}   {sum(times.values()):11.1f}")
    commands = command_times(folder)
    if commands:
        print("command      runs   wall s longest run")
        for bench, (runs, _, longest) in sorted(summary(commands).items()):
            print(f"{bench:12} {runs:4}   {longest:18.0f}")
    faults = fault_times(folder)
    if faults:
        print("fault                              wall s")
        for name, seconds in faults.items():
            print(f"{name:34} {seconds:6.0f}")


if __name__ == "__main__":
    main()
