#!/usr/bin/env python3
"""Initra datasheet curves"""
import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"

# Each variant's configuration, the prefix of its PNG files and the source of its figures
VARIANTS = {
    "bg1": ("initra", "", "extracted blocks"),
    "hb": ("initra_hb", "hb_", "HB core schematic"),
}

# Set from the variant table by use_variant
PREFIX = ""
BAND = (0.0, 0.0)
WIDE = (0.0, 0.0)
WLAN = (0.0, 0.0)
SOURCE = ""
BOLTZMANN = 1.380649e-23
PORT_OHMS = 100.0
TYPICAL = "tt"

# Two-tone run of benches/model.tcl
TONES = (4.00e9, 4.01e9)
TONE_DBM = -40.0
WINDOW = (10e-9, 110e-9)
SAMPLE_STEP = 1e-12
SPAN = (3.95e9, 4.06e9)


class InputError(Exception):
    pass


# Read one variant's fields from scripts/variants.tcl, where the bands are written
def read_variant(name):
    script = f"source {{{ROOT / 'scripts' / 'variants.tcl'}}}\n" + "".join(
        f"puts [variants::get {name} {field}]\n" for field in ("band", "wideband", "wlan"))
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"the variant table gave no row {name} ({error})") from error
    rows = result.stdout.split("\n")[:3]
    try:
        return [tuple(float(value) for value in row.split()) for row in rows]
    except ValueError as error:
        raise InputError(f"the variant table's row {name} is not numbers: {rows}") from error


def use_variant(name):
    global PREFIX, BAND, WIDE, WLAN, SOURCE
    BAND, WIDE, WLAN = read_variant(name)
    _, PREFIX, SOURCE = VARIANTS[name]


def shown(path):
    path = Path(path).absolute()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# Read the corners and limits
def read_limits(path):
    if not path.is_file():
        raise InputError(f"{shown(path)}: no such file")
    data = tomllib.loads(path.read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = {row["name"]: row for row in data.get("spec", [])}
    if not corners:
        raise InputError(f"{shown(path)}: no [[corner]] entries")

    def bound(name, key):
        if name not in rows or key not in rows[name]:
            raise InputError(f"{shown(path)}: row {name} has no {key}")
        return float(rows[name][key])

    limits = {
        "s21": bound("s21_min", "min"),
        "s11": bound("s11_max", "max"),
        "nf": bound("nf_max", "max"),
    }
    return corners, limits


# Read a Touchstone file over SPAN, the band unless told otherwise
def read_touchstone(path, span=None):
    span = span or BAND
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise InputError(f"{shown(path)}: not a readable Touchstone file ({error})") from error
    if network.nports != 2:
        raise InputError(f"{shown(path)}: {network.nports} ports, not 2")
    if not np.allclose(network.z0, PORT_OHMS):
        raise InputError(f"{shown(path)}: reference is not {PORT_OHMS:g} ohm")
    frequency = network.f
    if frequency[0] > span[0] * (1 + 1e-9) or frequency[-1] < span[1] * (1 - 1e-9):
        raise InputError(f"{shown(path)}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {span[0]:g} to {span[1]:g}")
    if not np.all(np.isfinite(network.s)):
        raise InputError(f"{shown(path)}: holds a value that is not finite")
    inside = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    s21 = 20 * np.log10(np.abs(network.s[inside, 1, 0]))
    s11 = 20 * np.log10(np.abs(network.s[inside, 0, 0]))
    return frequency[inside], s21, s11


# Read an ngspice wrdata file with a header row
def read_wrdata(path, columns):
    lines = [line.split() for line in path.read_text().splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or len(lines[0]) != columns:
        raise InputError(f"{shown(path)}:1: expected a header row of {columns} columns")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise InputError(f"{shown(path)}:{number}: {len(fields)} columns, the header has {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise InputError(f"{shown(path)}:{number}: not a number ({error})") from error
        if not all(np.isfinite(values)):
            raise InputError(f"{shown(path)}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise InputError(f"{shown(path)}: no data rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{shown(path)}: the first column does not increase")
    return data


# Convert input-referred noise to noise figure
def noise_figure(path):
    data = read_wrdata(path, 2)
    frequency, inoise = data[:, 0], data[:, 1]
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9):
        raise InputError(f"{shown(path)}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    factor = inoise ** 2 / (4 * BOLTZMANN * 290 * PORT_OHMS)
    if np.any(factor < 1 - 1e-6):
        raise InputError(f"{shown(path)}: a noise factor below 1")
    return frequency, 10 * np.log10(factor)


# Spectrum of one column over the window, in dBm into 100 ohm
def tone_spectrum(data, column):
    time = data[:, 0]
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1] * (1 - 1e-9):
        raise InputError(f"two-tone run covers {time[0]:g} to {time[-1]:g} s, not the window")
    count = int(round((WINDOW[1] - WINDOW[0]) / SAMPLE_STEP))

    # Resample onto an even grid, because ngspice adds time points at its breakpoints
    grid = WINDOW[0] + SAMPLE_STEP * np.arange(count)
    samples = np.interp(grid, time, data[:, column])
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    amplitude[0] /= 2
    frequency = np.fft.rfftfreq(count, SAMPLE_STEP)
    power = amplitude ** 2 / (2 * PORT_OHMS)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def figure_axes():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=8)
    return figure, axis


def save(figure, axis, out, name, title):
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    path = out / (PREFIX + name)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {shown(path)} ({path.stat().st_size} bytes)")


def draw_s_parameters(runs, corners, limits, out):
    figure, axis = figure_axes()
    for index, corner in enumerate(corners):
        frequency, s21, s11 = read_touchstone(runs / "sparam" / corner / "pick.s2p")
        colour = f"C{index}"
        axis.plot(frequency / 1e9, s21, color=colour, label=corner)
        axis.plot(frequency / 1e9, s11, color=colour, linestyle="--")
        print(f"  {corner}: S21 {s21.min():.2f} to {s21.max():.2f} dB, S11 at most {s11.max():.2f} dB")
    axis.axhline(limits["s21"], color="black", linestyle=":", linewidth=0.8)
    axis.axhline(limits["s11"], color="black", linestyle=":", linewidth=0.8)
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("S21 solid, S11 dashed (dB)", fontsize=8)
    axis.legend(fontsize=7, ncol=len(corners), loc="center")
    save(figure, axis, out, "s_parameters.png", f"S-parameters at the trim pick, {SOURCE}")


def draw_wideband(runs, corners, limits, out):
    figure, axis = figure_axes()
    for index, corner in enumerate(corners):
        frequency, s21, _ = read_touchstone(runs / "sparam" / corner / "wide.s2p", WIDE)
        axis.plot(frequency / 1e9, s21, color=f"C{index}", label=corner)
        print(f"  {corner}: S21 peaks at {s21.max():.2f} dB, {frequency[np.argmax(s21)] / 1e9:.2f} GHz")
    for edge in BAND:
        axis.axvline(edge / 1e9, color="black", linestyle=":", linewidth=0.8)
    axis.axvspan(WLAN[0] / 1e9, WLAN[1] / 1e9, color="grey", alpha=0.2, linewidth=0)
    axis.set_xlim(WIDE[0] / 1e9, WIDE[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("S21 (dB)", fontsize=8)
    axis.legend(fontsize=7, ncol=len(corners), loc="lower center")
    save(figure, axis, out, "s21_wideband.png", "S21 from 1 to 12 GHz at the trim pick, 5 GHz WLAN shaded")


def draw_wake(runs, corners, limits, out):
    figure, axis = figure_axes()
    for index, corner in enumerate(corners):
        data = read_wrdata(runs / "wake" / corner / "envelope.txt", 2)
        axis.plot(data[:, 0] * 1e9, data[:, 1], color=f"C{index}", label=corner)
    for level in (-1.0, 1.0):
        axis.axhline(level, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlim(0, 600)
    axis.set_ylim(-20, 3)
    axis.set_xlabel("Time after en crosses vdd/2 (ns)", fontsize=8)
    axis.set_ylabel("Output amplitude against before standby (dB)", fontsize=8)
    axis.legend(fontsize=7, ncol=len(corners), loc="lower right")
    save(figure, axis, out, "wake_envelope.png", "Output envelope through a wake, 4.0 GHz at -40 dBm, extracted blocks")


def draw_noise_figure(runs, corners, limits, out):
    figure, axis = figure_axes()
    for index, corner in enumerate(corners):
        frequency, nf = noise_figure(runs / "noise" / corner / "noise.txt")
        axis.plot(frequency / 1e9, nf, color=f"C{index}", label=corner)
        print(f"  {corner}: NF {nf.min():.2f} to {nf.max():.2f} dB")
    axis.axhline(limits["nf"], color="black", linestyle=":", linewidth=0.8)
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_ylim(0, limits["nf"] + 1)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("Noise figure (dB)", fontsize=8)
    axis.legend(fontsize=7, ncol=len(corners), loc="lower center")
    save(figure, axis, out, "noise_figure.png", f"Noise figure at the trim pick, {SOURCE}, source at 290 K")


def draw_model_agreement(runs, corners, limits, out):
    figure, axis = figure_axes()
    for index, corner in enumerate(corners):
        folder = runs / "model" / corner
        frequency, transistors, _ = read_touchstone(folder / "transistors.s2p")
        model_frequency, model, _ = read_touchstone(folder / "model.s2p")
        if not np.array_equal(frequency, model_frequency):
            raise InputError(f"{shown(folder)}: model.s2p and transistors.s2p are on different frequencies")
        colour = f"C{index}"
        axis.plot(frequency / 1e9, transistors, color=colour, label=corner)
        axis.plot(frequency / 1e9, model, color=colour, linestyle="--")
        print(f"  {corner}: S21 of the model differs by at most {np.abs(model - transistors).max():.2f} dB")
    axis.axhline(limits["s21"], color="black", linestyle=":", linewidth=0.8)
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("S21 (dB), extracted solid, model dashed", fontsize=8)
    axis.legend(fontsize=7, ncol=len(corners), loc="lower center")
    save(figure, axis, out, "model_agreement.png", "S21 of the Verilog-A model against the extracted blocks, trim pick")


def draw_two_tone(runs, corners, limits, out):
    path = runs / "model" / TYPICAL / "model_tones.txt"
    data = read_wrdata(path, 3)
    try:
        source_frequency, source = tone_spectrum(data, 1)
        frequency, output = tone_spectrum(data, 2)
    except InputError as error:
        raise InputError(f"{shown(path)}: {error}") from error
    span = WINDOW[1] - WINDOW[0]
    lines = {
        "f1": TONES[0],
        "f2": TONES[1],
        "2f1-f2": 2 * TONES[0] - TONES[1],
        "2f2-f1": 2 * TONES[1] - TONES[0],
    }
    bins = {name: int(round(value * span)) for name, value in lines.items()}

    # Check the source's tones against the bench's, whose available power E^2/(8 R) is 6 dB under E^2/(2 R)
    strongest = sorted(np.argsort(source)[-2:])
    if strongest != [bins["f1"], bins["f2"]]:
        raise InputError(f"{shown(path)}: the source's tones are not at {TONES[0]:g} and {TONES[1]:g} Hz")
    for name in ("f1", "f2"):
        available = source[bins[name]] - 10 * np.log10(4)
        if abs(available - TONE_DBM) > 0.1:
            raise InputError(f"{shown(path)}: source tone {name} is {available:.2f} dBm available, not {TONE_DBM:g}")

    # Show 40 dB under the products, because the other bins hold only numerical noise
    inside = (frequency >= SPAN[0] * (1 - 1e-9)) & (frequency <= SPAN[1] * (1 + 1e-9))
    level = output[inside]
    product = max(output[bins["2f1-f2"]], output[bins["2f2-f1"]])
    bottom = 10 * np.floor((min(output[bins["2f1-f2"]], output[bins["2f2-f1"]]) - 40) / 10)
    top = 10 * np.ceil(level.max() / 10) + 20
    figure, axis = figure_axes()
    axis.vlines(frequency[inside] / 1e9, bottom, np.maximum(level, bottom), color="grey", linewidth=1)
    for name, colour in (("f1", "C0"), ("f2", "C0"), ("2f1-f2", "C3"), ("2f2-f1", "C3")):
        value = output[bins[name]]
        axis.vlines(frequency[bins[name]] / 1e9, bottom, value, color=colour, linewidth=2)
        axis.annotate(f"{name}\n{value:.1f}", (frequency[bins[name]] / 1e9, value), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
        print(f"  {name} at {lines[name] / 1e9:.2f} GHz: {value:.2f} dBm")
    fundamental = 10 * np.log10(np.mean([10 ** (output[bins[name]] / 20) for name in ("f1", "f2")]) ** 2)
    print(f"  IIP3 from the plotted bins: {TONE_DBM + (fundamental - product) / 2:.2f} dBm")
    axis.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    axis.set_ylim(bottom, top)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("Output power into 100 ohm (dBm)", fontsize=8)
    save(figure, axis, out, "model_two_tone.png",
         f"Verilog-A model at tt, two tones of {TONE_DBM:g} dBm, 10 to 110 ns")


FIGURES = (
    ("s_parameters.png", draw_s_parameters, lambda corner: [f"sparam/{corner}/pick.s2p"]),
    ("s21_wideband.png", draw_wideband, lambda corner: [f"sparam/{corner}/wide.s2p"]),
    ("noise_figure.png", draw_noise_figure, lambda corner: [f"noise/{corner}/noise.txt"]),
    ("wake_envelope.png", draw_wake, lambda corner: [f"wake/{corner}/envelope.txt"]),
    ("model_agreement.png", draw_model_agreement,
     lambda corner: [f"model/{corner}/transistors.s2p", f"model/{corner}/model.s2p"]),
    ("model_two_tone.png", draw_two_tone,
     lambda corner: [f"model/{corner}/model_tones.txt"] if corner == TYPICAL else []),
)


# Initra HB has only its S-parameter and noise curves until its core is drawn
HB_FIGURES = ("s_parameters.png", "noise_figure.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run of one variant.")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="bg1",
                        help="bg1 (signoff/initra.toml) or hb (signoff/initra_hb.toml)")
    parser.add_argument("--runs", type=Path, help="the run's spec folder, by default the variant's last sign-off")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNG files")
    args = parser.parse_args(argv)
    config = VARIANTS[args.variant][0]
    runs = args.runs or ROOT / "build" / "signoff" / config / "spec"
    figures = [entry for entry in FIGURES if args.variant == "bg1" or entry[0] in HB_FIGURES]

    try:
        use_variant(args.variant)
        corners, limits = read_limits(ROOT / "signoff" / f"{config}.limits.toml")
    except InputError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    # Draw each figure whose inputs are all there
    missing = []
    for name, draw, inputs in figures:
        paths = [runs / path for corner in corners for path in inputs(corner)]
        absent = [path for path in paths if not path.is_file()]
        if absent:
            missing.extend(absent)
            print(f"{name}: not drawn, {len(absent)} input(s) missing")
            continue
        print(f"{name}:")
        try:
            draw(runs, corners, limits, args.out)
        except InputError as error:
            print(f"plot_curves: {error}", file=sys.stderr)
            return 1

    for path in missing:
        print(f"plot_curves: {shown(path)} is missing", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
