#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import inline, spice_environment  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# typical corner of the locked limits
CORNER = [
    f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt",
    f".lib {MODELS / 'cornerRES.lib'} res_typ",
    f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
    ".temp 27",
    ".param vdd=1.2 vref=0.5",
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TROUBLE = re.compile(r"^\s*error\b|\berror:|timestep too small|aborted|no such vector|failed!", re.I)
KEYS = {"about", "bench", "replace", "stand_in", "circuit", "expect", "missing", "printed", "fails"}

# A case is limited by a count and not by the machine's speed: ngspice stops each analysis
# after POINTS points (its 'stop after'), about ten times the 43,123 of the longest case, and
# a case that stops there fails. The time-out only ends a run that hangs within one point.
POINTS = 500000
STOPPED = "condition met: stop"


def project_cells():
    with open(ROOT / "signoff" / "pavoc.toml", "rb") as file:
        config = tomllib.load(file)
    return config["library"]["cells"], config.get("spice", {}).get("options", "")


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


# the leaf as a plain subcircuit, as make netlists writes it
def wrapped_cell(cell):
    return (ROOT / "build" / "cells" / f"{cell}.subckt.spice").read_text()


# a subckt of a later stand-in file replaces the one of the same name in an earlier file
def without_subckts(text, names):
    block = re.compile(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*$", re.M | re.S | re.I)
    return block.sub(lambda match: "" if match.group(1).lower() in names else match.group(0), text)


def stand_in_files(paths):
    texts = [(CASES / path).read_text() for path in paths]
    return [without_subckts(text, set().union(*map(subckt_names, texts[index + 1:])))
            for index, text in enumerate(texts)]


def build_deck(name, case, folder):
    bench = ROOT / case["bench"]
    # the case's parameters go first, because ngspice takes the braces of a B-source
    # from the first value a parameter is given
    stand_ins = "\n".join([case.get("circuit", ""), *stand_in_files(case.get("stand_in", []))])
    defined = subckt_names(stand_ins)

    cells, options = project_cells()
    real = [wrapped_cell(cell) for cell in cells if cell.lower() not in defined]

    lines = bench.read_text().splitlines()
    deck = [lines[0], *CORNER, f".option {options}", f".include {STDCELLS}", *real, stand_ins]
    removed = (bench.parent / case["replace"]).resolve() if case.get("replace") else None
    replaced = inline(lines[1:], bench.parent, deck, removed)
    if removed and not replaced:
        raise ValueError(f"{case['bench']} has no include of {case['replace']}")

    text = "\n".join(deck).splitlines()
    starts = [index for index, line in enumerate(text) if re.match(r"\s*\.control\b", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} .control sections, expected one")
    text.insert(starts[0] + 1, f"stop after {POINTS}")

    folder.mkdir(parents=True, exist_ok=True)
    spice_environment(folder)
    (folder / "run.sp").write_text("\n".join(text) + "\n")


def run_case(path, timeout):
    name = path.stem
    folder = BUILD / name
    try:
        with open(path, "rb") as file:
            case = tomllib.load(file)
        unknown = set(case) - KEYS
        if unknown:
            raise ValueError(f"unknown keys {', '.join(sorted(unknown))}")
        build_deck(name, case, folder)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        return name, [f"cannot build the deck: {error}"], []

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
        log = result.stdout + result.stderr
        status = result.returncode
    except subprocess.TimeoutExpired:
        return name, [f"no end after {timeout} s"], []
    (folder / "run.log").write_text(log)

    figures, garbled = {}, {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        figure, value = match.groups()
        if NUMBER.match(value):
            figures[figure] = float(value)
        else:
            garbled[figure] = line.strip()
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    clean = status == 0 and not trouble

    expect = case.get("expect", {})
    missing = case.get("missing", [])
    printed = case.get("printed", [])
    fails = case.get("fails")
    problems = []
    if STOPPED in log:
        problems.append(f"stopped after {POINTS} points of one analysis")
    if not expect and not missing and not fails:
        problems.append("the case expects nothing")

    # a run that must fail, for the reason given
    if fails:
        if clean:
            problems.append(f"run passed, expected it to fail with '{fails}'")
        elif fails not in log:
            problems.append(f"run failed without '{fails}': {trouble[0] if trouble else 'no message'}")

    # figures with a known answer need a clean run
    if expect and not clean:
        problems.append(f"run failed (exit {status}): {trouble[0] if trouble else 'no message'}")
    for figure, (value, tolerance) in expect.items():
        if figure in garbled:
            problems.append(f"unparsed: {garbled[figure]}")
        elif figure not in figures:
            problems.append(f"{figure} not printed")
        elif not abs(figures[figure] - value) <= tolerance:
            problems.append(f"{figure} = {figures[figure]:.6g}, expected {value:g} +- {tolerance:g}")

    # a garbled input must leave its figure out, or fail the run
    for figure in missing:
        if figure in figures:
            problems.append(f"{figure} = {figures[figure]:.6g} printed, expected none")

    # a case that leaves a figure out must still reach the end of its deck
    for figure in printed:
        if figure not in figures:
            problems.append(f"{figure} not printed, so the deck did not reach its end")

    # in a case with answers, every printed figure must be a number
    if not missing:
        problems += [f"unparsed: {line}" for figure, line in garbled.items() if figure not in expect]

    shown = [f"{figure} = {figures[figure]:.6g}" for figure in expect if figure in figures]
    shown += [f"no {figure}" for figure in missing if figure not in figures]
    shown += [f"{figure} = {figures[figure]:.6g}" for figure in printed if figure in figures]
    return name, problems, shown


def main():
    parser = argparse.ArgumentParser(description="known-answer cases of the benches' own measurements")
    parser.add_argument("cases", nargs="*", help="case names, default all")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=1200, help="seconds, a guard against a hang")
    arguments = parser.parse_args()

    paths = sorted(CASES.glob("*.toml"))
    if arguments.cases:
        paths = [path for path in paths if path.stem in arguments.cases]
    if not paths:
        print("no cases found")
        return 1

    known = [line.strip() for line in (ROOT / "tests" / "known_misses").read_text().splitlines()
             if line.strip() and not line.startswith("#")]

    passed = failed = listed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, problems, shown in pool.map(lambda path: run_case(path, arguments.timeout), paths):
            figures = ", ".join(shown) or "no figure"
            if not problems:
                passed += 1
                print(f"pass {name}: {figures}")
                continue
            line = f"FAIL {name}: {'; '.join(problems)}"
            if any(pattern in line for pattern in known):
                listed += 1
                print(f"known miss: {line}")
            else:
                failed += 1
                print(line)

    print(f"{passed} passed, {failed} failed, {listed} known misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
