# ------------------------------------------------------------------------------
# benchtimes.py    CPU time of each sign-off bench
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = "tt,slow_hot,slow_cold,fast_cold,fast_hot"


def timed_bench(config, bench, out):
    """Run one bench at every corner on one job; its CPU seconds by rusage."""
    timer = shutil.which("time", path="/usr/bin")
    if timer is None:
        raise SystemExit("GNU time (/usr/bin/time) is missing")
    command = [timer, "-f", "%U %S", "-o", str(Path(out) / f"{bench}.time"), "signoff", "sim",
               config, bench, "--corner", CORNERS, "-j", "1", "--out", str(Path(out) / bench)]
    with open(Path(out) / f"{bench}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"bench {bench} failed, see {out}/{bench}.log")


def runs(folder):
    """Run folders of one bench."""
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing")
    return [path for path in folder.iterdir() if path.is_dir()]


def report(out, spec, benches):
    """CPU of each bench, and the same per run scaled to the runs of the spec check.

    signoff sim also runs a row's supply or sample cases at corners where the
    spec check does not, so the bench's own runs and the check's may differ.
    """
    print(f"{'Bench':<12} {'runs':>5} {'CPU':>9} {'per run':>9} {'check runs':>11} {'check CPU':>10}")
    total = 0.0
    for bench in benches:
        words = (Path(out) / f"{bench}.time").read_text().split()
        if len(words) < 2:
            raise SystemExit(f"no time recorded for {bench}")
        cpu = float(words[-2]) + float(words[-1])
        here = len(runs(Path(out) / bench / "spec" / bench))
        check = len(runs(Path(spec) / bench))
        total += cpu / here * check
        print(f"{bench:<12} {here:>5} {cpu:>8.1f}s {cpu / here:>8.1f}s {check:>11} "
              f"{cpu / here * check:>9.1f}s")
    print(f"{'spec check':<12} {'':>5} {'':>9} {'':>9} {'':>11} {total:>9.1f}s")


def main(arguments):
    if len(arguments) < 5:
        raise SystemExit("usage: python -m rapier.benchtimes CONFIG OUT JOBS SPEC_RUNS BENCH...")
    config, out, jobs, spec, benches = (arguments[0], Path(arguments[1]), int(arguments[2]),
                                        Path(arguments[3]), arguments[4:])
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda bench: timed_bench(config, bench, out), benches))
    report(out, spec, benches)


if __name__ == "__main__":
    main(sys.argv[1:])
