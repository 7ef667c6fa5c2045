import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 10

COLUMNS = {
    "step": ("time", "v(vout)", "iload"),
    "start": ("time", "v(vout)", "vfinal", "v(vin)"),
    "stab": ("frequency", "tv", "tv", "ti", "ti"),
}
COLUMNS["restart"] = COLUMNS["start"]

STEP_EDGE = 0.01
STEP_BEFORE = 5e-6
STEP_PLATEAU = 20e-6
STEP_BAND = 0.01
START_EDGE = 0.01
START_BAND = 0.03
STAB_START_PHASE = 135.0


class MeasureError(Exception):
    """A figure that the data cannot decide."""


def read_table(path, names):
    """Read an ngspice wrdata file with a header row; return its columns, one array per name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0][1]
    if all(_is_number(word) for word in header):
        raise MeasureError(f"{path} has no header row (set wr_vecnames)")
    if [word.lower() for word in header] != list(names):
        raise MeasureError(f"{path} has columns '{' '.join(header)}', expected '{' '.join(names)}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: non-finite value: {' '.join(fields)}")
        rows.append(row)

    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path} holds {len(rows)} points, fewer than {MIN_POINTS}")
    return list(np.array(rows).T)


def measure_step(time, vout, iload):
    """Undershoot, recovery time and back-step overshoot of a load step."""
    _check_axis(time, "time")

    # edges from the load current
    low = iload[0]
    high = iload.max()
    step = high - low
    if not step > 0:
        raise MeasureError("iload holds no upward step from its first value")
    upper = high - STEP_EDGE * step
    t_up = _crossing(time, iload, low + STEP_EDGE * step, 0, rising=True)
    top = int(np.flatnonzero(iload >= upper)[0])
    t_back = _crossing(time, iload, upper, top, rising=False)
    if t_back is None:
        raise MeasureError("iload never steps back down")

    # undershoot
    if t_up - STEP_BEFORE < time[0]:
        raise MeasureError(f"fewer than {STEP_BEFORE * 1e6:g} us of data before the step")
    before = _mean(time, vout, t_up - STEP_BEFORE, t_up)
    loaded_time, loaded_vout = _window(time, vout, t_up, t_back)
    undershoot = before - loaded_vout.min()

    # recovery
    if t_back - STEP_PLATEAU < t_up:
        raise MeasureError(f"the high-load plateau is shorter than {STEP_PLATEAU * 1e6:g} us")
    plateau = _mean(time, vout, t_back - STEP_PLATEAU, t_back)
    if not plateau > 0:
        raise MeasureError(f"output plateau {plateau:g} V is not positive")
    band = STEP_BAND * plateau
    if abs(loaded_vout[-1] - plateau) > band:
        raise MeasureError(
            f"output {loaded_vout[-1]:.6g} V at the back edge is outside 1 % of its plateau {plateau:.6g} V"
        )
    settled = _last_exit(loaded_time, loaded_vout, plateau, band)
    recover = 0.0 if settled is None else settled - t_up

    # back-step overshoot
    _, tail = _window(time, vout, t_back, time[-1])
    overshoot = max(0.0, tail.max() - plateau)

    figures = {
        "undershoot_mv": undershoot * 1e3,
        "recover_us": recover * 1e6,
        "overshoot_mv": overshoot * 1e3,
    }
    return figures, []


def measure_start(time, vout, vfinal, vin, restart=False):
    """Settling time, overshoot and peak of the output after a supply ramp.

    A start ramps the supply up from zero; a restart starts regulated, drops the supply to zero and
    ramps it back, and is timed from that last ramp.
    """
    _check_axis(time, "time")

    final = vfinal[0]
    if not final > 0:
        raise MeasureError(f"vfinal {final:g} V is not positive")
    if np.ptp(vfinal) > 1e-6 * final:
        raise MeasureError("vfinal is not constant")

    supply = vin[-1]
    if not supply > 0:
        raise MeasureError(f"v(vin) ends at {supply:g} V")
    level = START_EDGE * supply
    if restart:
        if vin[0] <= level:
            raise MeasureError("v(vin) starts below 1 % of its last value; a restart starts powered")
        low = np.flatnonzero(vin <= level)
        if low.size == 0:
            raise MeasureError("v(vin) never falls below 1 % of its last value")
        t_ramp = _crossing(time, vin, level, int(low[-1]), rising=True)
    else:
        if vin[0] > level:
            raise MeasureError("v(vin) starts above 1 % of its last value; the ramp start is not in the data")
        t_ramp = _crossing(time, vin, level, 0, rising=True)
    if t_ramp is None:
        raise MeasureError("v(vin) never rises through 1 % of its last value")

    band = START_BAND * final
    if abs(vout[-1] - final) > band:
        raise MeasureError(f"output {vout[-1]:.6g} V at the last sample is outside 3 % of vfinal {final:.6g} V")
    settled = _last_exit(time, vout, final, band)
    if restart:
        # an output that the capacitor held inside the band through the drop has nothing to settle
        settled = t_ramp if settled is None else max(settled, t_ramp)
    elif settled is None or settled < t_ramp:
        raise MeasureError("output is inside the 3 % band all through the supply ramp; the start-up is not in the data")

    _, after = _window(time, vout, t_ramp, time[-1])
    peak = after.max()
    figures = {
        "settle_us": (settled - t_ramp) * 1e6,
        "overshoot_pct": max(0.0, (peak - final) / final * 100),
        "vout_peak_v": peak,
    }
    return figures, []


def loop_gain(tv, ti):
    """Loop gain from the voltage and current injection ratios of a double injection."""
    return (tv * ti - 1) / (tv + ti + 2)


def measure_stab(frequency, tv, ti):
    """Unity-gain frequency, phase margin and gain margin of the loop at its worst crossover."""
    with np.errstate(all="ignore"):
        gain = loop_gain(tv, ti)
    return loop_margins(frequency, gain)


def loop_margins(frequency, gain):
    """Unity-gain frequency, phase margin and gain margin of a loop gain at its worst crossover."""
    found, logf, magnitude, phase = _crossovers(frequency, gain)

    # worst crossover
    index, at, angle = min(found, key=lambda crossing: crossing[2])
    figures = {"ugf_hz": 10 ** at, "pm_deg": 180 + angle}
    notes = []
    if len(found) > 1:
        notes = [f"crossover at {10 ** x:.6g} Hz: pm {180 + p:.6g} deg" for _, x, p in found]

    # gain margin above it
    span = np.concatenate(([at], logf[index + 1 :]))
    lag = np.concatenate(([angle], phase[index + 1 :]))
    below = np.flatnonzero(lag <= -180)
    if below.size == 0:
        notes.append("gm_db undefined: phase stays above -180")
    else:
        k = below[0]
        x = span[0] if k == 0 else _between(span[k - 1], span[k], lag[k - 1], lag[k], -180)
        figures["gm_db"] = -np.interp(x, logf, magnitude)
    return figures, notes


def main(argv=None):
    """Print the figures of one bench data file; return the exit status."""
    parser = argparse.ArgumentParser(description="Waveform figures from an ngspice bench data file.")
    parser.add_argument("kind", choices=sorted(COLUMNS))
    parser.add_argument("file", nargs="?", help="data file, KIND.dat in $SIGNOFF_DIR or here when omitted")
    args = parser.parse_args(argv)
    path = args.file or str(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{args.kind}.dat")

    try:
        columns = read_table(path, COLUMNS[args.kind])
        if args.kind == "stab":
            frequency, tv_real, tv_imag, ti_real, ti_imag = columns
            figures, notes = measure_stab(frequency, tv_real + 1j * tv_imag, ti_real + 1j * ti_imag)
        elif args.kind == "step":
            figures, notes = measure_step(*columns)
        else:
            figures, notes = measure_start(*columns, restart=args.kind == "restart")
    except MeasureError as error:
        print(f"measure {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value) + 0.0:.6g}")
    for note in notes:
        print(note)
    return 0


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_axis(axis, name):
    if not np.all(np.diff(axis) > 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _between(x0, x1, y0, y1, level):
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


def _crossing(x, y, level, start, rising):
    passed = y[start:] > level if rising else y[start:] < level
    hits = np.flatnonzero(passed)
    if hits.size == 0:
        return None
    k = start + hits[0]
    return _between(x[k - 1], x[k], y[k - 1], y[k], level)


def _window(x, y, start, end):
    inside = (x > start) & (x < end)
    span = np.concatenate(([start], x[inside], [end]))
    values = np.concatenate(([np.interp(start, x, y)], y[inside], [np.interp(end, x, y)]))
    return span, values


def _mean(x, y, start, end):
    span, values = _window(x, y, start, end)
    return np.trapezoid(values, span) / (end - start)


def _last_exit(x, y, centre, half_width):
    deviation = y - centre
    outside = np.flatnonzero(np.abs(deviation) > half_width)
    if outside.size == 0:
        return None
    k = outside[-1]
    edge = math.copysign(half_width, deviation[k])
    return _between(x[k], x[k + 1], deviation[k], deviation[k + 1], edge)


def _crossovers(frequency, gain):
    _check_axis(frequency, "frequency")
    if not frequency[0] > 0:
        raise MeasureError("frequency starts at or below 0")
    with np.errstate(all="ignore"):
        magnitude = 20 * np.log10(np.abs(gain))
    if not np.all(np.isfinite(magnitude)):
        bad = frequency[~np.isfinite(magnitude)][0]
        raise MeasureError(f"loop gain is not finite and nonzero at {bad:g} Hz")

    # refuse a doubtful branch: a sign slip in the bench would read as a margin near 0 or 360 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > STAB_START_PHASE:
        raise MeasureError(
            f"loop phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not near 0; check the injection sign or start lower"
        )

    logf = np.log10(frequency)
    found = []
    for i in np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0)):
        at = _between(logf[i], logf[i + 1], magnitude[i], magnitude[i + 1], 0.0)
        angle = np.interp(at, logf[i : i + 2], phase[i : i + 2])
        found.append((int(i), at, angle))
    if not found:
        raise MeasureError(
            f"|T| never crosses 1 going down between {frequency[0]:g} and {frequency[-1]:g} Hz"
        )
    return found, logf, magnitude, phase


if __name__ == "__main__":
    sys.exit(main())
