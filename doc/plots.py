#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/sndr_amplitude.png, doc/spectra.png, doc/dc_transfer.png)
from the run folders of a signoff run of signoff/scarp.toml and of `make sine`.

    python3 doc/plots.py SIGNOFF_SPEC_DIR SINE_SPEC_DIR OUT_DIR

SIGNOFF_SPEC_DIR is build/signoff/scarp/spec of a whole `signoff run signoff/scarp.toml`,
SINE_SPEC_DIR is build/signoff/scarp-sine.sim.sine/spec of `make sine`. Needs numpy and
matplotlib. Every figure is read from the runs' own files; nothing is simulated here.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OSR = 16


def read_columns(path, column):
    values = []
    with open(path) as fh:
        for line in fh:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                values.append(float(fields[column]))
    if not values:
        raise SystemExit(f"{path}: no values")
    return np.array(values)


def figures(log):
    """The 'name = number' lines of a bench's log."""
    result = {}
    with open(log) as fh:
        for line in fh:
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    result[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return result


def hann_psd(codes, length):
    """Mean Hann-windowed power spectrum of consecutive records, in dB against a full-scale
    sine (the codes are in units of FS/28, so full scale is 28 codes)."""
    records = len(codes) // length
    if records == 0:
        raise SystemExit("record shorter than one block")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.zeros(length // 2 + 1)
    for r in range(records):
        block = codes[r * length:(r + 1) * length] * window
        power += np.abs(np.fft.rfft(block)) ** 2
    power /= records
    # a full-scale sine of amplitude 28 under the window: peak bin (28 * sum(w) / 2)^2
    full = (28.0 * window.sum() / 2.0) ** 2
    return 10 * np.log10(power / full + 1e-30)


def sndr_against_amplitude(spec, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        files = sorted(glob.glob(os.path.join(spec, "model", f"{corner}_sample_*", "sweep.txt")))
        if not files:
            raise SystemExit(f"no model sweeps at {corner} under {spec}")
        for n, path in enumerate(files):
            amp = read_columns(path, 0)
            sndr = read_columns(path, 1)
            ax.plot(20 * np.log10(amp), sndr, "o-", ms=3, lw=1, color=COLOURS[corner], alpha=0.6,
                    label=f"{corner} ({len(files)} mismatch samples)" if n == 0 else None)
    ax.axhline(54, color="k", ls="--", lw=1, label="specification, 54 dB")
    ax.set_xlabel("input amplitude (dBFS, full scale 0.8 V differential)")
    ax.set_ylabel("in-band SNDR (dB), Hann, 64 x 1024 clocks")
    ax.set_title("Model with extracted-layout block parameters")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def spectra(spec, sine_spec, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    model_codes = os.path.join(spec, "model", "tt_sample_1", "codes_0.7.txt")
    codes = read_columns(model_codes, 1)
    psd = hann_psd(codes, 1024)
    f = np.arange(len(psd)) * 10e6 / 1024
    ax.semilogx(f[1:], psd[1:], color="tab:blue", lw=0.8,
                label="model, tt sample 1, mean of 64 records")
    sine = glob.glob(os.path.join(sine_spec, "sine", "tt_*", "sine.codes"))
    if len(sine) != 1:
        raise SystemExit(f"expected one transistor sine at tt under {sine_spec}")
    tcodes = read_columns(sine[0], 0)
    tpsd = hann_psd(tcodes, 1024)
    ax.semilogx(f[1:], tpsd[1:], color="tab:orange", lw=0.8, alpha=0.8,
                label="transistors, tt, one record")
    ax.axvline(10e6 / (2 * OSR), color="k", ls="--", lw=1, label="band edge, 312.5 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power per bin (dB against full scale)")
    ax.set_title("0.7 FS sine at 107.4 kHz, 1024-point Hann records")
    ax.set_ylim(-140, 5)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def dc_transfer(spec, out):
    points = []
    for folder in glob.glob(os.path.join(spec, "dc", "tt_dcin_*")):
        name = os.path.basename(folder)
        match = re.fullmatch(r"tt_dcin_(-?[0-9.]+)", name)
        if not match:
            continue  # mismatch samples and wake-up runs
        values = figures(os.path.join(folder, "command.log"))
        if "mean_fs" not in values:
            raise SystemExit(f"{folder}: no mean_fs")
        points.append((float(match.group(1)), values["mean_fs"], values.get("model_mean_fs")))
    if len(points) < 3:
        raise SystemExit(f"fewer than three DC runs at tt under {spec}")
    points.sort()
    x = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(x, 100 * (y - x), "o-", color="tab:blue", label="transistors, extracted integ1")
    model = [(p[0], p[2]) for p in points if p[2] is not None]
    if model:
        mx = np.array([m[0] for m in model])
        my = np.array([m[1] for m in model])
        ax.plot(mx, 100 * (my - mx), "s", color="tab:orange", label="model, same corner and input")
    ax.axhline(1, color="k", ls="--", lw=1, label="specification, +-1 % FS")
    ax.axhline(-1, color="k", ls="--", lw=1)
    ax.set_xlabel("DC input (FS)")
    ax.set_ylabel("weighted mean minus input (% FS)")
    ax.set_title("DC transfer at tt, 96 clocks after VALID")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    spec, sine_spec, out = sys.argv[1:]
    sndr_against_amplitude(spec, os.path.join(out, "sndr_amplitude.png"))
    spectra(spec, sine_spec, os.path.join(out, "spectra.png"))
    dc_transfer(spec, os.path.join(out, "dc_transfer.png"))


if __name__ == "__main__":
    main()
