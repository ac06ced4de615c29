import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import spice, trim
from model import fit as fitting

SUPPLIES = (2.3, 3.6)
COLD, HOT = -20.0, 85.0
MODEL = "ladref_fit"
CARD = "ladref_fit.model"
MODEL_VECTORS = ["v(vref)", "v(vptat)", "i(vsupply)"]


@dataclass(frozen=True)
class Run:
    level: int
    slope: int
    supply: str
    step: float

    def volts(self, nominal):
        if self.supply == "corner":
            return nominal
        if self.supply == "other":
            return max(SUPPLIES, key=lambda volts: abs(volts - nominal))
        return {"low": SUPPLIES[0], "high": SUPPLIES[1]}[self.supply]

    def temperatures(self):
        return trim.temperatures(COLD, HOT, self.step)


# fit: the temperature shape at three slope codes, the level trim at its ends, the supply at its far end; the shape
# at 15 C steps to keep CI within its time: at tt this took 41 s less than 7.5 C steps (36 points in place of 57), and
# the check error was 0.071 mV against 0.085 mV
FIT = [Run(16, 8, "corner", 15.0), Run(16, 0, "corner", 15.0), Run(16, 15, "corner", 15.0),
       Run(0, 8, "corner", 35.0), Run(31, 8, "corner", 35.0), Run(16, 8, "other", 35.0)]

# comparison: code and supply pairs that the fit does not use, at temperatures that the fitted runs also visit; every
# level and slope bit is 1 in one of the first two codes and 0 in the other, and the binary weights show only there (0, 8 and 15 are the same codes
# whether or not a slope segment follows its own bit)
CHECK = [Run(21, 5, "low", 15.0), Run(10, 10, "high", 15.0), Run(31, 15, "low", 35.0), Run(0, 0, "high", 35.0)]


class ModelError(RuntimeError):
    pass


def points(runs, tables, nominal):
    data = {name: [] for name in fitting.COLUMNS}
    for run, (temps, vref, vptat, idd) in zip(runs, tables):
        for temp, value, ptat, current in zip(temps, vref, vptat, idd):
            data["temp_c"].append(temp)
            data["vdd_v"].append(run.volts(nominal))
            data["level"].append(run.level)
            data["slope"].append(run.slope)
            data["vref_v"].append(value)
            data["vptat_v"].append(ptat)
            data["idd_a"].append(current)
    return {name: np.array(column) for name, column in data.items()}


def expect_temperatures(run, temps, what):
    expected = run.temperatures()
    if len(temps) != len(expected) or not np.allclose(temps, expected, atol=1e-6):
        raise ModelError(f"{what} at level {run.level}, slope {run.slope} returned {list(temps)}, not {expected}")


def conditions(run, nominal):
    """Control lines that set the supply and both codes of a run."""
    volts = f"{run.volts(nominal):g}"
    return [f"alter vsupply dc = {volts}", *spice.code_lines(run.level, run.slope, volts)]


class Transistors:
    """The whole circuit in one ngspice session, swept in temperature at a pair of codes and a supply."""

    def __init__(self, session, folder, nominal):
        self.session, self.folder, self.nominal = session, Path(folder), nominal
        self.count = 0

    def sweep(self, run):
        self.count += 1
        table = self.folder / f"transistors_run{self.count}.txt"
        table.unlink(missing_ok=True)
        vectors = ["v(vref)", "v(xdut.vreg)", "v(vptat)", "i(vsupply)"]
        lines = conditions(run, self.nominal)
        lines += [f"dc temp {COLD:g} {HOT:g} {run.step:g}", f"wrdata {table.name} {' '.join(vectors)}"]
        where = f"the sweep at level {run.level}, slope {run.slope}, {run.volts(self.nominal):g} V"
        text = self.session.command(lines, where)
        if spice.transient_op(text):
            print(f"model: {where} needed the transient fallback for its operating point", file=sys.stderr)
        temps, columns = spice.read_table(table, vectors)
        expect_temperatures(run, temps, "the transistor sweep")
        for temp, vref, vreg in zip(temps, columns["v(vref)"], columns["v(xdut.vreg)"]):
            problems = spice.outside_windows(vref, vreg)
            if problems:
                raise ModelError(f"not the working operating point in {where} at {temp:g} C: " + " and ".join(problems))
        return temps, columns["v(vref)"], columns["v(vptat)"], -columns["i(vsupply)"]

    def output_resistance(self):
        """|Z| at VREF at 1 Hz, centre codes, the corner's supply and 27 C, with the 5 pF load in parallel."""
        lines = conditions(Run(spice.LEVEL_CENTRE, spice.SLOPE_CENTRE, "corner", 1.0), self.nominal)
        lines += ["option temp = 27", "op", "print v(vref) v(xdut.vreg)", "ac lin 1 1 1",
                  "let zout = mag(v(vref))", "print zout"]
        text = self.session.command(lines, "the output resistance")
        values = spice.read_values(text, ["v(vref)", "v(xdut.vreg)", "zout"])
        problems = spice.outside_windows(values["v(vref)"], values["v(xdut.vreg)"])
        if problems:
            raise ModelError("not the working operating point for the output resistance: " + " and ".join(problems))
        return values["zout"]


def card(params):
    return f".model {MODEL} ladref " + " ".join(f"{name}={value:.9g}" for name, value in params.items())


def model_deck(folder, header, params, runs, nominal):
    lines = ["* LADREF model on the comparison conditions", f'.include "{Path(header).resolve()}"', card(params),
             *spice.fixture(spice.LEVEL_CENTRE, spice.SLOPE_CENTRE, model=MODEL), ".control",
             "set wr_vecnames", "set wr_singlescale"]
    for index, run in enumerate(runs, 1):
        lines += conditions(run, nominal)
        lines += [f"dc temp {COLD:g} {HOT:g} {run.step:g}", f"wrdata model_run{index}.txt {' '.join(MODEL_VECTORS)}"]
    lines += [".endc", ".end"]
    path = Path(folder) / "model.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(folder, header, params, runs, nominal):
    folder = Path(folder)
    for index in range(1, len(runs) + 1):
        (folder / f"model_run{index}.txt").unlink(missing_ok=True)
    spice.run(model_deck(folder, header, params, runs, nominal), folder / "model.log")
    tables = []
    for index, run in enumerate(runs, 1):
        temps, columns = spice.read_table(folder / f"model_run{index}.txt", MODEL_VECTORS)
        expect_temperatures(run, temps, "the model sweep")
        tables.append((temps, columns["v(vref)"], columns["v(vptat)"], -columns["i(vsupply)"]))
    return tables


def compare(modelled, measured):
    """Largest VREF, VPTAT and supply current differences, with the point of each voltage's."""
    errors, where = {}, {}
    for name in ("vref_v", "vptat_v", "idd_a"):
        index, errors[name] = fitting.worst(modelled[name], measured[name])
        where[name] = {key: measured[key][index] for key in ("temp_c", "vdd_v", "level", "slope")}
    return errors, where


def main():
    try:
        folder = Path(spice.setting("SIGNOFF_DIR"))
        header = spice.setting("SIGNOFF_HEADER")
        nominal = spice.number(spice.setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
        deck = spice.circuit_deck(folder / "transistors.spice", "LADREF transistor runs for the model", header,
                                  spice.setting("SIGNOFF_NETLIST"), Path.cwd(), extra=["iout 0 vref dc 0 ac 1"])

        with spice.Session(deck, folder / "transistors.log") as session:
            bench = Transistors(session, folder, nominal)
            fit_data = points(FIT, [bench.sweep(run) for run in FIT], nominal)
            check_data = points(CHECK, [bench.sweep(run) for run in CHECK], nominal)
            zout = bench.output_resistance()
        fitting.write_points(folder / "fit_points.csv", fit_data)
        fitting.write_points(folder / "check_points.csv", check_data)

        fitted, residual = fitting.fit(fit_data, nominal)
        ptat_params, ptat_residual = fitting.fit_vptat(fit_data, fitted)
        fitted.update(ptat_params)
        params = fitting.card_parameters(fitted, zout)
        params.update(fitting.fit_supply(fit_data, nominal))
        params["vdd_nominal"] = nominal
        (folder / CARD).write_text(card(params) + "\n")

        modelled = points(CHECK, run_model(folder, header, params, CHECK, nominal), nominal)
        errors, where = compare(modelled, check_data)
    except (spice.SpiceError, fitting.FitError, ModelError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print(f"model: {len(fit_data['vref_v'])} points fitted, {len(check_data['vref_v'])} compared", file=sys.stderr)
    for name, output in (("vref_v", "VREF"), ("vptat_v", "VPTAT")):
        point = where[name]
        print(f"model: largest {output} error at level {point['level']}, slope {point['slope']}, "
              f"{point['vdd_v']:g} V, {point['temp_c']:g} C", file=sys.stderr)
    for name, value in params.items():
        print(f"model: {name} = {value:.6g}", file=sys.stderr)
    print(f"fit_rms_mv = {np.sqrt(np.mean(residual ** 2)) * 1e3:.4f}")
    print(f"err_mv = {errors['vref_v'] * 1e3:.4f}")
    print(f"ptat_fit_rms_mv = {np.sqrt(np.mean(ptat_residual ** 2)) * 1e3:.4f}")
    print(f"ptat_err_mv = {errors['vptat_v'] * 1e3:.4f}")
    print(f"idd_err_ua = {errors['idd_a'] * 1e6:.4f}")
    print(f"zout_kohm = {zout * 1e-3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
