"""Simulation time of each bench of a sign-off run, read from its run folders' file times.

Every run folder holds the deck or command files written when the run started and the logs
written as it ran, so the span of its file times is the run's wall time. Each ngspice run is
single-threaded, so on a machine that ran at most one job a core this is its CPU time too.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_folders(root):
    """Every folder under root that holds files and no subfolder."""
    for folder in sorted(path for path in root.rglob("*") if path.is_dir()):
        children = list(folder.iterdir())
        if children and not any(child.is_dir() for child in children):
            yield folder


def span_s(folder):
    times = [path.stat().st_mtime for path in folder.iterdir()]
    return max(times) - min(times)


def table(root):
    """{(bench, corner): seconds} under root/BENCH/CORNER[/...]; mismatch samples add to their corner."""
    seconds = defaultdict(float)
    for folder in run_folders(root):
        parts = folder.relative_to(root).parts
        if len(parts) < 2:
            continue
        corner = parts[1].split("_sample_")[0]
        seconds[(parts[0], corner)] += span_s(folder)
    return seconds


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="a run's spec folder, for example build/signoff/sictock/spec")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"no folder {args.spec}", file=sys.stderr)
        return 1
    seconds = table(args.spec)
    if not seconds:
        print(f"no run folders under {args.spec}", file=sys.stderr)
        return 1
    corners = sorted({corner for _, corner in seconds})
    benches = sorted({bench for bench, _ in seconds})
    print("| Bench | " + " | ".join(corners) + " | all, min |")
    print("|---" * (len(corners) + 2) + "|")
    total = 0.0
    for bench in benches:
        row = [seconds.get((bench, corner)) for corner in corners]
        whole = sum(value for value in row if value)
        total += whole
        cells = ["" if value is None else f"{value:.0f}" for value in row]
        print(f"| {bench} | " + " | ".join(cells) + f" | {whole / 60:.1f} |")
    print(f"| all | " + " | ".join("" for _ in corners) + f" | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
