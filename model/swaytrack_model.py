#!/usr/bin/env python3
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# one thread for every numerical library, as for the simulations
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import LOADS, ModelError  # noqa: E402

BOLTZMANN = 1.380649e-23
VREF = 1.2
VOUT = 1.8
VIN_LOW, VIN_NOMINAL, VIN_HIGH = 2.7, 3.3, 5.5
C_OUT = 1e-6
ESR = 10e-3
AGREEMENT_LOAD = 10e-3
AGREEMENT_POINT = 10e3
NOISE_BAND = (10.0, 100e3)
DIP_LOADS = (30e-6, 100e-6, 300e-6, 1e-3)
PM_NAMES = {10e-6: "10ua", 1e-3: "1ma", 10e-3: "10ma", 50e-3: "50ma"}

# wire loads between the blocks, as in the top level
WIRE = {"eao": 20e-15, "eax": 20e-15, "fb": 20e-15, "pg_vin": 100e-15}

NODES = ("vout", "fb", "eao", "eax", "pg", "z", "zr", "vinf")


@dataclass
class Operating:
    """Every block at one load and one frequency."""

    device: blocks.Pass
    buffer: blocks.Buffer
    z_ea: np.ndarray
    fb_ea: np.ndarray
    supply_ea: np.ndarray
    c_fb_ea: float
    tracking: blocks.Tracking
    divider: blocks.Divider


def operating(parts, load_index, frequency_index):
    amplifier = parts["amplifiers"][load_index]
    return Operating(
        device=parts["passes"][load_index],
        buffer=parts["buffers"][load_index],
        z_ea=amplifier.z[frequency_index],
        fb_ea=amplifier.fb[frequency_index],
        supply_ea=amplifier.supply[frequency_index],
        c_fb_ea=amplifier.c_fb,
        tracking=parts["trackings"][load_index],
        divider=parts["divider"],
    )


def solve(frequency, op, vin=0.0, test=None, ea_noise=0.0, fb_noise=0.0):
    """Node voltages of the small-signal regulator.

    vin is the supply ripple. With test set, the loop is cut at the amplifier's input, which sees
    test in place of FB. ea_noise is a voltage in series with the amplifier's input and fb_noise a
    current into FB.
    """
    s = 2j * math.pi * frequency
    p, b, t, d = op.device, op.buffer, op.tracking, op.divider
    g1 = 1 / d.r1 + s * t.c_f
    g2 = 1 / d.r2
    y_out = 1 / (ESR + 1 / (s * C_OUT))

    # error amplifier: Norton two-port at eao and eax
    y_ea = np.linalg.inv(op.z_ea)
    drive_fb = y_ea @ op.fb_ea
    drive_vin = y_ea @ op.supply_ea

    rows = {node: {} for node in NODES}
    rhs = dict.fromkeys(NODES, 0j)

    def add(node, other, value):
        rows[node][other] = rows[node].get(other, 0) + value

    # vout: pass drain, output capacitor, R1 and Cf
    add("vout", "pg", p.gm - s * p.c_dg)
    add("vout", "vout", p.gds + s * p.c_dd + y_out + g1)
    add("vout", "fb", -g1)
    rhs["vout"] += (p.gm - s * p.c_dg + p.gds + s * p.c_dd) * vin

    # fb: R1 and Cf from vout, R2, bottom plate, wire and the amplifier's gate
    add("fb", "fb", g1 + g2 + s * (t.c_fbp + WIRE["fb"] + op.c_fb_ea))
    add("fb", "vout", -g1)
    rhs["fb"] += fb_noise

    # eao and eax: amplifier, Cc and its copy, the buffer's input, wires
    for port, node in enumerate(("eao", "eax")):
        add(node, "eao", y_ea[port, 0])
        add(node, "eax", y_ea[port, 1])
        if test is None:
            add(node, "fb", -drive_fb[port])
        else:
            rhs[node] += drive_fb[port] * test
        rhs[node] += drive_fb[port] * ea_noise + drive_vin[port] * vin
    add("eao", "eao", s * (WIRE["eao"] + b.c_in + t.c_c))
    add("eao", "z", -s * t.c_c)
    add("eax", "eax", s * (WIRE["eax"] + t.c_cr))
    add("eax", "zr", -s * t.c_cr)

    # pg: XMN pulls down, diode and R_N hold it to vin, pass gate, Mz gates, wire
    add("pg", "eao", b.gm)
    add("pg", "pg", b.g_pg + s * (b.c_pg_vin + b.c_pg_vss + p.c_gg + t.c_pg + WIRE["pg_vin"]))
    add("pg", "vout", -s * p.c_gd)
    add("pg", "vinf", -s * t.c_pg)
    rhs["pg"] += (b.g_pg + s * (b.c_pg_vin + p.c_gg + WIRE["pg_vin"]) - s * p.c_gd) * vin

    # z and zr: R_z to the filtered supply, Cc to eao, bottom plate
    add("z", "z", 1 / t.r_z + s * (t.c_zp + t.c_c))
    add("z", "vinf", -1 / t.r_z)
    add("z", "eao", -s * t.c_c)
    add("zr", "zr", 1 / t.r_zr + s * (t.c_zrp + t.c_cr))
    add("zr", "vinf", -1 / t.r_zr)
    add("zr", "eax", -s * t.c_cr)

    # vinf: supply filter, both strings, Mz gates
    add("vinf", "vinf", 1 / t.r_v + s * (t.c_v + t.c_pg) + 1 / t.r_z + 1 / t.r_zr)
    add("vinf", "z", -1 / t.r_z)
    add("vinf", "zr", -1 / t.r_zr)
    add("vinf", "pg", -s * t.c_pg)
    rhs["vinf"] += vin / t.r_v

    matrix = np.array([[rows[node].get(other, 0) for other in NODES] for node in NODES], dtype=complex)
    vector = np.array([rhs[node] for node in NODES], dtype=complex)
    return dict(zip(NODES, np.linalg.solve(matrix, vector)))


def loop_gain(frequency, op):
    """Loop gain T, cut at the amplifier's input; T is positive at low frequency."""
    return -solve(frequency, op, test=1.0)["fb"]


def psrr_db(frequency, op):
    return -20 * math.log10(abs(solve(frequency, op, vin=1.0)["vout"]))


def sweep(parts, load_index, function):
    grid = parts["grid"]
    return np.array([function(f, operating(parts, load_index, k)) for k, f in enumerate(grid)])


# noise

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) between two frequencies, on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("noise density and frequency differ in length or hold under two points")
    if not np.all(np.diff(frequency) > 0) or not frequency[0] > 0:
        raise ModelError("noise frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise density must be finite and not negative")
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise ModelError(f"band {low:g} to {high:g} Hz is not inside the data")

    # the density squared taken as a power of frequency between points, which is exact for white and 1/f noise
    log_f = np.log(frequency)
    log_power = np.log(np.maximum(density, 1e-150) ** 2)
    edges = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    power = np.exp(np.interp(np.log(edges), log_f, log_power))
    total = 0.0
    for f0, f1, p0, p1 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def output_noise(parts, load_index):
    """Output noise density of the regulator, the amplifier's and divider's noise shaped by the loop."""
    noise = parts["noise"]
    grid = parts["grid"]
    divider = parts["divider"]
    r_parallel = divider.r1 * divider.r2 / (divider.r1 + divider.r2)
    total = []
    for f, ea_bias, soft_start, divider_noise in zip(
        noise["frequency"], noise["ea_bias"], noise["soft_start"], noise["divider"]
    ):
        op = operating(parts, load_index, blocks.grid_index(grid, f))
        from_input = abs(solve(f, op, ea_noise=1.0)["vout"])
        from_fb = abs(solve(f, op, fb_noise=1.0)["vout"])
        current = divider_noise / r_parallel
        total.append(math.sqrt(from_input**2 * (ea_bias**2 + soft_start**2) + (from_fb * current) ** 2))
    return noise["frequency"], np.array(total)


def resistor_noise_check(parts, temperature):
    """The divider and soft-start runs must show the poly resistors' thermal noise."""
    noise = parts["noise"]
    divider = parts["divider"]
    kelvin = temperature + 273.15
    expected_divider = math.sqrt(4 * BOLTZMANN * kelvin * divider.r1 * divider.r2 / (divider.r1 + divider.r2))
    seen = blocks.at(noise["frequency"], noise["divider"], 1e3)
    if not 0.7 < seen / expected_divider < 1.4:
        raise ModelError(
            f"divider noise {seen * 1e9:.1f} nV/rtHz at 1 kHz against {expected_divider * 1e9:.1f} for its resistance; "
            "the poly resistors are not making their thermal noise"
        )
    if not blocks.at(noise["frequency"], noise["soft_start"], 10.0) > 0.5 * expected_divider:
        raise ModelError("soft-start node shows less noise than the divider; its poly resistors are silent")
    return seen, expected_divider


# static error

def kit_mismatch(header):
    """Mismatch coefficients of the kit's models, from the model files that the header includes."""
    text = Path(header).read_text()
    found = re.search(r"^\.include\s+(\S*models_global\.spice)\s*$", text, re.MULTILINE)
    if not found:
        raise ModelError("header includes no models_global.spice to read the mismatch coefficients from")
    models = Path(found.group(1)).read_text()
    names = {
        "nmos_vt": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
        "pmos_vt": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
        "poly": "sw_mm_sky130_fd_pr__res_high_po",
    }
    values = {}
    for key, name in names.items():
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", models)
        if not match:
            raise ModelError(f"{name} not found in {found.group(1)}")
        values[key] = float(match.group(1))
    return values


def device_area(spice, name):
    """W times L in square microns of one device of a project schematic."""
    text = (blocks.ROOT / "spice" / spice).read_text()
    match = re.search(rf"^{name}\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError(f"{name} not found in spice/{spice}")
    return float(match.group(1)) * float(match.group(2))


def divider_units(prefix):
    text = (blocks.ROOT / "spice" / "swaytrack_div.spice").read_text()
    units = re.findall(rf"^{prefix}\w*\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not units:
        raise ModelError(f"no {prefix} units in spice/swaytrack_div.spice")
    return [float(w) * float(l) for w, l in units]


def offset_sigma(gm_input, gm_folding, gm_mirror, coefficients, areas):
    """Input-referred offset sigma of the amplifier from its three matched pairs (Pelgrom)."""
    pair = coefficients["nmos_vt"] / math.sqrt(areas["pair"])
    folding = coefficients["pmos_vt"] / math.sqrt(areas["folding"])
    mirror = coefficients["nmos_vt"] / math.sqrt(areas["mirror"])
    return math.sqrt(2 * pair**2 + 2 * (gm_folding / gm_input * folding) ** 2 + 2 * (gm_mirror / gm_input * mirror) ** 2)


def ratio_sigma(coefficient, upper_units, lower_units):
    """Relative sigma of the divider ratio R2 / (R1 + R2) from its series units."""
    upper = math.sqrt(sum((coefficient / math.sqrt(area)) ** 2 for area in upper_units)) / len(upper_units)
    lower = math.sqrt(sum((coefficient / math.sqrt(area)) ** 2 for area in lower_units)) / len(lower_units)
    beta = len(lower_units) / (len(upper_units) + len(lower_units))
    return (1 - beta) * math.hypot(upper, lower)


def static_error(parts, header):
    grid = parts["grid"]
    divider = parts["divider"]
    balance = LOADS.index(blocks.BALANCE_LOAD)

    # finite gain: each load needs its own eao level, reached by moving fb
    levels = []
    for index, buffer in enumerate(parts["buffers"]):
        gain = -blocks.at(grid, parts["amplifiers"][index].fb[:, 0], blocks.LOW_POINT).real
        fb = VREF + parts["offset_v"] - (buffer.eao_v - parts["eao_balance_v"]) / gain
        levels.append(fb / divider.beta)
    levels = np.array(levels)

    # line: the model's supply gain at its lowest frequency
    line_gain = abs(solve(grid[0], operating(parts, balance, 0), vin=1.0)["vout"])

    # mismatch, with the input pair's transconductance to eao and eax left to the mirror
    amplifier = parts["amplifiers"][balance]
    gm_input = abs(amplifier.fb[0, 0] / amplifier.z[0, 0, 0])
    coefficients = kit_mismatch(header)
    areas = {
        "pair": device_area("swaytrack_ea.spice", "XM1"),
        "folding": device_area("swaytrack_ea.spice", "XMF1"),
        "mirror": device_area("swaytrack_ea.spice", "XMM1"),
    }
    sigma_input = offset_sigma(gm_input, parts["gm_folding"], parts["gm_mirror"], coefficients, areas)
    sigma_ratio = ratio_sigma(coefficients["poly"], divider_units("XR1"), divider_units("XR2"))
    sigma_out = math.hypot(sigma_input / divider.beta, VOUT * sigma_ratio)

    low = levels.min() - line_gain * (VIN_NOMINAL - VIN_LOW)
    high = levels.max() + line_gain * (VIN_HIGH - VIN_NOMINAL)
    return {
        "offset_mv": parts["offset_v"] / divider.beta * 1e3,
        "load_reg_mv": (levels[LOADS.index(50e-3)] - levels[LOADS.index(10e-6)]) * 1e3,
        "line_reg_mv": line_gain * (VIN_HIGH - VIN_LOW) * 1e3,
        "offset_3sigma_mv": 3 * sigma_out * 1e3,
        "vout_min_v": low - 3 * sigma_out,
        "vout_max_v": high + 3 * sigma_out,
        "gm_ea_us": gm_input * 1e6,
        "gm_folding_us": parts["gm_folding"] * 1e6,
        "gm_mirror_us": parts["gm_mirror"] * 1e6,
    }


# figures

def phase_dip(frequency, gain):
    """Lowest loop phase, in degrees from 0 at dc, while the loop gain is above 1."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > blocks.measure.STAB_START_PHASE:
        raise ModelError(f"loop phase starts at {phase[0]:.1f} deg, not near 0")
    above = np.abs(gain) > 1
    if not above[0]:
        raise ModelError("loop gain is under 1 at the lowest frequency")
    end = int(np.argmin(above)) if not above.all() else len(gain)
    k = int(np.argmin(phase[:end]))
    return phase[k], frequency[k]


def deepest(dips):
    """The lowest of several (phase, frequency) dips."""
    return min(dips, key=lambda dip: dip[0])


def agreement(model_db, circuit_db):
    """Absolute difference of two PSRR figures; both must be finite."""
    for name, value in (("model", model_db), ("transistors", circuit_db)):
        if value is None or not math.isfinite(value):
            raise ModelError(f"{name} PSRR at {AGREEMENT_POINT:g} Hz is missing or not finite")
    return abs(model_db - circuit_db)


def write_curves(workdir, grid, rejections, loops):
    header = "frequency " + " ".join(f"psrr_{load:g}" for load in LOADS)
    table = [grid] + rejections
    np.savetxt(workdir / "model_psrr.dat", np.column_stack(table), header=header, comments="", fmt="%.6e")

    columns = [grid]
    names = ["frequency"]
    for load, gain in zip(LOADS, loops):
        columns += [20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))]
        names += [f"gain_db_{load:g}", f"phase_deg_{load:g}"]
    np.savetxt(workdir / "model_loop.dat", np.column_stack(columns), header=" ".join(names), comments="", fmt="%.6e")


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model runs as a sign-off command bench")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])

    parts = blocks.characterise(workdir, header, os.environ["SIGNOFF_NETLIST"])
    balance = LOADS.index(AGREEMENT_LOAD)
    grid = parts["grid"]
    rejections = [sweep(parts, k, psrr_db) for k in range(len(LOADS))]
    loops = [sweep(parts, k, loop_gain) for k in range(len(LOADS))]
    figures = {}

    # supply rejection against the transistors
    rejection = rejections[balance]
    model_10k = blocks.at(grid, rejection, AGREEMENT_POINT)
    figures["psrr_10k_db"] = model_10k
    figures["circuit_psrr_10k_db"] = parts["circuit_psrr_10k_db"]
    figures["psrr_err_db"] = agreement(model_10k, parts["circuit_psrr_10k_db"])
    figures["psrr_1k_db"] = blocks.at(grid, rejection, 1e3)
    figures["psrr_100k_db"] = blocks.at(grid, rejection, 100e3)

    # loop
    for load, name in PM_NAMES.items():
        margins, _ = blocks.measure.loop_margins(grid, loops[LOADS.index(load)])
        figures[f"pm_{name}_deg"] = margins["pm_deg"]
    dips = [phase_dip(grid, loops[LOADS.index(load)]) for load in DIP_LOADS]
    figures["dip_phase_deg"], figures["dip_hz"] = deepest(dips)

    # noise
    resistor_noise_check(parts, temperature)
    noise_frequency, noise = output_noise(parts, balance)
    circuit_frequency, circuit = parts["circuit_noise"]
    figures["noise_1k_nv"] = blocks.at(noise_frequency, noise, 1e3) * 1e9
    figures["noise_10k_nv"] = blocks.at(noise_frequency, noise, 10e3) * 1e9
    figures["noise_uv"] = integrated_noise(noise_frequency, noise, *NOISE_BAND) * 1e6
    figures["circuit_noise_1k_nv"] = blocks.at(circuit_frequency, circuit, 1e3) * 1e9
    figures["circuit_noise_10k_nv"] = blocks.at(circuit_frequency, circuit, 10e3) * 1e9
    figures["circuit_noise_uv"] = integrated_noise(circuit_frequency, circuit, *NOISE_BAND) * 1e6
    np.savetxt(
        workdir / "model_noise.dat",
        np.column_stack([noise_frequency, noise]),
        header="frequency model",
        comments="",
        fmt="%.6e",
    )

    # static error
    figures.update(static_error(parts, header))

    # block parameters at 10 mA
    device = parts["passes"][balance]
    buffer = parts["buffers"][balance]
    tracking = parts["trackings"][balance]
    amplifier = parts["amplifiers"][balance]
    figures["ro_ea_mohm"] = blocks.at(grid, amplifier.z[:, 0, 0], blocks.LOW_POINT).real / 1e6
    figures["gm_buf_us"] = buffer.gm * 1e6
    figures["g_pg_us"] = buffer.g_pg * 1e6
    figures["gm_pass_ms"] = device.gm * 1e3
    figures["gds_pass_ms"] = device.gds * 1e3
    figures["cgs_pass_pf"] = (device.c_gg - device.c_gd) * 1e12
    figures["cgd_pass_pf"] = device.c_gd * 1e12
    figures["beta"] = parts["divider"].beta
    figures["rz_10ma_mohm"] = tracking.r_z / 1e6
    figures["rz_10ua_mohm"] = parts["trackings"][0].r_z / 1e6
    figures["cc_pf"] = tracking.c_c * 1e12
    figures["cf_pf"] = tracking.c_f * 1e12

    write_curves(workdir, grid, rejections, loops)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
