import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

PLATEAU = 1.79
DIP = 0.1
TAU = 2e-6
VFINAL = 1.8
RATIO = 0.3 + 0.4j


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, rows, fmt="%.8e", delimiter="  ", header=header, comments="")


def run_cli(cwd, *args):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args], cwd=cwd, capture_output=True, text=True, timeout=30
    )


def figures_of(stdout):
    return {
        name.strip(): float(value)
        for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    }


def step_waveform(tail=True, drift=0.0):
    time = np.linspace(0, 720e-6, 36001)
    iload = np.interp(time, [20e-6, 21e-6, 120e-6, 121e-6], [100e-6, 50e-3, 50e-3, 100e-6])
    falling = np.interp(time, [20e-6, 21e-6], [1.8, PLATEAU - DIP])
    recovering = PLATEAU - DIP * np.exp(-(time - 21e-6) / TAU) + drift * (time - 21e-6)
    vout = np.where(time < 21e-6, falling, recovering)
    if tail:
        # back-step tail: 75 mV high, decaying at 0.1 mV/us
        vout = vout + np.interp(time, [120e-6, 121e-6, 720e-6], [0.0, 0.075, 0.075 - 100 * 599e-6])
    return time, vout, iload


def step_expected():
    t_up = 20.01e-6
    recover = 21e-6 + TAU * math.log(DIP / (0.01 * PLATEAU)) - t_up
    return {"undershoot_mv": 110.0, "recover_us": recover * 1e6, "overshoot_mv": 75.0}


def start_waveform(overshoot=True):
    time = np.linspace(0, 300e-6, 30001)
    vin = np.interp(time, [10e-6, 20e-6], [0.0, 3.3])
    if overshoot:
        rising = np.interp(time, [12e-6, 22e-6], [0.0, 1.04 * VFINAL])
        vout = np.where(time < 22e-6, rising, VFINAL * (1 + 0.04 * np.exp(-(time - 22e-6) / 20e-6)))
    else:
        vout = np.where(time < 12e-6, 0.0, VFINAL * (1 - np.exp(-(time - 12e-6) / 20e-6)))
    return time, vout, np.full_like(time, VFINAL), vin


def restart_waveform(drops=((50e-6, 150e-6),), held=False):
    """Powered at 3.3 V; each drop falls to 0 V in 10 us at its start and ramps back in 10 us at its end."""
    time = np.linspace(0, 600e-6, 60001)
    vin = np.full_like(time, 3.3)
    vout = np.full_like(time, VFINAL)
    for fall, rise in drops:
        vin = np.minimum(vin, np.interp(time, [fall, fall + 10e-6, rise, rise + 10e-6], [3.3, 0.0, 0.0, 3.3]))
        if not held:
            # the output falls to 0.5 V with the supply, then starts as in start_waveform
            dip = np.interp(time, [fall, fall + 10e-6], [VFINAL, 0.5])
            back = np.where(
                time < rise + 12e-6,
                0.5,
                VFINAL * (1 + 0.04 * np.exp(-(time - rise - 22e-6) / 20e-6)),
            )
            back = np.where((time >= rise + 12e-6) & (time < rise + 22e-6),
                            np.interp(time, [rise + 12e-6, rise + 22e-6], [0.5, 1.04 * VFINAL]), back)
            vout = np.where(time < fall, vout, np.where(time < rise, dip, back))
    return time, vout, np.full_like(time, VFINAL), vin


def injections(gain):
    return gain * (1 + RATIO) + RATIO, gain * (1 + 1 / RATIO) + 1 / RATIO


def poles(frequency, dc, *corners):
    gain = np.full(frequency.shape, dc, dtype=complex)
    for corner in corners:
        gain = gain / (1 + 1j * frequency / corner)
    return gain


def two_pole():
    frequency = np.logspace(0, 8, 801)
    dc, f1, f2 = 1000.0, 100.0, 1e5
    x = np.roots([1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - dc**2]).real.max()
    ugf = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return frequency, poles(frequency, dc, f1, f2), ugf, pm


# step

def test_step_figures_ignore_back_step_tail():
    expected = step_expected()
    figures, _ = measure.measure_step(*step_waveform(tail=True))
    assert figures["undershoot_mv"] == pytest.approx(expected["undershoot_mv"], abs=0.01)
    assert figures["recover_us"] == pytest.approx(expected["recover_us"], abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(expected["overshoot_mv"], abs=0.01)

    flat, _ = measure.measure_step(*step_waveform(tail=False))
    assert flat["recover_us"] == pytest.approx(figures["recover_us"], abs=1e-4)
    assert flat["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_step_still_drifting_at_back_edge_fails():
    with pytest.raises(measure.MeasureError, match="outside 1 %"):
        measure.measure_step(*step_waveform(drift=3e3))


# start

@pytest.mark.parametrize(
    "overshoot, settle_us, overshoot_pct, peak",
    [
        (True, 22 + 20 * math.log(4 / 3) - 10.1, 4.0, 1.04 * VFINAL),
        (False, 12 + 20 * math.log(1 / 0.03) - 10.1, 0.0, VFINAL),
    ],
)
def test_start_figures(overshoot, settle_us, overshoot_pct, peak):
    figures, _ = measure.measure_start(*start_waveform(overshoot))
    assert figures["settle_us"] == pytest.approx(settle_us, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_pct, abs=1e-4)
    assert figures["vout_peak_v"] == pytest.approx(peak, abs=1e-5)


def test_start_fails_when_unsettled_or_vfinal_bad():
    time, vout, vfinal, vin = start_waveform()
    with pytest.raises(measure.MeasureError, match="last sample"):
        measure.measure_start(time, 0.95 * vout, vfinal, vin)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.measure_start(time, vout, 0 * vfinal, vin)


def test_start_stuck_overshoot_is_not_final():
    # peak 2.0 V, then only the divider's 3 uA on 1 uF: 3 mV/ms, so 1.997 V after 1 ms;
    # against the regulated 1.8 V that is 11 % high and outside 3 %, so no figure may come out
    time = np.linspace(0, 1e-3, 10001)
    vin = np.interp(time, [10e-6, 20e-6], [0.0, 3.3])
    vout = np.where(time < 30e-6, np.interp(time, [12e-6, 30e-6], [0.0, 2.0]), 2.0 - 3.0 * (time - 30e-6))
    with pytest.raises(measure.MeasureError, match="outside 3 %"):
        measure.measure_start(time, vout, np.full_like(time, VFINAL), vin)


# restart

RESTART_SETTLE_US = 22 + 20 * math.log(4 / 3) - 0.1
RESTART_OVERSHOOT = 4.0


def test_restart_figures_time_the_last_ramp():
    figures, _ = measure.measure_start(*restart_waveform(), restart=True)
    assert figures["settle_us"] == pytest.approx(RESTART_SETTLE_US, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(RESTART_OVERSHOOT, abs=1e-4)
    assert figures["vout_peak_v"] == pytest.approx(1.04 * VFINAL, abs=1e-5)


@pytest.mark.parametrize("drops", [((50e-6, 100e-6), (250e-6, 400e-6)), ((50e-6, 200e-6), (300e-6, 350e-6))])
def test_restart_uses_the_last_of_two_unequal_drops(drops):
    figures, _ = measure.measure_start(*restart_waveform(drops), restart=True)
    assert figures["settle_us"] == pytest.approx(RESTART_SETTLE_US, abs=1e-3)


def test_restart_held_output_has_nothing_to_settle():
    figures, _ = measure.measure_start(*restart_waveform(held=True), restart=True)
    assert figures["settle_us"] == 0.0
    assert figures["overshoot_pct"] == 0.0


def test_restart_needs_a_powered_start_and_a_drop():
    time, vout, vfinal, vin = start_waveform()
    with pytest.raises(measure.MeasureError, match="starts below"):
        measure.measure_start(time, vout, vfinal, vin, restart=True)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.measure_start(time, vout, vfinal, np.full_like(time, 3.3), restart=True)


# stab

def test_loop_gain_from_injection_ratios():
    gain = poles(np.logspace(0, 6, 7), 1000.0, 100.0, 1e5)
    tv, ti = injections(gain)
    assert np.abs(tv - gain).max() > 0.1
    assert np.abs(ti - gain).max() > 0.1
    assert np.allclose(measure.loop_gain(tv, ti), gain, rtol=1e-12, atol=0)


def test_stab_two_pole_margin():
    frequency, gain, ugf, pm = two_pole()
    figures, notes = measure.measure_stab(frequency, *injections(gain))
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert "gm_db" not in figures
    assert notes == ["gm_db undefined: phase stays above -180"]


def test_stab_three_pole_gain_margin():
    frequency = np.logspace(0, 6, 601)
    dc, corner = 2.0, 1e3
    ugf = corner * math.sqrt(dc ** (2 / 3) - 1)
    figures, notes = measure.measure_stab(frequency, *injections(poles(frequency, dc, corner, corner, corner)))
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(ugf / corner)), abs=0.02)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / dc), abs=0.01)
    assert notes == []


@pytest.mark.parametrize(
    "phase_low, phase_high, ugf, pm",
    [(-40.0, -80.0, 1e6, 100.0), (-100.0, -60.0, 1e4, 80.0)],
)
def test_stab_reports_worst_crossover(phase_low, phase_high, ugf, pm):
    logf = np.linspace(3, 7, 401)
    magnitude = -20 * (logf - 4) * (logf - 5) * (logf - 6)
    phase = phase_low + (phase_high - phase_low) * (logf - 4) / 2
    gain = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    figures, notes = measure.measure_stab(10**logf, *injections(gain))
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert [note for note in notes if note.startswith("crossover")] == [
        f"crossover at {10000:.6g} Hz: pm {180 + phase_low:.6g} deg",
        f"crossover at {1000000:.6g} Hz: pm {180 + phase_high:.6g} deg",
    ]


def test_stab_without_crossover_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.measure_stab(frequency, *injections(poles(frequency, 0.5, 1e3)))


# bad files

GOOD_ROWS = "\n".join(f" {i:.8e}  1.80000000e+00  1.00000000e-04" for i in range(20))


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        GOOD_ROWS,
        " time v(out) iload\n" + GOOD_ROWS,
        " time v(vout) iload\n" + GOOD_ROWS.replace("1.80000000e+00", "1.8O000000e+00", 1),
        " time v(vout) iload\n" + GOOD_ROWS.replace("1.80000000e+00", "nan", 1),
        " time v(vout) iload\n" + GOOD_ROWS.replace("  1.00000000e-04", "", 1),
        " time v(vout) iload\n" + "\n".join(GOOD_ROWS.splitlines()[:5]),
    ],
    ids=["missing", "empty", "no-header", "wrong-header", "garbled", "nan", "short-row", "few-points"],
)
def test_bad_file_fails(tmp_path, capsys, text):
    path = tmp_path / "step.dat"
    if text is not None:
        path.write_text(text)
    assert measure.main(["step", str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.err.strip()
    assert " = " not in captured.out


# command line

def test_cli_step(tmp_path):
    write_table(tmp_path / "step.dat", measure.COLUMNS["step"], step_waveform())
    result = run_cli(tmp_path, "step")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures == pytest.approx(step_expected(), abs=1e-2)


def test_cli_start(tmp_path):
    (tmp_path / "run").mkdir()
    write_table(tmp_path / "run" / "ramp.dat", measure.COLUMNS["start"], start_waveform())
    result = run_cli(tmp_path, "start", "run/ramp.dat")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = {"settle_us": 22 + 20 * math.log(4 / 3) - 10.1, "overshoot_pct": 4.0, "vout_peak_v": 1.872}
    assert figures == pytest.approx(expected, abs=1e-3)


def test_cli_restart(tmp_path):
    write_table(tmp_path / "restart.dat", measure.COLUMNS["restart"], restart_waveform())
    result = run_cli(tmp_path, "restart")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["settle_us"] == pytest.approx(RESTART_SETTLE_US, abs=1e-3)


def test_cli_stab(tmp_path):
    frequency, gain, ugf, pm = two_pole()
    tv, ti = injections(gain)
    write_table(tmp_path / "stab.dat", measure.COLUMNS["stab"], [frequency, tv.real, tv.imag, ti.real, ti.imag])
    result = run_cli(tmp_path, "stab", "stab.dat")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == pytest.approx({"ugf_hz": ugf, "pm_deg": pm}, rel=1e-3)
    assert "gm_db undefined: phase stays above -180" in result.stdout.splitlines()
