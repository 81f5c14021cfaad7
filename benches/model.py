#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import BlockError, block_parameters, run_deck  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "pavoc_model.sv", ROOT / "rtl" / "sar_control.sv",
           KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

SINE_SAMPLES = 4096
SINE_CYCLES = 103
RAMP_SAMPLES = 256 * 32
LSB = 0.8 / 256
LEVELS = [0, 36, 73, 109, 146, 182, 219, 255]

# the convert deck takes 18 to 19 minutes a corner on one thread
CONVERT_SECONDS = 3600

# the parameters that pavoc_model reads, in the order written
PARAMETERS = ([f"c_b{bit}" for bit in range(8)] + ["c_dummy", "c_top_total", "c_hold_total"]
              + [f"leak_top_a_{index}" for index in range(9)] + [f"leak_hold_a_{index}" for index in range(9)]
              + ["vrefp_v", "vcm_v", "vref_v", "t_ready_us", "vrefp_error_128_v", "vrefp_error_64_v", "vin_128_v", "offset_v",
                 "kick_v", "noise_v", "temp_c", "seed_sample", "seed_comparator"])

SEEDS = {"seed_sample": 20261, "seed_comparator": 7919}


class RecordError(Exception):
    pass


def write_parameters(values, path):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"model parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise RecordError(f"model parameter {name} is {values[name]}")
    path.write_text("".join(f"{name} = {values[name]:.9g}\n" for name in PARAMETERS))


def compile_model(folder):
    binary = folder / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    # Icarus says sorry for specify paths of other cells in the kit's file, which are no error
    if result.returncode != 0:
        errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
        raise RecordError(f"iverilog failed: {' '.join(errors[:3])}")
    return binary


def run_model(binary, parameters, mode, samples, record):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameters}", f"+mode={mode}",
                             f"+samples={samples}", f"+record={record}"],
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    trouble = [line for line in output.splitlines() if "FATAL" in line or "ERROR" in line]
    if result.returncode != 0 or trouble:
        reason = trouble[0] if trouble else output.strip()[-300:]
        raise RecordError(f"the model run {mode} failed (exit {result.returncode}): {reason}")
    return read_record(record, samples)


# one code a line, then "end N" with the count the testbench converted
def read_record(path, samples):
    lines = Path(path).read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or not lines[-1].startswith("end "):
        raise RecordError(f"{path}: no end line")
    codes = []
    for number, line in enumerate(lines[:-1], 1):
        if not line.strip().isdigit():
            raise RecordError(f"{path}:{number}: not a code: {line!r}")
        code = int(line)
        if code > 255:
            raise RecordError(f"{path}:{number}: code {code} out of range")
        codes.append(code)
    if lines[-1] != f"end {len(codes)}" or len(codes) != samples:
        raise RecordError(f"{path}: {len(codes)} codes and '{lines[-1]}', {samples} expected")
    return np.array(codes)


def power_spectrum(codes):
    return np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2


# coherent record, no window: the signal is one bin, everything else but dc is noise and distortion
def spectrum(codes, cycles):
    if len(codes) < 4 * cycles:
        raise RecordError(f"{len(codes)} samples for {cycles} cycles")
    power = power_spectrum(codes)
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or signal < rest.max():
        raise RecordError(f"the signal is not the largest tone in bin {cycles}")
    sndr = 10 * math.log10(signal / rest.sum())
    return {"sndr_db": sndr, "enob": (sndr - 1.76) / 6.02, "sfdr_db": 10 * math.log10(signal / rest.max())}


# code density of a ramp that overdrives both ends, end codes left out
def code_density(codes):
    counts = np.bincount(codes, minlength=256)[1:255]
    if counts.sum() == 0:
        raise RecordError("the ramp reached no inner code")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return counts, dnl, inl


def linearity(codes):
    counts, dnl, inl = code_density(codes)
    return {"dnl_max_lsb": float(np.abs(dnl).max()), "inl_max_lsb": float(np.abs(inl).max()),
            "missing_codes": int((counts == 0).sum())}


def corner_parameters(folder):
    values = dict(block_parameters(folder))
    values["vref_v"] = float(os.environ["SIGNOFF_VREF"])
    values["temp_c"] = float(os.environ["SIGNOFF_TEMP"])
    values.update(SEEDS)
    return values


def sndr_bench(folder, values):
    parameters = folder / "model.par"
    write_parameters(values, parameters)
    binary = compile_model(folder)
    sine = run_model(binary, parameters, "sine", SINE_SAMPLES, folder / "sine.txt")
    ramp = run_model(binary, parameters, "ramp", RAMP_SAMPLES, folder / "ramp.txt")
    return {**spectrum(sine, SINE_CYCLES), **linearity(ramp)}


def model_levels(folder, values):
    parameters = folder / "model.par"
    write_parameters(values, parameters)
    binary = compile_model(folder)
    return [int(run_model(binary, parameters, f"level={(level + 0.5) * LSB:.9g}", 1,
                          folder / f"level_{level}.txt")[0]) for level in LEVELS]


# The largest difference between the model's codes and the transistors' codes of the same
# levels, from the code_LEVEL figures of the convert deck. A level the transistors did not
# convert gives no figure, rather than a difference against nothing.
def code_difference(model_codes, transistor_figures):
    differences = []
    for level, model_code in zip(LEVELS, model_codes, strict=True):
        name = f"code_{level}"
        if name not in transistor_figures:
            raise RecordError(f"the transistor run gave no {name}")
        code = transistor_figures[name]
        if not math.isfinite(code) or code != int(code) or not 0 <= code <= 255:
            raise RecordError(f"the transistor run gave {name} = {code}, not a code")
        differences.append(abs(int(code) - model_code))
    return max(differences)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sndr", "convert"])
    parser.add_argument("deck", nargs="?", type=Path, default=ROOT / "benches" / "convert.sp",
                        help="the transistor deck of convert, for a copy with one setting changed")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # convert: the levels on the transistors first, so that their figures stand even where
    # the model's block runs fail, then the same levels on the model at the corner
    if arguments.bench == "convert":
        transistors = run_deck(arguments.deck.resolve(), folder / "transistors", timeout=CONVERT_SECONDS,
                               echoed=True)
        for name, value in transistors.items():
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

    values = corner_parameters(folder)
    if arguments.bench == "sndr":
        figures = sndr_bench(folder, values)
    else:
        model = model_levels(folder, values)
        figures = {f"model_code_{level}": code for level, code in zip(LEVELS, model)}
        figures["code_diff_lsb"] = code_difference(model, transistors)

    # the block figures the model ran on, in the units of the datasheet; in convert they
    # carry a prefix, since the deck prints its own vrefp_v and vcm_v
    prefix = "block_" if arguments.bench == "convert" else ""
    blocks = {
        "c_array_pf": sum(values[name] for name in PARAMETERS[:9]) * 1e12,
        "c_top_pf": values["c_top_total"] * 1e12,
        "c_hold_pf": values["c_hold_total"] * 1e12,
        "hold_match_pct": (values["c_hold_total"] / values["c_top_total"] - 1) * 100,
        "vrefp_v": values["vrefp_v"],
        "vcm_v": values["vcm_v"],
        "t_ready_us": values["t_ready_us"],
        "vrefp_error_128_mv": values["vrefp_error_128_v"] * 1e3,
        "vrefp_error_64_mv": values["vrefp_error_64_v"] * 1e3,
        "offset_nominal_mv": values["offset_v"] * 1e3,
        "kick_residue_mv": values["kick_v"] * 1e3,
        "noise_uv": values["noise_v"] * 1e6,
    }
    for name, value in blocks.items():
        print(f"{prefix}{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
