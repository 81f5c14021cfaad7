import re
import sys
from pathlib import Path

# a figure of a deck's log or of the model's parameter file: "name = number"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)(?:\s+\w+=.*)?\s*$", re.I)
RUN = re.compile(r"^crossing_(exit|seconds|commit|kit) = (.*)$")


def read(log):
    """The figures of one bench run: every point's log and parameter file, keyed point/name."""
    run = {"figures": {}, "exit": None, "seconds": None, "commit": None, "kit": None, "log": log}
    if not log.exists():
        run["error"] = "no log"
        return run
    for line in log.read_text(errors="replace").splitlines():
        match = RUN.match(line.strip())
        if match:
            run[match.group(1)] = match.group(2)
    bench = log.parent.name
    points = log.with_suffix("") / "spec" / bench
    for folder in sorted(points.glob("*")) if points.is_dir() else []:
        for name in ("run.log", "command.log", "model.par"):
            path = folder / name
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    key = f"{folder.name}/{'par:' if name == 'model.par' else ''}{match.group(1).lower()}"
                    run["figures"][key] = float(match.group(2))
    # a run whose signoff exit was not 0 only because a row missed still has its figures
    if run["exit"] is None:
        run["error"] = "unfinished"
    elif run["exit"] != "0" and not run["figures"]:
        run["error"] = f"exit {run['exit']} with no figure"
    else:
        run["error"] = None
    return run


def shown(value):
    return "missing" if value is None else f"{value:.6g}"


def compare(first, second):
    name = f"{first['log'].parent.name} at {first['log'].stem}"
    print(f"## {name}\n")
    print(f"- {first['log']}: exit {first['exit']}, {first['seconds']} s, commit {first['commit']}, kit {first['kit']}")
    print(f"- {second['log']}: exit {second['exit']}, {second['seconds']} s, commit {second['commit']}, "
          f"kit {second['kit']}\n")
    keys = sorted(set(first["figures"]) | set(second["figures"]))
    same = [key for key in keys if first["figures"].get(key) == second["figures"].get(key)]
    different = [key for key in keys if key not in same]
    print(f"{len(keys)} figures, {len(same)} equal to every printed digit, {len(different)} different.\n")
    if different:
        print("| figure | first | second | difference |")
        print("|---|---|---|---|")
        for key in different:
            a, b = first["figures"].get(key), second["figures"].get(key)
            delta = f"{b - a:.3g}" if a is not None and b is not None else ""
            print(f"| {key} | {shown(a)} | {shown(b)} | {delta} |")
        print()
    return bool(first["error"] or second["error"])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare.py FIRST SECOND (two bench logs, or two folders of BENCH/CORNER.log)")
    first, second = map(Path, sys.argv[1:])
    if first.is_dir() != second.is_dir():
        sys.exit("compare.py: give two logs or two folders")
    if first.is_dir():
        pairs = [(log, second / log.relative_to(first)) for log in sorted(first.glob("*/*.log"))]
    else:
        pairs = [(first, second)]
    if not pairs:
        sys.exit(f"compare.py: no bench logs in {first}")
    failed = False
    for one, other in pairs:
        failed |= compare(read(one), read(other))
    # a run that did not finish, or printed no figure, is reported above and fails the comparison
    sys.exit(1 if failed else 0)


main()
