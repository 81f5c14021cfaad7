#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

SIZE = (6.0, 3.2)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum_plot(folder, out, run):
    codes = model.read_record(folder / "sine.txt", model.SINE_SAMPLES)
    figures = model.spectrum(codes, model.SINE_CYCLES)
    power = model.power_spectrum(codes)
    power_db = 10 * np.log10(np.maximum(power / power[model.SINE_CYCLES], 1e-12))
    rate = 1 / (50 * 1.99972e-6)
    frequency = np.arange(len(power)) * rate / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, power_db[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB below the signal)")
    axes.set_ylim(-110, 5)
    axes.set_title(f"model at tt, 4096 samples, 251.5 Hz: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB ({run})", fontsize=8)
    axes.grid(linewidth=0.3)
    save(figure, out / "spectrum.png")


def linearity_plot(folder, out, run):
    codes = model.read_record(folder / "ramp.txt", model.RAMP_SAMPLES)
    counts, dnl, inl = model.code_density(codes)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    upper.step(np.arange(1, 255), dnl, where="mid", linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model at tt, code density of a slow ramp, {model.RAMP_SAMPLES} samples ({run})", fontsize=8)
    lower.plot(np.arange(1, 255), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    save(figure, out / "linearity.png")


def wake_plot(folder, out, run):
    columns = np.loadtxt(folder / "wake_waveform.txt")
    time = columns[:, 0] * 1e6
    pd, vrefp, ready, valid = columns[:, 1], columns[:, 3], columns[:, 5], columns[:, 7]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, vrefp, label="vrefp", linewidth=0.8)
    axes.plot(time, pd, label="pd", linewidth=0.6)
    axes.plot(time, ready * 0.9, label="ready (x 0.9)", linewidth=0.6)
    axes.plot(time, valid * 0.8, label="valid (x 0.8)", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"wake bench at tt, transistors with the extracted array ({run})", fontsize=8)
    axes.legend(fontsize=7, loc="center left")
    axes.grid(linewidth=0.3)
    save(figure, out / "wake.png")


def offset_plot(folder, out, run):
    offsets = []
    for log in sorted(folder.glob("tt_sample_*/run.log")):
        found = [line.split("=")[1] for line in log.read_text().splitlines() if line.startswith("offset_mv = ")]
        if len(found) != 1:
            raise SystemExit(f"{log}: no single offset_mv")
        offsets.append(float(found[0]))
    if len(offsets) != 40:
        raise SystemExit(f"{folder}: {len(offsets)} offset samples, 40 expected")
    sigma = np.std(offsets, ddof=1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=12, edgecolor="black", linewidth=0.4)
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"comparator offset, 40 mismatch samples at tt, sigma {sigma:.2f} mV ({run})", fontsize=8)
    save(figure, out / "offset.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the folder of a signoff run of signoff/pavoc.toml")
    parser.add_argument("name", help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    spectrum_plot(spec / "model" / "tt", arguments.out, arguments.name)
    linearity_plot(spec / "model" / "tt", arguments.out, arguments.name)
    wake_plot(spec / "wake" / "tt", arguments.out, arguments.name)
    offset_plot(spec / "offset", arguments.out, arguments.name)


if __name__ == "__main__":
    main()
