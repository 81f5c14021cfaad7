#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import spice_environment  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BUILD = ROOT / "build" / "tests" / "logic_modes"

VDD = 1.2
SYNC_CYCLES = 2
WAKE_CYCLES = 26
CONVERSION_CYCLES = 17
WAKE_EDGES = SYNC_CYCLES + WAKE_CYCLES

# The clock rises at odd and falls at even microseconds. comp is held low, so every
# trial is kept and a finished conversion gives 255.
CODE = 255
# the second trial: the msb decided, bit 6 on trial
TRIAL = 192
# a measure prints "name = value", and a max adds "at= time"
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TROUBLE = re.compile(r"^\s*error\b|\berror:|timestep too small|aborted|no such vector|failed!", re.I)
OUTPUTS = ["cm", "smp", "pd_a", "ready", "valid"]


class Schedule:
    def __init__(self):
        self.start = [(0.0, 0.0)]
        self.rst_n = [(0.0, 0.0)]
        self.pd = [(0.0, 0.0)]
        self.measures = []
        self.checks = []

    @staticmethod
    def step(wave, time, level):
        wave.append((time, wave[-1][1]))
        wave.append((time + 0.005, level))

    def level(self, name, signal, time, expected):
        self.measures.append(f"meas tran {name} find v({signal}) at={time:g}u")
        self.checks.append((name, "level", expected))

    def code(self, name, bus, time, expected):
        for bit in range(8):
            self.measures.append(f"meas tran {name}_{bit} find v({bus}{bit}) at={time:g}u")
        self.checks.append((name, "code", expected))

    def rise(self, name, signal, after, expected):
        self.measures.append(f"meas tran {name} when v({signal})={VDD / 2:g} rise=1 td={after:g}u")
        self.checks.append((name, "time", expected if isinstance(expected, tuple) else (expected,)))

    def highest(self, name, signal, begin, end, expected):
        self.measures.append(f"meas tran {name} max v({signal}) from={begin:g}u to={end:g}u")
        self.checks.append((name, "level", expected))

    def pulse_start(self, base):
        self.step(self.start, base + 0.2, VDD)
        self.step(self.start, base + 1.8, 0.0)

    # a whole conversion from the rising edge at base + 1, with valid 17 cycles later
    def conversion(self, name, base):
        self.pulse_start(base)
        valid_edge = base + 1 + 2 * CONVERSION_CYCLES
        self.rise(f"{name}_valid", "valid", base + 1.5, valid_edge)
        self.code(f"{name}_data", "data", valid_edge + 0.5, CODE)
        return base + 2 * CONVERSION_CYCLES + 4

    def mode_change(self, name, by_reset, asserted, released, base, held):
        self.pulse_start(base)
        wave = self.rst_n if by_reset else self.pd
        active, idle = (0.0, VDD) if by_reset else (VDD, 0.0)

        # The edge at base + 7 sets the second trial, so the plates change on it. An edge
        # that coincides with the assertion may clear the code.
        self.level(f"{name}_converting", "cm", base + 6.5, 0)
        assert_at = {"rising": base + 7, "falling": base + 8, "between": base + 7.6}[asserted]
        next_edge = base + 9
        self.step(wave, assert_at, active)
        for output, expected in zip(OUTPUTS, [1, 0, 1, 0, 0]):
            self.level(f"{name}_{output}_at_once", output, assert_at + 0.2, expected)
        self.code(f"{name}_data_at_once", "data", assert_at + 0.2, 0 if by_reset else held)
        self.code(f"{name}_dac_at_once", "d", next_edge - 0.2, (TRIAL, 0) if asserted == "rising" else TRIAL)
        self.code(f"{name}_dac_after_edge", "d", next_edge + 0.2, 0)

        release_at = {"rising": base + 15, "falling": base + 14, "between": base + 15.6}[released]
        self.step(wave, release_at, idle)
        first_edge = release_at + 1 if released != "between" else release_at + 1.4
        if released == "rising":
            ready = (release_at + 2 * (WAKE_EDGES - 1), release_at + 2 * WAKE_EDGES)
        else:
            ready = (first_edge + 2 * (WAKE_EDGES - 1),)
        self.rise(f"{name}_ready", "ready", assert_at + 0.5, ready)
        # a few microseconds past ready, on an even microsecond like base
        end = base + 2 * math.ceil((15 + 2 * WAKE_EDGES + 5) / 2)
        self.highest(f"{name}_valid_abandoned", "valid", assert_at - 0.5, end - 0.2, 0)
        self.code(f"{name}_data_after_wake", "data", end - 0.2, 0 if by_reset else held)
        return end

    def pwl(self, wave):
        return " ".join(f"{time:g}u {level:g}" for time, level in wave)


def build():
    schedule = Schedule()
    release = 2.3
    schedule.step(schedule.rst_n, release, VDD)
    schedule.rise("reset_ready", "ready", 0.5, (release + 0.7 + 2 * (WAKE_EDGES - 1),))

    # the first start comes after ready, on an even microsecond
    base = 2.0 * math.ceil((release + 0.7 + 2 * (WAKE_EDGES - 1)) / 2)
    base = schedule.conversion("first", base)
    cases = [
        ("pd_rising", False, "rising", "rising"),
        ("pd_falling", False, "falling", "falling"),
        ("pd_between", False, "between", "rising"),
        ("rst_rising", True, "rising", "rising"),
        ("rst_falling", True, "falling", "falling"),
        ("rst_between", True, "between", "between"),
    ]
    held = CODE
    for name, by_reset, asserted, released in cases:
        if by_reset and held == 0:
            base = schedule.conversion(f"before_{name}", base)
            held = CODE
        base = schedule.mode_change(name, by_reset, asserted, released, base, held)
        if by_reset:
            held = 0
    base = schedule.conversion("last", base)
    return schedule, base


def deck_text(schedule, stop):
    text = (ROOT / "spice" / "pavoc.spice").read_text()
    match = re.search(r"^\.subckt pavoc_logic\b.*?^\.ends pavoc_logic\b[^\n]*", text, re.M | re.S)
    if not match:
        raise SystemExit("logic_modes: spice/pavoc.spice has no subckt pavoc_logic")
    logic = match.group(0).replace("$ROOT", str(ROOT))
    lines = [
        "pavoc_logic alone: reset and pd against the clock edges",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        f".param vdd={VDD}",
        f".include {STDCELLS}",
        logic,
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)",
        "rclk clk_src clk 100",
        f"vrst rst_src 0 pwl({schedule.pwl(schedule.rst_n)})",
        "rrst rst_src rst_n 1k",
        f"vpd pd_src 0 pwl({schedule.pwl(schedule.pd)})",
        "rpd pd_src pd 1k",
        f"vstart start_src 0 pwl({schedule.pwl(schedule.start)})",
        "rstart start_src start 1k",
        "vcomp comp 0 0",
        "xlogic clk rst_n start pd comp smp cm comp_clk pd_a d7 d6 d5 d4 d3 d2 d1 d0",
        "+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready vdd 0 vddd 0 pavoc_logic",
        ".control",
        f"tran 10n {stop:g}u 0 20n",
        *schedule.measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bit_of(value):
    if value > 0.9 * VDD:
        return 1
    if value < 0.1 * VDD:
        return 0
    return None


def judge(schedule, figures):
    results = []
    for name, kind, expected in schedule.checks:
        if kind == "code":
            values = [figures.get(f"{name}_{bit}") for bit in range(8)]
            if any(value is None for value in values):
                results.append((name, False, "no figure"))
                continue
            bits = [bit_of(value) for value in values]
            if None in bits:
                results.append((name, False, "a bit between levels"))
                continue
            code = sum(bit << index for index, bit in enumerate(bits))
            allowed = expected if isinstance(expected, tuple) else (expected,)
            wanted = " or ".join(map(str, allowed))
            results.append((name, code in allowed, f"{code}, expected {wanted}"))
        elif kind == "level":
            value = figures.get(name)
            if value is None:
                results.append((name, False, "no figure"))
                continue
            bit = bit_of(value)
            results.append((name, bit == expected, f"{value:.3g} V, expected {expected}"))
        else:
            value = figures.get(name)
            if value is None:
                results.append((name, False, "no figure"))
                continue
            edge = round(value * 1e6, 3)
            # outputs follow the clock edge through two buffers and the co-simulation's 1 ns
            matched = any(0 < value * 1e6 - time < 0.05 for time in expected)
            wanted = " or ".join(f"{time:g}" for time in expected)
            results.append((name, matched, f"{edge:g} us, expected just after {wanted} us"))
    return results


def main():
    parser = argparse.ArgumentParser(description="pavoc_logic alone in ngspice, reset and pd against the clock")
    parser.add_argument("--timeout", type=int, default=600)
    arguments = parser.parse_args()

    library = ROOT / "build" / "cosim" / "pavoc_cosim.so"
    if not library.exists():
        print(f"logic_modes: no {library.relative_to(ROOT)}, run make cosim")
        return 1

    schedule, stop = build()
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "run.sp").write_text(deck_text(schedule, stop + 1))
    environment = spice_environment(BUILD)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=BUILD, env=environment,
                                capture_output=True, text=True, timeout=arguments.timeout)
    except subprocess.TimeoutExpired:
        print(f"logic_modes: ngspice did not finish in {arguments.timeout} s")
        return 1
    log = result.stdout + result.stderr
    (BUILD / "run.log").write_text(log)

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.match(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    known = [line.strip() for line in (ROOT / "tests" / "known_misses").read_text().splitlines()
             if line.strip() and not line.startswith("#")]

    passed = failed = listed = 0
    if result.returncode != 0 or trouble:
        failed += 1
        reason = trouble[0] if trouble else f"exit code {result.returncode}"
        print(f"FAIL logic_modes: ngspice failed: {reason}; see {(BUILD / 'run.log').relative_to(ROOT)}")
    for name, good, detail in judge(schedule, figures):
        if good:
            passed += 1
            continue
        line = f"FAIL logic_modes {name}: {detail}"
        if any(pattern in line for pattern in known):
            listed += 1
            print(f"known miss: {line}")
        else:
            failed += 1
            print(line)
    warnings = sum("in the past" in line or "impossible delay" in line for line in log.splitlines())
    print(f"logic_modes: {passed} passed, {failed} failed, {listed} known misses, "
          f"{warnings} co-simulation timing warnings")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
