#!/usr/bin/env python3
"""Fit the parameters of model/ladref.va for one corner from transistor runs at that corner."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))
from gen_core_npn import TILE, TILES  # noqa: E402
from gen_core_res import R1_UNITS, R2_UNITS, ROUT_TAP, ROUT_UNITS, RPTAT_TAP, RPTAT_UNITS  # noqa: E402

# the values of OpenVAF's constants.vams (NIST 1998), so that the fit and the compiled model agree
BOLTZMANN = 1.3806503e-23
CHARGE = 1.602176462e-19
CELSIUS = 273.15
ROOM = 27.0
LEVEL_BITS, SLOPE_BITS = 5, 4
LEVEL_CENTRE, SLOPE_CENTRE = 16, 8

# npn13G2 card: emission coefficient and its temperature coefficient, about tnom 27 C
NF, TNF = 1.018, 1.5e-4
# npn13G2 card: temperature laws of the saturation current (the hot-end sink) and of the collector-substrate
# saturation current (the leakage of the Q2 units that the Q1 side does not match), and their values for one unit
XIS, EA, IS_UNIT = 2.3, 1.056, 4.81e-17 * 0.25
XII, EAIS, IBCIP_UNIT = 3.3, 1.12, 2.0e-15 * 0.25 ** 0.7
UNMATCHED = (TILES * TILE) ** 2 - 2 * TILES ** 2
# main rppd unit against temperature, as the model's output resistance takes it
UNIT_TC1, UNIT_TC2 = 170e-6, 0.4e-6

# subthreshold slope factor of the sg13_hv_nmos pair at 20 to 60 nA (1.29 to 1.33 at tt, model/pair_slope.sp); held
# fixed, because the temperature shape alone cannot tell the pair's exponent from eta, and with both free the fit
# moved the curvature into eta and left a curvature current near 1 nA
N_PAIR = 1.31

COLUMNS = ("temp_c", "vdd_v", "level", "slope", "vref_v", "vptat_v", "idd_a")


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    start: float
    scale: float
    about: str


# every resistance is in main rppd units of core_res, whose own temperature coefficient cancels in the ratios
PARAMETERS = [
    Parameter("k_ptat", 1.0, 1e-3, "PTAT current into the output over NF V_T ln 8 / R1"),
    Parameter("vg0", 1.16, 1e-2, "extrapolated band gap of V_BE1, V"),
    Parameter("vbe0", 0.555, 1e-3, "V_BE1 at 27 C and centre codes, V"),
    Parameter("eta", 3.5, 0.1, "temperature exponent of V_BE1"),
    Parameter("v_exp", 1e-4, 1e-5, "curvature current at 27 C and centre codes times one unit, V"),
    Parameter("r_level", 0.1817, 1e-3, "level trim unit"),
    Parameter("r_companion", 0.279, 1e-3, "companion trim unit"),
    Parameter("r_slope", 0.454, 1e-3, "slope trim unit"),
    Parameter("r_switch", 0.004, 1e-3, "on-resistance of a trim switch at 27 C"),
    Parameter("tc_switch", 3e-3, 1e-3, "temperature coefficient of r_switch against the main unit, 1/K"),
    Parameter("tc_trim", 0.0, 1e-5, "temperature coefficient of a trim unit against the main unit, 1/K"),
    Parameter("k_supply", 0.0, 1e-6, "relative change of VREF per volt of VDD"),
    Parameter("v_leak", UNMATCHED * IBCIP_UNIT * 4990 / (NF * math.log(8)), 1e-10,
              "PTAT current added at 27 C by the unmatched collector-substrate leakage, times one unit, V"),
    Parameter("v_sink", IS_UNIT * 4990, 5e-15, "saturation current of the hot-end sink at 27 C times one unit, V"),
]
NAMES = [parameter.name for parameter in PARAMETERS]


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def code_bits(code, width):
    code = np.asarray(code, dtype=int)
    return [(code >> bit) & 1 for bit in range(width)]


def strings(p, temp_c, level, slope):
    """R_out and R2 in main units, binary trim weights, a closed switch across every bit at 0."""
    delta = np.asarray(temp_c, dtype=float) - ROOM
    trim = 1 + p["tc_trim"] * delta
    switch = p["r_switch"] * (1 + p["tc_switch"] * delta)
    r_out = ROUT_UNITS + 0 * delta
    r2 = R2_UNITS + 0 * delta
    for bit, value in enumerate(code_bits(level, LEVEL_BITS)):
        r_out = r_out + np.where(value, 2 ** bit * p["r_level"] * trim, switch)
    for bit, value in enumerate(code_bits(slope, SLOPE_BITS)):
        r_out = r_out + np.where(value, 2 ** bit * p["r_companion"] * trim, switch)
        r2 = r2 + np.where(value, 2 ** bit * p["r_slope"] * trim, switch)
    return r_out, r2


def saturation(ratio, vt, exponent, energy, emission=1.0):
    """A junction's saturation current against its value at 27 C, by the VBIC temperature law."""
    return ratio ** (exponent / emission) * np.exp(-energy / (emission * vt) * (1 - ratio))


def currents(p, temp_c, level, slope):
    """PTAT, CTAT and curvature currents, each times one main unit, in volts."""
    kelvin = np.asarray(temp_c, dtype=float) + CELSIUS
    room = ROOM + CELSIUS
    ratio = kelvin / room
    vt = thermal_voltage(kelvin)
    _, r2 = strings(p, temp_c, level, slope)
    _, r2_centre = strings(p, ROOM, LEVEL_CENTRE, SLOPE_CENTRE)

    # the Q2 units draw collector-substrate leakage past their emitters, which widens the V_BE difference
    leak = p["v_leak"] * saturation(ratio, vt, XII, EAIS)
    ptat = p["k_ptat"] * NF * (1 + TNF * (kelvin - room)) * vt * math.log(8) / R1_UNITS + leak
    vbe = p["vg0"] - (p["vg0"] - p["vbe0"]) * ratio - (p["eta"] - 1) * vt * np.log(ratio)
    ctat = vbe / r2

    ptat_centre = p["k_ptat"] * NF * thermal_voltage(room) * math.log(8) / R1_UNITS
    ctat_centre = p["vbe0"] / r2_centre
    pair = (ptat / ctat) / (ptat_centre / ctat_centre)
    curvature = p["v_exp"] * ptat / ptat_centre * np.abs(pair) ** (NF / N_PAIR)
    return ptat, ctat, curvature


def sink(p, temp_c, v_tap):
    """Current of the hot-end sink's diode at its voltage, times one main unit at that temperature, in volts."""
    kelvin = np.asarray(temp_c, dtype=float) + CELSIUS
    delta = kelvin - (ROOM + CELSIUS)
    ratio = kelvin / (ROOM + CELSIUS)
    vt = thermal_voltage(kelvin)
    unit = 1 + UNIT_TC1 * delta + UNIT_TC2 * delta ** 2
    return p["v_sink"] * saturation(ratio, vt, XIS, EA, NF) * np.exp(v_tap / (NF * (1 + TNF * delta) * vt)) * unit


def vref(p, temp_c, vdd, level, slope, vdd_nominal):
    r_out, _ = strings(p, temp_c, level, slope)
    ptat, ctat, curvature = currents(p, temp_c, level, slope)
    supply = 1 + p["k_supply"] * (np.asarray(vdd, dtype=float) - vdd_nominal)
    v_open = r_out * (ptat + ctat + curvature) * supply

    # the sink sits across the fixed units of R_out between its tap and RT and takes its current past them. Each
    # pass shrinks the error by the drop over NF V_T times those units' share, under 0.07 at every code
    below = ROUT_UNITS - ROUT_TAP
    output = v_open
    for _ in range(10):
        output = v_open - below * sink(p, temp_c, output * below / r_out)
    return output


def vptat_open(p, temp_c):
    """The PTAT copy into R_PTAT, which carries I_P and so the same leakage as the output's copy."""
    kelvin = np.asarray(temp_c, dtype=float) + CELSIUS
    room = ROOM + CELSIUS
    ratio = kelvin / room
    vt = thermal_voltage(kelvin)
    gain = p["k_vptat"] * (1 + p["tc_vptat"] * (kelvin - room))
    leak = p["v_leak"] * saturation(ratio, vt, XII, EAIS)
    return RPTAT_UNITS * (gain * NF * (1 + TNF * (kelvin - room)) * vt * math.log(8) / R1_UNITS + leak)


def ptat_sink(p, temp_c, output):
    """Drop of VPTAT from its hot-end sink, a unit like the output's sink across the units of R_PTAT below the tap."""
    below = RPTAT_UNITS - RPTAT_TAP
    return below * sink(p, temp_c, output * below / RPTAT_UNITS)


def vptat(p, temp_c):
    # the sink's voltage is a fixed share of VPTAT, so every pass shrinks the error by about 0.1 at 85 C
    v_open = vptat_open(p, temp_c)
    output = v_open
    for _ in range(10):
        output = v_open - ptat_sink(p, temp_c, output)
    return output


def fit_vptat(data, params):
    """k_vptat and tc_vptat by linear least squares, with the leakage and the sink of the VREF fit held.

    The drift is needed because the drop across R1 grows about 1.5e-5 /K faster than NF(T) V_T ln 8 at tt, while
    the copy into R_PTAT follows R1's current within 1e-5 over the whole range. The sink is taken at the measured
    VPTAT, which keeps the fit linear."""
    measured = np.asarray(data["vptat_v"], dtype=float)
    delta = np.asarray(data["temp_c"], dtype=float) - ROOM
    held = vptat_open(dict(params, k_vptat=0.0, tc_vptat=0.0), data["temp_c"]) - ptat_sink(params, data["temp_c"], measured)
    unit = vptat_open(dict(params, k_vptat=1.0, tc_vptat=0.0), data["temp_c"]) - vptat_open(
        dict(params, k_vptat=0.0, tc_vptat=0.0), data["temp_c"])
    terms = np.column_stack([unit, unit * delta])
    if np.linalg.matrix_rank(terms) < 2:
        raise FitError("VPTAT needs points at two temperatures or more")
    (gain, drift), *_ = np.linalg.lstsq(terms, measured - held, rcond=None)
    if not gain > 0:
        raise FitError(f"the fitted k_vptat is {gain:g}")
    return {"k_vptat": float(gain), "tc_vptat": float(drift / gain)}, terms @ (gain, drift) + held - measured


def as_dict(vector):
    return dict(zip(NAMES, vector))


def evaluate(params, data, vdd_nominal):
    return vref(params, data["temp_c"], data["vdd_v"], data["level"], data["slope"], vdd_nominal)


def fit(data, vdd_nominal, iterations=200):
    """Levenberg-Marquardt on the output, from the design's values, in each parameter's own scale."""
    if len(data["vref_v"]) <= len(PARAMETERS):
        raise FitError(f"{len(data['vref_v'])} points cannot fit {len(PARAMETERS)} parameters")
    scale = np.array([parameter.scale for parameter in PARAMETERS])
    x = np.array([parameter.start for parameter in PARAMETERS]) / scale
    measured = np.asarray(data["vref_v"], dtype=float)

    def residual(x):
        return evaluate(as_dict(x * scale), data, vdd_nominal) - measured

    def jacobian(x):
        columns = []
        for index in range(len(x)):
            step = np.zeros_like(x)
            step[index] = 1e-4
            columns.append((residual(x + step) - residual(x - step)) / 2e-4)
        return np.array(columns).T

    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        j = jacobian(x)
        normal = j.T @ j
        gradient = j.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + step
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12:
            break
        x, r, cost = trial, r_trial, cost_trial
        damping = max(damping / 10, 1e-9)
        if np.max(np.abs(step)) < 1e-6:
            break

    if not np.all(np.isfinite(r)):
        raise FitError("the fit ended on a parameter set that gives no finite output")
    return as_dict(x * scale), r


def fit_supply(data, vdd_nominal):
    """Supply current as idd0 (1 + tc_idd (T - 27 C)) + g_idd (VDD - nominal), by least squares."""
    delta = np.asarray(data["temp_c"], dtype=float) - ROOM
    terms = np.column_stack([np.ones_like(delta), delta, np.asarray(data["vdd_v"], dtype=float) - vdd_nominal])
    if np.linalg.matrix_rank(terms) < 3:
        raise FitError("the supply current needs points at two temperatures and two supplies")
    (idd0, slope, conductance), *_ = np.linalg.lstsq(terms, np.asarray(data["idd_a"], dtype=float), rcond=None)
    if not idd0 > 0:
        raise FitError(f"the fitted supply current at 27 C is {idd0:g} A")
    return {"idd0": float(idd0), "tc_idd": float(slope / idd0), "g_idd": float(conductance)}


# parameters that the card carries as currents, with the fit's names in volts times one main unit
CURRENTS = {"v_exp": "i_exp0", "v_leak": "i_leak0", "v_sink": "i_sink0"}


def card_parameters(params, zout):
    """The model's parameters in its own units, with the main unit taken from the output resistance at 27 C."""
    r_out, _ = strings(params, ROOM, LEVEL_CENTRE, SLOPE_CENTRE)
    r_unit = zout / float(r_out)
    card = {name: value for name, value in params.items() if name not in CURRENTS}
    card.update({current: params[name] / r_unit for name, current in CURRENTS.items()})
    card["r_unit"] = r_unit
    return card


def worst(modelled, measured):
    """Index and value of the largest absolute difference between two equal-length sequences."""
    modelled, measured = np.asarray(modelled, dtype=float), np.asarray(measured, dtype=float)
    if modelled.shape != measured.shape or modelled.size == 0:
        raise FitError(f"{modelled.size} modelled values against {measured.size} measured")
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(measured))):
        raise FitError("a value to compare is not finite")
    difference = np.abs(modelled - measured)
    index = int(np.argmax(difference))
    return index, float(difference[index])


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(word.strip() for word in rows[0]) != COLUMNS:
        raise FitError(f"{path} does not start with the header {','.join(COLUMNS)}")
    values = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise FitError(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        for name, word in zip(COLUMNS, row):
            try:
                value = float(word)
            except ValueError:
                raise FitError(f"{path} line {number}: {name} is '{word}', not a number") from None
            if not math.isfinite(value):
                raise FitError(f"{path} line {number}: {name} is {word}")
            values[name].append(value)
    if not values["vref_v"]:
        raise FitError(f"{path} holds no points")
    data = {name: np.array(column) for name, column in values.items()}
    for name, width in (("level", LEVEL_BITS), ("slope", SLOPE_BITS)):
        codes = data[name]
        if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= 2 ** width):
            raise FitError(f"{path}: a {name} code is not a whole number from 0 to {2 ** width - 1}")
        data[name] = codes.astype(int)
    return data


def write_points(path, data):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in zip(*(data[name] for name in COLUMNS)):
            writer.writerow([f"{row[0]:g}", f"{row[1]:g}", int(row[2]), int(row[3]), f"{row[4]:.8f}",
                             f"{row[5]:.8f}", f"{row[6]:.6e}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", help="csv of temp_c, vdd_v, level, slope, vref_v, vptat_v, idd_a from transistor "
                        "runs")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, where k_supply is zero")
    args = parser.parse_args()
    try:
        data = read_points(args.points)
        params, residual = fit(data, args.vdd)
        ptat_params, ptat_residual = fit_vptat(data, params)
        params.update(ptat_params)
        params.update(fit_supply(data, args.vdd))
    except FitError as error:
        print(f"error: fit: {error}", file=sys.stderr)
        return 1
    for name, value in params.items():
        print(f"{name} = {value:.9g}")
    print(f"fit_rms_mv = {np.sqrt(np.mean(residual ** 2)) * 1e3:.4f}")
    print(f"ptat_fit_rms_mv = {np.sqrt(np.mean(ptat_residual ** 2)) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
