"""ngspice CPU time of every bench run of a sign-off, summed over the circuits of each deck, and each fault's wall time."""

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
    benches = sorted({bench for bench, _ in times})
    print("bench    runs   CPU s total   CPU s longest run")
    for bench in benches:
        runs = [seconds for (name, _), seconds in times.items() if name == bench]
        print(f"{bench:8} {len(runs):4}   {sum(runs):11.1f}   {max(runs):17.1f}")
    print(f"all      {len(times):4}   {sum(times.values()):11.1f}")
    faults = fault_times(folder)
    if faults:
        print("fault                              wall s")
        for name, seconds in faults.items():
            print(f"{name:34} {seconds:6.0f}")


if __name__ == "__main__":
    main()
