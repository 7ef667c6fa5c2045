import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import LOADS, ModelError, at, measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DECADES = (10.0, 100.0, 1e3, 10e3, 100e3, 1e6, 10e6)


def columns(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise ModelError(f"{path} holds under two rows")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} holds a row that is not numbers") from None
    if table.shape[1] != len(lines[0]):
        raise ModelError(f"{path} has rows of the wrong length")
    return dict(zip(lines[0], table.T))


def load_label(load):
    return f"{load * 1e6:g} µA" if load < 1e-3 else f"{load * 1e3:g} mA"


def main(folder):
    folder = Path(folder)
    print("PSRR (dB) of the model at 3.3 V, ESR 10 mOhm")
    print()
    print("| corner | load | " + " | ".join(f"{f:g} Hz" for f in DECADES) + " |")
    print("|---|---|" + "---|" * len(DECADES))
    for corner in CORNERS:
        table = columns(folder / corner / "model_psrr.dat")
        for load in LOADS:
            values = [at(table["frequency"], table[f"psrr_{load:g}"], f) for f in DECADES]
            print(f"| {corner} | {load_label(load)} | " + " | ".join(f"{v:.1f}" for v in values) + " |")
    print()
    print("Loop of the model at 3.3 V, ESR 10 mOhm")
    print()
    print("| corner | load | unity-gain frequency | phase margin |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        table = columns(folder / corner / "model_loop.dat")
        for load in LOADS:
            gain = 10 ** (table[f"gain_db_{load:g}"] / 20) * np.exp(1j * np.radians(table[f"phase_deg_{load:g}"]))
            figures, _ = measure.loop_margins(table["frequency"], gain)
            print(f"| {corner} | {load_label(load)} | {figures['ugf_hz'] / 1e3:.1f} kHz | {figures['pm_deg']:.1f}° |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tables.py FOLDER (the model bench's run folders, one per corner)")
    try:
        main(sys.argv[1])
    except (ModelError, measure.MeasureError) as error:
        sys.exit(f"tables: {error}")
