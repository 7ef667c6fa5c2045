import importlib.util
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent

_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
REPEAT_START = "* for each load\n"
REPEAT_END = "* end\n"

# loads of the characterisation
LOADS = (10e-6, 30e-6, 100e-6, 300e-6, 1e-3, 3e-3, 10e-3, 30e-3, 50e-3)
BALANCE_LOAD = 10e-3


class ModelError(Exception):
    """A block simulation that failed or printed something the model cannot use."""


# deck handling

def expand(template, values, rows=()):
    """Fill a block deck's @names@, repeating its load section once per row."""
    if rows:
        if REPEAT_START not in template or REPEAT_END not in template:
            raise ModelError("deck has no load section to repeat")
        head, rest = template.split(REPEAT_START, 1)
        body, tail = rest.split(REPEAT_END, 1)
        sections = []
        for index, row in enumerate(rows):
            section = body.replace("@n@", str(index))
            for name, value in row.items():
                section = section.replace(f"@{name}@", _number(value))
            sections.append(section)
        template = head + "".join(sections) + tail
    for name, value in values.items():
        template = template.replace(f"@{name}@", value if isinstance(value, str) else _number(value))
    left = re.findall(r"@\w+@", template)
    if left:
        raise ModelError(f"deck leaves {', '.join(sorted(set(left)))} unset")
    return template


def _number(value):
    if not math.isfinite(value):
        raise ModelError(f"non-finite deck value {value}")
    return f"{value:.9g}"


def run_deck(name, workdir, header, netlist, values=None, rows=()):
    """Run model/NAME.sp in workdir after the sign-off header and netlist; return its log."""
    template = (DECKS / f"{name}.sp").read_text()
    title, body = template.split("\n", 1)
    deck = "\n".join([title, f".include {header}", f".include {netlist}", expand(body, values or {}, rows)])
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True, text=True, env=environment
    )
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}.sp: ngspice exit {result.returncode}")
    errors = [line for line in log.splitlines() if "Error" in line]
    if errors:
        raise ModelError(f"{name}.sp: {errors[0].strip()}")
    return log


def echoed(log, block, name):
    """The value that a deck echoed as 'BLOCK NAME = value'."""
    return _single(log, rf"{block} {name} = ", f"{block} {name}")


def printed(log, name):
    """The value of a deck's 'NAME = value' measure line."""
    return _single(log, rf"{name}\s*=\s*", name)


def _single(log, prefix, label):
    found = re.findall(rf"^{prefix}(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"'{label}' printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"'{label}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise ModelError(f"'{label}' is not finite")
    return value


def spectrum(path, *names):
    """Frequency and complex columns of an ac wrdata file (a real and an imaginary column each)."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    columns = _read(path, header)
    return columns[0], [columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k in range(len(names))]


def density(path, name):
    """Frequency and density of a noise wrdata file."""
    frequency, values = _read(path, ["frequency", name])
    if np.any(values < 0):
        raise ModelError(f"{path} holds a negative noise density")
    return frequency, values


def _read(path, header):
    try:
        return measure.read_table(path, header)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def grid_index(frequency, point):
    """Index of a frequency on the simulated grid."""
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(frequency[index] / point - 1) > 1e-6:
        raise ModelError(f"{point:g} Hz is not on the simulated grid")
    return index


def at(frequency, values, point):
    """Value at a frequency of the grid."""
    return values[grid_index(frequency, point)]


# parameters

@dataclass
class Pass:
    """Pass device at one load, y-parameters against vin."""

    current: float
    gate_v: float
    gm: float
    gds: float
    c_gg: float
    c_dg: float
    c_gd: float
    c_dd: float


@dataclass
class Buffer:
    """Buffer at one load: XMN pulls PG down, the diode and R_N hold it to VIN."""

    eao_v: float
    gm: float
    g_pg: float
    c_pg_vss: float
    c_pg_vin: float
    c_in: float


@dataclass
class Tracking:
    """Tracking network at one load."""

    r_z: float
    r_zr: float
    r_v: float
    c_v: float
    c_c: float
    c_zp: float
    c_cr: float
    c_zrp: float
    c_f: float
    c_fbp: float
    c_pg: float


@dataclass
class Amplifier:
    """Error amplifier as a two-port at EAO and EAX, measured open-circuit, at one load's EAO level.

    Arrays over the common frequency grid: z is the port impedance matrix, fb and supply the
    open-circuit port voltages for 1 V on FB and on VIN.
    """

    z: np.ndarray
    fb: np.ndarray
    supply: np.ndarray
    c_fb: float


@dataclass
class Divider:
    beta: float
    r1: float
    r2: float


CAP_POINT = 1e6
LOW_POINT = 1.0
PASS_POINT = 1e4


def characterise(workdir, header, netlist):
    """Simulate every block at the corner in the header; return the parameters and noise."""
    workdir = Path(workdir)

    # the pass device carries the divider's nominal 3 uA beside the load
    divider_current = 1.8 / 600e3
    pass_rows = [{"current": load + divider_current} for load in LOADS]
    log = run_deck("pass", workdir, header, netlist, rows=pass_rows)
    passes = []
    for index, load in enumerate(LOADS):
        gate_v = echoed(log, "pass", f"{index} pg_v")
        frequency, (y11, y21) = spectrum(workdir / f"pass_gate_{index}.dat", "y11", "y21")
        _, (y12, y22) = spectrum(workdir / f"pass_drain_{index}.dat", "y12", "y22")
        omega = 2 * math.pi * PASS_POINT
        passes.append(
            Pass(
                current=load,
                gate_v=gate_v,
                gm=at(frequency, y21, LOW_POINT).real,
                gds=at(frequency, y22, LOW_POINT).real,
                c_gg=at(frequency, y11, PASS_POINT).imag / omega,
                c_dg=-at(frequency, y21, PASS_POINT).imag / omega,
                c_gd=-at(frequency, y12, PASS_POINT).imag / omega,
                c_dd=at(frequency, y22, PASS_POINT).imag / omega,
            )
        )

    log = run_deck("buf", workdir, header, netlist, rows=[{"pg": device.gate_v} for device in passes])
    buffers = []
    omega = 2 * math.pi * CAP_POINT
    for index in range(len(LOADS)):
        eao_v = echoed(log, "buf", f"{index} eao_v")
        frequency, (gain, admittance) = spectrum(workdir / f"buf_eao_{index}.dat", "gain", "yin")
        _, (track,) = spectrum(workdir / f"buf_vin_{index}.dat", "track")
        _, (impedance,) = spectrum(workdir / f"buf_pg_{index}.dat", "zpg")
        y_pg = 1 / impedance
        c_total = at(frequency, y_pg, CAP_POINT).imag / omega
        c_vin = at(frequency, track * y_pg, CAP_POINT).imag / omega
        buffers.append(
            Buffer(
                eao_v=eao_v,
                gm=-at(frequency, gain * y_pg, LOW_POINT).real,
                g_pg=at(frequency, y_pg, LOW_POINT).real,
                c_pg_vss=c_total - c_vin,
                c_pg_vin=c_vin,
                c_in=at(frequency, admittance, CAP_POINT).imag / omega,
            )
        )

    balance = LOADS.index(BALANCE_LOAD)
    eao_balance = buffers[balance].eao_v
    log = run_deck(
        "ea", workdir, header, netlist, {"eao_balance": eao_balance}, rows=[{"eao": b.eao_v} for b in buffers]
    )
    offset_v = echoed(log, "ea", "offset_v")
    fb_balance = echoed(log, "ea", "fb_balance_v")
    eax_v = echoed(log, "ea", "eax_v")
    amplifiers = []
    for index in range(len(LOADS)):
        frequency, (gain, gain_x, y_fb) = spectrum(workdir / f"ea_fb_{index}.dat", "gain", "gainx", "yfb")
        _, (z_oo, z_xo) = spectrum(workdir / f"ea_out_{index}.dat", "zout", "zxo")
        _, (supply, supply_x) = spectrum(workdir / f"ea_vin_{index}.dat", "supply", "supplyx")
        _, (z_ox, z_xx) = spectrum(workdir / f"ea_eax_{index}.dat", "mirror", "zx")
        z = np.array([[z_oo, z_ox], [z_xo, z_xx]]).transpose(2, 0, 1)
        amplifiers.append(
            Amplifier(
                z=z,
                fb=np.array([gain, gain_x]).T,
                supply=np.array([supply, supply_x]).T,
                c_fb=at(frequency, y_fb, CAP_POINT).imag / omega,
            )
        )
    grid = frequency
    _, (folding,) = spectrum(workdir / "ea_pb.dat", "folding")
    z_xx_low = at(grid, amplifiers[balance].z[:, 1, 1], LOW_POINT)
    gm_folding = abs(at(grid, folding, LOW_POINT) / z_xx_low)
    gm_mirror = 1 / z_xx_low.real

    log = run_deck(
        "trk", workdir, header, netlist, {"eax": eax_v}, rows=[{"pg": p.gate_v, "eao": b.eao_v} for p, b in zip(passes, buffers)]
    )
    _, (y_vout,) = spectrum(workdir / "trk_vout.dat", "yfb")
    _, (y_fb,) = spectrum(workdir / "trk_fb.dat", "yfb")
    c_f = -at(grid, y_vout, CAP_POINT).imag / omega
    c_fbp = at(grid, y_fb, CAP_POINT).imag / omega - c_f
    trackings = []
    for index in range(len(LOADS)):
        _, (v_z, v_inf_z) = spectrum(workdir / f"trk_z_{index}.dat", "vz", "vinf")
        _, (v_zr, v_inf_zr) = spectrum(workdir / f"trk_zr_{index}.dat", "vzr", "vinf")
        _, (v_inf,) = spectrum(workdir / f"trk_inf_{index}.dat", "vinf")
        _, (z_from_eao,) = spectrum(workdir / f"trk_eao_{index}.dat", "vz")
        _, (zr_from_eax,) = spectrum(workdir / f"trk_eax_{index}.dat", "vzr")
        _, (y_pg,) = spectrum(workdir / f"trk_pg_{index}.dat", "ypg")

        # z seen from an injected current: R_z to vinf, Cc and the bottom plate to ground at 1 MHz
        y_z = 1 / at(grid, v_z, CAP_POINT)
        y_zr = 1 / at(grid, v_zr, CAP_POINT)
        c_c = (at(grid, z_from_eao, CAP_POINT) * y_z).imag / omega
        c_cr = (at(grid, zr_from_eax, CAP_POINT) * y_zr).imag / omega
        trackings.append(
            Tracking(
                r_z=(at(grid, v_z - v_inf_z, LOW_POINT)).real,
                r_zr=(at(grid, v_zr - v_inf_zr, LOW_POINT)).real,
                r_v=at(grid, v_inf, LOW_POINT).real,
                c_v=(1 / at(grid, v_inf, CAP_POINT)).imag / omega,
                c_c=c_c,
                c_zp=y_z.imag / omega - c_c,
                c_cr=c_cr,
                c_zrp=y_zr.imag / omega - c_cr,
                c_f=c_f,
                c_fbp=c_fbp,
                c_pg=at(grid, y_pg, CAP_POINT).imag / omega,
            )
        )

    log = run_deck("noise", workdir, header, netlist, {"fb_balance": fb_balance, "eao": eao_balance})
    beta = echoed(log, "divider", "beta")
    r_total = echoed(log, "divider", "rtotal_ohm")
    divider = Divider(beta=beta, r1=(1 - beta) * r_total, r2=beta * r_total)
    noise_frequency, ea = density(workdir / "noise_ea.dat", "ea")
    _, ea_bias = density(workdir / "noise_ea_bias.dat", "eabias")
    _, soft_start = density(workdir / "noise_softstart.dat", "softstart")
    _, divider_noise = density(workdir / "noise_divider.dat", "divider")
    noise = {
        "frequency": noise_frequency,
        "ea": ea,
        "ea_bias": ea_bias,
        "soft_start": soft_start,
        "divider": divider_noise,
    }

    log = run_deck("regulator", workdir, header, netlist, {"root": str(ROOT)})
    circuit_psrr_10k = printed(log, "circuit_psrr_10k_db")
    circuit_noise_frequency, circuit_noise = density(workdir / "regulator_noise.dat", "circuit")

    return {
        "grid": grid,
        "passes": passes,
        "buffers": buffers,
        "amplifiers": amplifiers,
        "trackings": trackings,
        "divider": divider,
        "offset_v": offset_v,
        "eao_balance_v": eao_balance,
        "gm_folding": gm_folding,
        "gm_mirror": gm_mirror,
        "noise": noise,
        "circuit_psrr_10k_db": circuit_psrr_10k,
        "circuit_noise": (circuit_noise_frequency, circuit_noise),
    }
