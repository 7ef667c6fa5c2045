import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import COLUMNS, MeasureError, loop_gain, read_table  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
from blocks import ModelError  # noqa: E402
from tables import columns  # noqa: E402

CONFIG = ROOT / "signoff" / "swaytrack.toml"

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
LOAD_COLOURS = ("tab:blue", "tab:orange", "tab:red")

SIZE = (6.4, 4.0)
DPI = 100

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlotError(Exception):
    """A curve that the runs on disk cannot draw."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Run:
    folder: Path
    corner: str
    vdd: float
    temp: float
    params: dict


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)


def read_corners(config):
    """Corners of a signoff configuration, following its includes."""
    corners = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"cannot read {path}: {error}") from None
        include = data.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for entry in data.get("corner", []):
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    return corners


def find_runs(root, bench, corners):
    """Every run folder of a bench under root, with its corner, supply, temperature and parameters."""
    runs = []
    for folder in sorted(Path(root).glob(f"**/spec/{bench}/*/")):
        try:
            header = (folder / "run.sp").read_text().splitlines()[0]
        except (OSError, IndexError):
            continue
        match = re.match(r"\* run at (\S+), (\S+) V, (\S+) C\b", header)
        if not match:
            continue

        # the folder's label is the corner's name followed by name_value pairs
        named = [name for name in corners if folder.name == name or folder.name.startswith(f"{name}_")]
        if len(named) != 1 or corners[named[0]].process != match.group(1):
            continue
        corner = named[0]
        words = folder.name.removeprefix(corner).removeprefix("_").split("_") if folder.name != corner else []
        if len(words) % 2:
            continue
        try:
            params = {name: spice_number(value) for name, value in zip(words[::2], words[1::2])}
        except ValueError:
            continue
        params.pop("vdd", None)
        params.pop("temp", None)
        runs.append(Run(folder, corner, float(match.group(2)), float(match.group(3)), params))
    return runs


class Runs:
    def __init__(self, root, corners):
        self.root = Path(root)
        self.corners = corners
        self.cache = {}

    def pick(self, bench, data, corner, **wanted):
        """The run of a bench at a corner's own supply and temperature with exactly these parameters."""
        if corner not in self.corners:
            raise PlotError(f"corner {corner} is not in the configuration")
        nominal = self.corners[corner]
        words = ", ".join([corner, *(f"{name}={value}" for name, value in wanted.items())])
        wanted = {name: spice_number(value) for name, value in wanted.items()}
        if bench not in self.cache:
            self.cache[bench] = find_runs(self.root, bench, self.corners)
        runs = self.cache[bench]
        found = [
            run
            for run in runs
            if run.corner == corner
            and same(run.vdd, nominal.vdd)
            and same(run.temp, nominal.temp)
            and run.params.keys() == wanted.keys()
            and all(same(run.params[name], value) for name, value in wanted.items())
            and (run.folder / data).is_file()
        ]
        if not found:
            raise PlotError(f"no {bench} run with {data} at {words} under {self.root} (make plots runs them)")

        # an older copy of the same run can be left in a folder that is no longer written
        return max(found, key=lambda run: (run.folder / data).stat().st_mtime).folder / data


def load(path, bench):
    return read_table(path, COLUMNS[bench])


def corner_label(corner, supply=True):
    words = [corner.process] if corner.process != corner.name else []
    if supply:
        words.append(f"{corner.vdd:g} V")
    words.append(f"{corner.temp:g} °C")
    return f"{corner.name} ({', '.join(words)})"


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    axes = list(axes[:, 0])
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)
    return fig, axes


def finish(fig, axis, xlabel, ylabel, title, path, legend=8, place="best"):
    axis.set_xlabel(xlabel, fontsize=9)
    axis.set_ylabel(ylabel, fontsize=9)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=legend, loc=place)
    fig.tight_layout()
    save(fig, path)


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


def plot_loop_gain(runs, root, doc):
    fig, (magnitude, phase) = figure(2)
    for colour, (label, load_current) in zip(LOAD_COLOURS, (("10 µA", "10u"), ("1 mA", "1m"), ("50 mA", "50m"))):
        frequency, tv_real, tv_imag, ti_real, ti_imag = load(runs.pick("stab", "stab.dat", "tt", esr="10m", iload=load_current), "stab")
        gain = loop_gain(tv_real + 1j * tv_imag, ti_real + 1j * ti_imag)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linewidth=1.2, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, linewidth=1.2)

        amps = spice_number(load_current)
        frequency, gain_db, phase_deg = read_columns(
            model_file(root, "tt", "model_loop.dat"), ("frequency", f"gain_db_{amps:g}", f"phase_deg_{amps:g}")
        )
        magnitude.semilogx(frequency, gain_db, color=colour, linewidth=0.9, linestyle="--")
        phase.semilogx(frequency, phase_deg, color=colour, linewidth=0.9, linestyle="--")

    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=9)
    phase.set_ylabel("Phase (deg)", fontsize=9)
    phase.set_xlabel("Frequency (Hz)", fontsize=9)
    magnitude.set_title("Loop gain, tt, ESR 10 mΩ: transistors (solid), model at 3.3 V (dashed)", fontsize=9)
    magnitude.legend(title="Load", fontsize=8, title_fontsize=8)
    fig.tight_layout()
    save(fig, doc / "loop_gain.png")


def model_file(root, corner, name):
    """A data file that the model bench wrote at a corner."""
    path = Path(root) / "model" / "spec" / "model" / corner / name
    if not path.is_file():
        raise PlotError(f"no {path} (make plots runs the model bench at every corner)")
    return path


def read_columns(path, names):
    """Named columns of a data file that the model bench wrote."""
    table = columns(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return [table[name] for name in names]


def plot_psrr(root, doc, corners):
    fig, (axis,) = figure()
    for corner in CORNERS:
        label = f"{corner} ({corners[corner].process}, {corners[corner].temp:g} °C)"
        frequency, psrr = read_columns(model_file(root, corner, "regulator_psrr.dat"), ("frequency", "psrr_db"))
        axis.semilogx(frequency, psrr, color=COLOURS[corner], linewidth=1.2, label=f"{label}, transistors")
        frequency, psrr = read_columns(model_file(root, corner, "model_psrr.dat"), ("frequency", "psrr_0.01"))
        axis.semilogx(frequency, psrr, color=COLOURS[corner], linewidth=1.0, linestyle="--", label=f"{corner}, model")

    axis.set_xlim(10, 10e6)
    finish(fig, axis, "Frequency (Hz)", "PSRR (dB)", "Supply rejection at 10 mA and 3.3 V, ESR 10 mΩ", doc / "psrr.png", 7)


def plot_noise(root, doc, corners):
    fig, (axis,) = figure()
    for corner in CORNERS:
        label = f"{corner} ({corners[corner].process}, {corners[corner].temp:g} °C)"
        frequency, density = read_columns(model_file(root, corner, "regulator_noise.dat"), ("frequency", "circuit"))
        axis.loglog(frequency, density * 1e9, color=COLOURS[corner], linewidth=1.2, label=f"{label}, transistors")
        frequency, density = read_columns(model_file(root, corner, "model_noise.dat"), ("frequency", "model"))
        inside = (frequency >= 10) & (frequency <= 100e3)
        axis.loglog(frequency[inside], density[inside] * 1e9, color=COLOURS[corner], linewidth=1.0, linestyle="--", label=f"{corner}, model")

    axis.set_xlim(10, 100e3)
    finish(fig, axis, "Frequency (Hz)", "Output noise (nV/√Hz)", "Output noise density at 10 mA and 3.3 V", doc / "noise.png", 7)


def plot_load_step(runs, doc):
    fig, (vout, current) = figure(2)
    for corner in CORNERS:
        time, voltage, load_current = load(runs.pick("step", "step.dat", corner, esr="10m"), "step")
        colour = COLOURS[corner]
        vout.plot(time * 1e6, voltage, color=colour, linewidth=1.0, label=corner_label(runs.corners[corner]))
        current.plot(time * 1e6, load_current * 1e3, color=colour, linewidth=1.0)

    vout.set_ylabel("VOUT (V)", fontsize=9)
    current.set_ylabel("Load (mA)", fontsize=9)
    current.set_xlabel("Time (µs)", fontsize=9)
    current.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    vout.set_title("Load step 100 µA to 50 mA in 1 µs, ESR 10 mΩ", fontsize=9)
    vout.legend(fontsize=8)
    fig.tight_layout()
    save(fig, doc / "load_step.png")


def plot_startup(runs, doc):
    fig, (vout, supply) = figure(2)
    for index, (label, rload) in enumerate((("no load", "1e9"), ("50 mA (36 Ω)", "36"))):
        colour = LOAD_COLOURS[index]
        time, voltage, _, vin = load(runs.pick("start", "start.dat", "tt", rload=rload), "start")
        current_time, isup = read_table(runs.pick("start", "start_supply.dat", "tt", rload=rload), ("time", "i(vsup)"))

        # i(vsup) flows into the source's positive node, so the supply delivers -i(vsup)
        current = -isup * 1e3
        vout.plot(time * 1e6, voltage, color=colour, linewidth=1.2, label=label)
        supply.plot(current_time * 1e6, current, color=colour, linewidth=1.0)

        peak = int(np.argmax(current))
        supply.plot(current_time[peak] * 1e6, current[peak], "o", color=colour, markersize=4)
        supply.annotate(
            f"peak {current[peak]:.0f} mA",
            (current_time[peak] * 1e6, current[peak]),
            xytext=(12, -12 - 14 * index),
            textcoords="offset points",
            fontsize=8,
            color=colour,
        )

    vout.plot(time * 1e6, vin, color="grey", linewidth=0.8, linestyle=":", label="VIN")
    vout.set_ylabel("Voltage (V)", fontsize=9)
    supply.set_ylabel("Supply current (mA)", fontsize=9)
    supply.set_xlabel("Time (µs)", fontsize=9)
    supply.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    vout.set_title(f"Start-up, 10 µs supply ramp to {runs.corners['tt'].vdd:g} V, tt", fontsize=9)
    vout.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    save(fig, doc / "startup.png")


def plot_line_step(runs, doc):
    fig, (vin, vout) = figure(2)
    for colour, (label, load_current) in zip(LOAD_COLOURS, (("10 µA", "10u"), ("50 mA", "50m"))):
        path = runs.pick("line", "line.dat", "tt", edge="100n", iload=load_current)
        time, supply, voltage = read_table(path, ("time", "v(vin)", "v(vout)"))
        vout.plot(time * 1e6, voltage, color=colour, linewidth=1.0, label=label)
    vin.plot(time * 1e6, supply, color="black", linewidth=1.0)

    vin.set_ylabel("VIN (V)", fontsize=9)
    vout.set_ylabel("VOUT (V)", fontsize=9)
    vout.set_xlabel("Time (µs)", fontsize=9)
    vout.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    vin.set_title("Line step 2.7 to 5.5 V and back, 100 ns edges, tt", fontsize=9)
    vout.legend(title="Load", fontsize=8, title_fontsize=8)
    fig.tight_layout()
    save(fig, doc / "line_step.png")


def plot_dropout(runs, doc):
    fig, (axis,) = figure()
    for corner in CORNERS:
        _, vin, vout = read_table(runs.pick("drop", "drop.dat", corner), ("time", "v(vin)", "v(vout)"))
        axis.plot(vin, vout, color=COLOURS[corner], linewidth=1.2, label=corner_label(runs.corners[corner], supply=False))

    finish(fig, axis, "VIN (V)", "VOUT (V)", "Output through dropout at 50 mA", doc / "dropout.png", place="lower right")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff sim runs.")
    parser.add_argument("runs", type=Path, help="the --out folder of the runs, searched for spec/BENCH/RUN folders")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration that names the corners")
    args = parser.parse_args(argv)

    try:
        runs = Runs(args.runs, read_corners(args.config))
        args.doc.mkdir(parents=True, exist_ok=True)
        plot_loop_gain(runs, args.runs, args.doc)
        plot_psrr(args.runs, args.doc, runs.corners)
        plot_noise(args.runs, args.doc, runs.corners)
        plot_load_step(runs, args.doc)
        plot_startup(runs, args.doc)
        plot_line_step(runs, args.doc)
        plot_dropout(runs, args.doc)
    except (PlotError, MeasureError, ModelError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
