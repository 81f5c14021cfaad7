#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

GROUPS = [f"c_b{bit}" for bit in range(7, -1, -1)] + ["c_dummy"]
SWEEP = range(9)
LEAKAGE = [f"leak_top_a_{index}" for index in SWEEP] + [f"leak_hold_a_{index}" for index in SWEEP]

# block run, deck, figures it must print, and whether its operating point must converge
# without ngspice's transient fallback. The wake run starts from 0 V and the offset search
# settles its own latches. At ss and 1.32 V the comparator's floating tail nodes in reset
# stop the DC solver in the capacitance run, whose AC currents are then taken at the reset
# state that the fallback reaches from its supply ramp, as a conversion finds it. The trial
# run may start from the fallback too, because block_parameters checks that vrefp sits
# still before the trial and agrees with the settled wake run. In the noise run the forced
# copy's drains, latch and clock are held by sources, so the fallback finds the same point.
RUNS = [
    ("capacitance", BLOCKS / "capacitance.sp", GROUPS + ["c_top_total", "c_hold_total"], False),
    ("leakage", BLOCKS / "leakage.sp", ["leak_points"] + LEAKAGE, True),
    ("wake", BLOCKS / "wake.sp", ["vrefp_v", "vcm_v", "t_ready_us", "vrefp_drift_v", "vrefp_late_error_v",
                                  "settle_band_v"], False),
    ("trial", BLOCKS / "trial.sp", ["vrefp_error_128_v", "vrefp_error_64_v", "vin_128_v", "vrefp_tracking_v",
                                    "vrefp_start_drift_v"], False),
    ("offset", ROOT / "benches" / "offset.sp", ["offset_mv", "kickback_mv", "repeat_ok"], False),
    ("noise", BLOCKS / "noise.sp", ["noise_v", "t_int_ns", "noise_density_v_rthz", "noise_bandwidth_hz"], False),
]

# physical range of each parameter, in SI units
UNIT_CAP = (4e-15, 15e-15)
RANGES = {
    **{name: (UNIT_CAP[0], UNIT_CAP[1] * 256) for name in GROUPS},
    "c_dummy": UNIT_CAP,
    "c_top_total": (1.2e-12, 4e-12),
    "c_hold_total": (1.2e-12, 4e-12),
    **{name: (-1e-7, 1e-7) for name in LEAKAGE},
    "vrefp_v": (0.7, 0.9),
    "vcm_v": (0.35, 0.45),
    "t_ready_us": (0.1, 55),
    "vrefp_error_128_v": (-0.3, 0.3),
    "vrefp_error_64_v": (-0.3, 0.3),
    "vin_128_v": (0, 0.01),
    "offset_v": (-5e-3, 5e-3),
    "kick_v": (-5e-3, 5e-3),
    "noise_v": (1e-6, 5e-3),
    "t_int_ns": (5, 1000),
    "noise_density_v_rthz": (1e-9, 1e-6),
    "temp_c": (-55, 150),
}

TROUBLE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|\berror:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such (command|vector|variable)|is not a valid .* line, ignored|"
                     r"^undefined parameter|unable to open input file|failed!|not available or has zero length|"
                     r"^too (few|many) parameters for subcircuit|unknown subckt", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# a deck's own echo of a figure, "name = value", as against the padded line of a measure
ECHOED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
CORNER_PARAMETER = re.compile(r"\s(vdd|vref)\s*=\s*(\{[^}]*\}|\S+)", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)


class BlockError(Exception):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; the block runs take the corner from signoff")
    path = Path(value)
    if not path.is_file():
        raise BlockError(f"{name} names {path}, which does not exist")
    return path


# The project's own files are inlined, so that $ROOT in pavoc.spice reaches the d_cosim
# model and a test's stand-in can take the place of a nested include (removed). Other
# includes get absolute paths. Returns whether the removed file was met.
def inline(lines, folder, deck, removed=None):
    met = False
    for line in lines:
        include = INCLUDE.match(line)
        if include:
            target = (folder / include.group(1).strip("\"'")).resolve()
            if target == removed:
                met = True
                continue
            if target.is_relative_to(ROOT):
                met |= inline(target.read_text().splitlines(), target.parent, deck, removed)
                continue
            line = f".include {target}"
        deck.append(line.replace("$ROOT", str(ROOT)))
    return met


# The header owns vdd, vref and the temperature, so a deck's own defaults for running by
# hand are dropped. ngspice gives a B-source the first value of a parameter defined twice.
def corner_lines(lines, deck_path):
    kept = []
    for line in lines:
        if re.match(r"^\s*\.temp\b", line, re.I):
            raise BlockError(f"{deck_path} sets its own temperature")
        if re.match(r"^\s*\.param\b", line, re.I):
            line = CORNER_PARAMETER.sub("", line)
            if not line.strip()[len(".param"):].strip():
                continue
        kept.append(line)
    return kept


def run_copy(deck_path, header, netlist):
    lines = Path(deck_path).read_text().splitlines()
    body = []
    inline(lines[1:], Path(deck_path).parent, body)
    body = corner_lines(body, deck_path)
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    cells = netlist.read_text().lower()
    if re.search(r"\bsg13g2_(?!stdcell)\w+", "\n".join(body)) and ".subckt sg13g2_" not in cells:
        deck.append(f".include {STDCELLS}")
    return "\n".join(deck + body) + "\n"


def spice_environment(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def figures_of(log, pattern=FIGURE):
    found = {}
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                found[match.group(1).lower()] = math.nan
    return found


def run_deck(deck_path, folder, header=None, netlist=None, strict_op=False, timeout=1800, echoed=False):
    header = Path(header or environment_file("SIGNOFF_HEADER")).resolve()
    netlist = Path(netlist or environment_file("SIGNOFF_NETLIST")).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(run_copy(deck_path, header, netlist))

    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=spice_environment(folder),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{folder.name}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(log)

    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        reason = trouble[0] if trouble else f"exit code {result.returncode}"
        raise BlockError(f"{folder.name}: ngspice failed: {reason}; see {folder / 'run.log'}")
    if strict_op and "Transient op started" in log:
        raise BlockError(f"{folder.name}: the operating point converged only by the transient fallback")

    temperatures = {float(value) for value in TEMPERATURE.findall(log)}
    expected = os.environ.get("SIGNOFF_TEMP")
    if not temperatures:
        raise BlockError(f"{folder.name}: the deck ran no analysis")
    if expected and any(abs(value - float(expected)) > 0.01 for value in temperatures):
        raise BlockError(f"{folder.name}: ran at {sorted(temperatures)} C, not at the corner's {expected} C")
    return figures_of(log, ECHOED if echoed else FIGURE)


def expect(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"{run}: no figure {', '.join(missing)}")
    broken = [name for name in names if not math.isfinite(figures[name])]
    if broken:
        raise BlockError(f"{run}: {', '.join(broken)} did not come out as a number")
    return {name: figures[name] for name in names}


def require(condition, message):
    if not condition:
        raise BlockError(message)


def block_parameters(folder):
    folder = Path(folder)
    temp = os.environ.get("SIGNOFF_TEMP")
    require(temp is not None, "SIGNOFF_TEMP is not set; the block runs take the corner from signoff")
    runs = {name: expect(run_deck(deck, folder / name, strict_op=strict), names, name)
            for name, deck, names, strict in RUNS}

    capacitance = runs["capacitance"]
    leakage = runs["leakage"]
    wake = runs["wake"]
    trial = runs["trial"]
    offset = runs["offset"]
    noise = runs["noise"]

    parameters = {name: capacitance[name] for name in GROUPS + ["c_top_total", "c_hold_total"]}
    require(capacitance["c_top_total"] > sum(capacitance[name] for name in GROUPS),
            "capacitance: the top-plate node is smaller than its groups")

    require(leakage["leak_points"] == len(SWEEP), f"leakage: the sweep has {leakage['leak_points']:g} points")
    require(any(leakage[name] != 0 for name in LEAKAGE), "leakage: every current is exactly zero")
    parameters.update({name: leakage[name] for name in LEAKAGE})

    # the reference has settled when the wake run ends, and the trial run starts from it
    band = wake["settle_band_v"]
    require(wake["vrefp_late_error_v"] < band, "wake: vrefp is not within 0.1 LSB over the last 10 us")
    require(wake["vrefp_drift_v"] < band / 4, "wake: vrefp still drifts at the end of the run")
    require(abs(wake["vcm_v"] - wake["vrefp_v"] / 2) < 2e-3, "wake: vcm is not half of vrefp")
    require(trial["vrefp_start_drift_v"] < band / 4, "trial: vrefp moves before the trial, so the start is unsettled")
    require(abs(trial["vrefp_tracking_v"] - wake["vrefp_v"]) < band,
            "trial: the operating point's vrefp differs from the settled wake run by 0.1 LSB or more")
    parameters.update({name: wake[name] for name in ["vrefp_v", "vcm_v", "t_ready_us"]})
    parameters.update({name: trial[name] for name in ["vrefp_error_128_v", "vrefp_error_64_v", "vin_128_v"]})

    require(offset["repeat_ok"] == 1, "offset: the repeated search points disagree")
    parameters["offset_v"] = offset["offset_mv"] / 1000
    parameters["kick_v"] = offset["kickback_mv"] / 1000

    require(noise["noise_v"] > 0 and noise["noise_density_v_rthz"] > 0, "noise: the comparator is silent")
    require(abs(noise["noise_bandwidth_hz"] * 2 * noise["t_int_ns"] * 1e-9 - 1) < 1e-3,
            "noise: the bandwidth is not 1/(2 t_int)")
    parameters.update({name: noise[name] for name in ["noise_v", "t_int_ns", "noise_density_v_rthz"]})

    parameters["temp_c"] = float(temp)

    outside = [f"{name} = {value:g}" for name, value in parameters.items()
               if not RANGES[name][0] <= value <= RANGES[name][1]]
    require(not outside, f"outside the physical range: {', '.join(outside)}")
    return parameters


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        require(folder.name, "SIGNOFF_DIR is not set; the block runs take the corner from signoff")
        parameters = block_parameters(folder)
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
