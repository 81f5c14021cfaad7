#!/usr/bin/env python3
import math
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"


def quantized_sine(period, amplitude=0.4, samples=4096):
    times = np.arange(samples) * 50 * period
    level = 0.4 + amplitude * np.sin(2 * np.pi * 251.5 * times)
    return np.clip(np.floor(level / model.LSB), 0, 255).astype(int)


def ramp(counts):
    return np.repeat(np.arange(256), counts)


def near(value, expected, tolerance):
    if not abs(value - expected) <= tolerance:
        raise AssertionError(f"{value:.6g}, expected {expected:g} +- {tolerance:g}")
    return f"{value:.6g}"


def fails(action, *arguments):
    try:
        action(*arguments)
    except model.RecordError as error:
        return f"refused: {str(error).splitlines()[0]}"
    raise AssertionError("accepted")


def write_record(folder, name, lines):
    path = folder / name
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# the bench as built: the model with binary groups, no parasitic, offset, kick, leakage or noise,
# and kT = 0, is an ideal quantizer
def ideal_bench(folder):
    values = {}
    for line in (CASES / "model_ideal.par").read_text().splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    figures = model.sndr_bench(folder, values)
    return (near(figures["sndr_db"], 49.80, 0.05) + " dB, enob " + near(figures["enob"], 7.98, 0.01)
            + ", dnl " + near(figures["dnl_max_lsb"], 0.0, 0.05) + ", inl " + near(figures["inl_max_lsb"], 0.0, 0.05)
            + ", missing " + near(figures["missing_codes"], 0, 0))


# a parameter file one line short, or with a name twice, stops the model at time zero
def broken_parameters(folder, name, edit):
    lines = edit((CASES / "model_ideal.par").read_text().splitlines())
    path = write_record(folder, name, lines)
    return fails(model.run_model, model.compile_model(folder), path, "sine", 16, folder / "unused.txt")


# the convert deck's code_LEVEL figures, with some codes moved or taken out
def transistor_codes(changes=None, removed=None):
    figures = {f"code_{level}": float(level) for level in model.LEVELS}
    figures.update(changes or {})
    figures.pop(removed, None)
    return figures


def cases(folder):
    exact = list(model.LEVELS)
    coherent = quantized_sine(1.99972e-6)
    wide = np.full(256, 32)
    wide[40], wide[200] = 0, 64
    mirrored = np.full(256, 32)
    mirrored[200], mirrored[40] = 0, 64
    good = [str(code) for code in coherent]
    return {
        "ideal_bench": lambda: ideal_bench(folder),
        "ideal_record": lambda: near(model.spectrum(coherent, 103)["sndr_db"], 49.83, 0.01),
        "half_amplitude": lambda: near(model.spectrum(quantized_sine(1.99972e-6, 0.2), 103)["sndr_db"], 43.77, 0.01),
        "exact_10ks": lambda: near(model.spectrum(quantized_sine(2e-6), 103)["sndr_db"], 31.59, 0.01),
        "wrong_bin": lambda: fails(model.spectrum, coherent, 102),
        "dnl_missing_low_wide_high": lambda: (near(model.linearity(ramp(wide))["dnl_max_lsb"], 1.0, 0.01)
                                              + ", missing " + near(model.linearity(ramp(wide))["missing_codes"], 1, 0)),
        "dnl_missing_high_wide_low": lambda: near(model.linearity(ramp(mirrored))["dnl_max_lsb"], 1.0, 0.01),
        "inl_step": lambda: near(model.linearity(ramp(np.r_[np.full(128, 24), np.full(128, 40)]))["inl_max_lsb"],
                                 31.75, 0.3),
        "record_ideal": lambda: near(len(model.read_record(write_record(folder, "ok.txt", [*good, "end 4096"]), 4096)),
                                     4096, 0),
        "record_short": lambda: fails(model.read_record, write_record(folder, "short.txt", [*good[:-1], "end 4095"]), 4096),
        "record_no_end": lambda: fails(model.read_record, write_record(folder, "no_end.txt", good), 4096),
        "record_count": lambda: fails(model.read_record, write_record(folder, "count.txt", [*good, "end 4095"]), 4096),
        "record_text": lambda: fails(model.read_record,
                                     write_record(folder, "text.txt", [*good[:10], "x", *good[11:], "end 4096"]), 4096),
        "record_range": lambda: fails(model.read_record,
                                      write_record(folder, "range.txt", [*good[:10], "256", *good[11:], "end 4096"]), 4096),
        "parameter_file_short": lambda: broken_parameters(
            folder, "short.par", lambda lines: [line for line in lines if not line.startswith("noise_v")]),
        "parameter_file_twice": lambda: broken_parameters(
            folder, "twice.par", lambda lines: [line.replace("c_b0 =", "c_b1 =") for line in lines]),
        "echoed_figures": lambda: near(len(model_blocks.figures_of(
            "code_at             =  3.600000e+01\ncode_36 = 36\nvrefp_high = 0.8 at= 7.4e-05\n step = 1\nkick_255_mv = 0.91\n",
            model_blocks.ECHOED)), 2, 0),
        "code_diff_exact": lambda: near(model.code_difference(exact, transistor_codes()), 0, 0),
        "code_diff_worst_first": lambda: near(model.code_difference(
            exact, transistor_codes({"code_0": 3.0, "code_255": 254.0})), 3, 0),
        "code_diff_worst_last": lambda: near(model.code_difference(
            exact, transistor_codes({"code_0": 1.0, "code_255": 252.0})), 3, 0),
        "code_diff_model_side": lambda: near(model.code_difference(
            [*exact[:2], 71, *exact[3:]], transistor_codes()), 2, 0),
        "code_diff_level_missing": lambda: fails(model.code_difference, exact, transistor_codes(removed="code_109")),
        "code_diff_mid_rail": lambda: fails(model.code_difference, exact, transistor_codes({"code_146": -1000.0})),
        "code_diff_not_a_code": lambda: fails(model.code_difference, exact, transistor_codes({"code_36": 36.5})),
        "code_diff_nan": lambda: fails(model.code_difference, exact, transistor_codes({"code_182": math.nan})),
        "parameters_missing": lambda: fails(model.write_parameters, {"c_b7": 1e-12}, folder / "partial.par"),
        "parameters_nan": lambda: fails(model.write_parameters,
                                        {name: math.nan for name in model.PARAMETERS}, folder / "nan.par"),
    }


def main():
    known = [line.strip() for line in (ROOT / "tests" / "known_misses").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    folder = Path(tempfile.mkdtemp(prefix="model_cases_", dir=ROOT / "build"))
    new = 0
    for name, case in cases(folder).items():
        try:
            print(f"pass model_{name}: {case()}")
        except (AssertionError, model.RecordError) as error:
            line = f"FAIL model_{name}: {error}"
            listed = any(pattern in line for pattern in known)
            print(f"known miss: {line}" if listed else line)
            new += not listed
    shutil.rmtree(folder)
    return 1 if new else 0


if __name__ == "__main__":
    sys.exit(main())
