import argparse
import re
import statistics
import sys
from pathlib import Path

from measure import spice

FIGURES = ["tc_centre_ppm", "slope_code", "level_code", "vref_trim_v", "tc_trim_ppm", "tc_bow_ppm", "ptat_v",
           "ptat_err_c"]
SAMPLE = re.compile(r"sample_(\d+)$")


class SummaryError(RuntimeError):
    pass


def read_sample(log):
    """The trim search's figures from one sample's command log."""
    log = Path(log)
    if not log.is_file():
        raise SummaryError(f"{log} is missing")
    try:
        return spice.read_values(log.read_text(errors="replace"), FIGURES)
    except spice.SpiceError as error:
        raise SummaryError(f"{log}: {error}") from None


def samples(folder):
    """Every sample folder of the trim bench under a signoff sim output, in seed order."""
    found = []
    for path in Path(folder).glob("spec/trim/*"):
        match = SAMPLE.search(path.name)
        if path.is_dir() and match:
            found.append((int(match[1]), path))
    if not found:
        raise SummaryError(f"no sample of the trim bench under {folder}")
    return [path for _, path in sorted(found)]


def summary(rows):
    """Median and worst of the trimmed TC, the trimmed output's error and the temperature reading's error after
    calibration, and the worst sample of each."""
    if not rows:
        raise SummaryError("no samples to summarise")
    tcs = [row["tc_trim_ppm"] for row in rows]
    errors = [abs(row["vref_trim_v"] - 1.2) for row in rows]
    readings = [row["ptat_err_c"] for row in rows]
    return {"count": len(rows),
            "tc_trim_median": statistics.median(tcs), "tc_trim_worst": max(tcs), "tc_trim_worst_at": tcs.index(max(tcs)),
            "vref_error_median": statistics.median(errors), "vref_error_worst": max(errors),
            "vref_error_worst_at": errors.index(max(errors)),
            "ptat_err_median": statistics.median(readings), "ptat_err_worst": max(readings),
            "ptat_err_worst_at": readings.index(max(readings))}


def report(names, rows):
    lines = [f"{'sample':>14} {'untrimmed TC':>13} {'slope':>6} {'level':>6} {'VREF trimmed':>13} {'TC trimmed':>11} "
             f"{'bow':>6} {'VPTAT 27 C':>11} {'reading error':>14}"]
    for name, row in zip(names, rows):
        lines.append(f"{name:>14} {row['tc_centre_ppm']:13.2f} {int(row['slope_code']):6d} {int(row['level_code']):6d} "
                     f"{row['vref_trim_v']:13.5f} {row['tc_trim_ppm']:11.2f} {row['tc_bow_ppm']:6.2f} "
                     f"{row['ptat_v']:11.4f} {row['ptat_err_c']:14.3f}")
    result = summary(rows)
    lines += [f"{result['count']} samples: trimmed TC median {result['tc_trim_median']:.2f} ppm/C, worst "
              f"{result['tc_trim_worst']:.2f} ppm/C ({names[result['tc_trim_worst_at']]}); trimmed VREF error median "
              f"{result['vref_error_median'] * 1e3:.3f} mV, worst {result['vref_error_worst'] * 1e3:.3f} mV "
              f"({names[result['vref_error_worst_at']]}); temperature reading error after calibration median "
              f"{result['ptat_err_median']:.3f} C, worst {result['ptat_err_worst']:.3f} C "
              f"({names[result['ptat_err_worst_at']]})"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the trim search over mismatch samples.")
    parser.add_argument("folder", help="the --out folder of signoff sim ... trim --samples N")
    args = parser.parse_args(argv)
    try:
        folders = samples(args.folder)
        rows = [read_sample(path / "command.log") for path in folders]
        print(report([path.name for path in folders], rows))
    except SummaryError as error:
        print(f"error: trim-mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
