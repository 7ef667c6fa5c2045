import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "swaytrack_model.py"
_spec = importlib.util.spec_from_file_location("swaytrack_model", SCRIPT)
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
blocks = model.blocks

TINY = 1e-30

# a loop of plain gains: A from the amplifier, gm_n / g_pg from the buffer, gm_p into gds and the divider
GAIN_EA = -2000.0
GM_BUF = 500e-6
G_PG = 1e-3
GM_PASS = 0.1
GDS = 2e-3
R1, R2 = 200e3, 400e3


def plain_loop(gain_ea=GAIN_EA, supply_ea=0.0):
    device = blocks.Pass(current=10e-3, gate_v=2.2, gm=GM_PASS, gds=GDS, c_gg=TINY, c_dg=TINY, c_gd=TINY, c_dd=TINY)
    buffer = blocks.Buffer(eao_v=1.0, gm=GM_BUF, g_pg=G_PG, c_pg_vss=TINY, c_pg_vin=TINY, c_in=TINY)
    tracking = blocks.Tracking(
        r_z=1e15, r_zr=1e15, r_v=1.0, c_v=TINY, c_c=TINY, c_zp=TINY, c_cr=TINY, c_zrp=TINY, c_f=TINY, c_fbp=TINY, c_pg=TINY
    )
    divider = blocks.Divider(beta=R2 / (R1 + R2), r1=R1, r2=R2)
    return model.Operating(
        device=device,
        buffer=buffer,
        z_ea=np.array([[1e6, 0], [0, 1e4]], dtype=complex),
        fb_ea=np.array([gain_ea, 0], dtype=complex),
        supply_ea=np.array([supply_ea, 0], dtype=complex),
        c_fb_ea=TINY,
        tracking=tracking,
        divider=divider,
    )


def test_loop_gain_known_answer(monkeypatch):
    monkeypatch.setattr(model, "WIRE", dict.fromkeys(model.WIRE, TINY))
    monkeypatch.setattr(model, "C_OUT", TINY)
    beta = R2 / (R1 + R2)
    expected = beta * (-GAIN_EA) * (GM_BUF / G_PG) * GM_PASS / (GDS + 1 / (R1 + R2))
    gain = model.loop_gain(1.0, plain_loop())
    assert gain.real == pytest.approx(expected, rel=1e-3)
    assert abs(gain.imag) < 1e-3 * expected


def test_supply_gain_open_and_closed(monkeypatch):
    monkeypatch.setattr(model, "WIRE", dict.fromkeys(model.WIRE, TINY))
    monkeypatch.setattr(model, "C_OUT", TINY)

    # open loop: pg follows vin, so only gds carries ripple, into the divider
    open_loop = abs(model.solve(1.0, plain_loop(gain_ea=0.0), vin=1.0)["vout"])
    assert open_loop == pytest.approx(GDS / (GDS + 1 / (R1 + R2)), rel=1e-3)

    # closed: divided by 1 + T
    loop = model.loop_gain(1.0, plain_loop()).real
    closed = abs(model.solve(1.0, plain_loop(), vin=1.0)["vout"])
    assert closed == pytest.approx(open_loop / (1 + loop), rel=1e-3)
    assert model.psrr_db(1.0, plain_loop()) == pytest.approx(-20 * math.log10(closed), rel=1e-9)


def test_supply_gain_of_the_amplifier_enters_with_its_sign(monkeypatch):
    monkeypatch.setattr(model, "WIRE", dict.fromkeys(model.WIRE, TINY))
    monkeypatch.setattr(model, "C_OUT", TINY)

    # ripple on eao that raises it lowers pg and opens the pass device: vout rises
    rising = model.solve(1.0, plain_loop(gain_ea=0.0, supply_ea=0.1), vin=1.0)["vout"]
    quiet = model.solve(1.0, plain_loop(gain_ea=0.0), vin=1.0)["vout"]
    expected = 0.1 * (GM_BUF / G_PG) * GM_PASS / (GDS + 1 / (R1 + R2))
    assert (rising - quiet).real == pytest.approx(expected, rel=1e-3)


def test_agreement_limit_caught_from_above_and_below():
    limit = 3.0
    circuit = 51.0
    assert model.agreement(circuit + 3.5, circuit) > limit
    assert model.agreement(circuit - 3.5, circuit) > limit
    assert model.agreement(circuit + 2.5, circuit) < limit
    assert model.agreement(circuit - 2.5, circuit) == pytest.approx(2.5)


@pytest.mark.parametrize("model_db, circuit_db", [(None, 51.0), (51.0, None), (math.nan, 51.0), (51.0, math.inf)])
def test_agreement_needs_both_sides(model_db, circuit_db):
    with pytest.raises(model.ModelError):
        model.agreement(model_db, circuit_db)


def test_integrated_white_noise():
    frequency = np.logspace(0, 6, 61)
    density = np.full_like(frequency, 10e-9)
    rms = model.integrated_noise(frequency, density, 10.0, 100e3)
    assert rms == pytest.approx(10e-9 * math.sqrt(100e3 - 10), rel=1e-6)
    assert model.integrated_noise(frequency, density, 15.0, 150e3) == pytest.approx(10e-9 * math.sqrt(150e3 - 15), rel=1e-6)


def test_integrated_flicker_noise():
    frequency = np.logspace(0, 6, 61)
    constant = 1e-12
    density = np.sqrt(constant / frequency)
    rms = model.integrated_noise(frequency, density, 10.0, 100e3)
    assert rms == pytest.approx(math.sqrt(constant * math.log(1e4)), rel=1e-6)


@pytest.mark.parametrize(
    "frequency, density, band",
    [
        (np.logspace(0, 6, 61), np.full(61, -1e-9), (10.0, 100e3)),
        (np.logspace(0, 6, 61), np.full(61, math.nan), (10.0, 100e3)),
        (np.logspace(0, 6, 61), np.full(60, 1e-9), (10.0, 100e3)),
        (np.logspace(2, 6, 41), np.full(41, 1e-9), (10.0, 100e3)),
        (np.logspace(6, 0, 61), np.full(61, 1e-9), (10.0, 100e3)),
    ],
)
def test_integrated_noise_refuses_bad_input(frequency, density, band):
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, *band)


def two_poles_and_a_zero(frequency):
    s = 2j * np.pi * frequency
    return 1e6 * (1 + s / (2 * np.pi * 1e3)) / ((1 + s / (2 * np.pi)) * (1 + s / (2 * np.pi * 10)))


def test_phase_dip_known_answer():
    # the phase is lowest where d/df of atan(f) + atan(f/10) - atan(f/1e3) is zero
    fine = np.logspace(0, 5, 200001)
    exact = np.degrees(np.angle(two_poles_and_a_zero(fine), deg=False))
    frequency = np.logspace(0, 7, 141)
    phase, at = model.phase_dip(frequency, two_poles_and_a_zero(frequency))
    assert phase == pytest.approx(exact.min(), abs=0.3)
    assert phase == pytest.approx(-168.0, abs=0.3)
    assert 60 < at < 200


def test_phase_dip_refuses_inverted_loop():
    frequency = np.logspace(-2, 7, 181)
    with pytest.raises(model.ModelError):
        model.phase_dip(frequency, -two_poles_and_a_zero(frequency))


def test_deepest_dip_in_either_order():
    shallow, deep = (-165.0, 800.0), (-174.0, 500.0)
    assert model.deepest([shallow, deep]) == deep
    assert model.deepest([deep, shallow]) == deep


def test_offset_sigma_of_the_pair_alone():
    coefficients = {"nmos_vt": 8.2e-3, "pmos_vt": 12e-3}
    areas = {"pair": 120.0, "folding": 112.0, "mirror": 64.0}
    sigma = model.offset_sigma(50e-6, 0.0, 0.0, coefficients, areas)
    assert sigma == pytest.approx(math.sqrt(2) * 8.2e-3 / math.sqrt(120.0))


def test_offset_sigma_weighs_folding_and_mirror_by_their_gm():
    coefficients = {"nmos_vt": 8.2e-3, "pmos_vt": 12e-3}
    areas = {"pair": 120.0, "folding": 112.0, "mirror": 64.0}
    base = model.offset_sigma(50e-6, 0.0, 0.0, coefficients, areas)
    folding = model.offset_sigma(50e-6, 100e-6, 0.0, coefficients, areas)
    mirror = model.offset_sigma(50e-6, 0.0, 25e-6, coefficients, areas)
    assert folding**2 - base**2 == pytest.approx(2 * (2 * 12e-3 / math.sqrt(112.0)) ** 2)
    assert mirror**2 - base**2 == pytest.approx(2 * (0.5 * 8.2e-3 / math.sqrt(64.0)) ** 2)


def test_ratio_sigma_of_the_divider():
    unit = 0.0206 / math.sqrt(35.0)
    sigma = model.ratio_sigma(0.0206, [35.0] * 2, [35.0] * 4)
    assert sigma == pytest.approx(unit * math.sqrt(0.5 + 0.25) / 3)


def test_echoed_value():
    assert blocks.echoed("pass 3 pg_v = 2.20105\n", "pass", "3 pg_v") == pytest.approx(2.20105)


@pytest.mark.parametrize(
    "log",
    ["", "pass 3 pg_v = \n", "pass 3 pg_v = abc\n", "pass 3 pg_v = 1\npass 3 pg_v = 2\n", "pass 3 pg_v = nan\n"],
)
def test_echoed_refuses_missing_or_garbled(log):
    with pytest.raises(blocks.ModelError):
        blocks.echoed(log, "pass", "3 pg_v")


def test_spectrum_refuses_wrong_columns(tmp_path):
    path = tmp_path / "gain.dat"
    rows = np.column_stack([np.logspace(0, 3, 11), np.ones(11), np.zeros(11)])
    np.savetxt(path, rows, header=" frequency gain gain", comments="")
    frequency, (gain,) = blocks.spectrum(path, "gain")
    assert gain[0] == 1
    with pytest.raises(blocks.ModelError):
        blocks.spectrum(path, "zout")
    path.write_text(" frequency gain gain\n1 2\n")
    with pytest.raises(blocks.ModelError):
        blocks.spectrum(path, "gain")


def test_expand_repeats_and_refuses_unset():
    template = "a @x@\n* for each load\nv@n@ @current@\n* end\nb\n"
    text = blocks.expand(template, {"x": 1.5}, rows=[{"current": 1e-3}, {"current": 2e-3}])
    assert "a 1.5" in text and "v0 0.001" in text and "v1 0.002" in text
    with pytest.raises(blocks.ModelError):
        blocks.expand(template, {}, rows=[{"current": 1e-3}])
    with pytest.raises(blocks.ModelError):
        blocks.expand(template, {"x": math.nan}, rows=[{"current": 1e-3}])


def test_kit_mismatch_needs_the_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.include /nonexistent/nokit.spice\n")
    with pytest.raises(model.ModelError):
        model.kit_mismatch(header)


def test_command_without_sign_off_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True, env=environment, timeout=60
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "psrr_err_db" not in result.stdout


def test_model_tables_read_named_columns(tmp_path):
    _tables = importlib.util.spec_from_file_location("tables", ROOT / "model" / "tables.py")
    tables = importlib.util.module_from_spec(_tables)
    _tables.loader.exec_module(tables)
    path = tmp_path / "model_psrr.dat"
    path.write_text("frequency psrr_0.01\n10 60\n100 50\n")
    assert list(tables.columns(path)["psrr_0.01"]) == [60, 50]
    path.write_text("frequency psrr_0.01\n10 60\n100 fifty\n")
    with pytest.raises(model.ModelError):
        tables.columns(path)
    path.write_text("frequency psrr_0.01\n10 60 70\n100 50 40\n")
    with pytest.raises(model.ModelError):
        tables.columns(path)
    with pytest.raises(model.ModelError):
        tables.columns(tmp_path / "absent.dat")


def test_value_at_a_grid_point_only():
    frequency = np.logspace(0, 4, 41)
    values = np.arange(41.0)
    assert blocks.at(frequency, values, 1e3) == 30
    with pytest.raises(blocks.ModelError):
        blocks.at(frequency, values, 1.5e3)


def test_printed_measure_line():
    assert blocks.printed("circuit_psrr_10k_db =  5.099959e+01\n", "circuit_psrr_10k_db") == pytest.approx(50.99959)
    for log in ("", "circuit_psrr_10k_db = failed\n", "circuit_psrr_10k_db = 1\ncircuit_psrr_10k_db = 2\n"):
        with pytest.raises(blocks.ModelError):
            blocks.printed(log, "circuit_psrr_10k_db")
