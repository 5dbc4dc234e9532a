"""Datasheet plots from a sign-off run's folder (make plots)."""

import argparse
import csv
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "twirlq.limits.toml"
CORE_LIMITS = ROOT / "signoff" / "twirlq_core.limits.toml"

CODES = 16
SWEEP_POINTS = 5
SWEEP_BITS = 1e7
SIZE_INCHES = (6.0, 4.0)
DPI = 100

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class InputError(Exception):
    pass


class MissingInput(InputError):
    pass


class GarbledInput(InputError):
    pass


# Reading

def parse_number(text, where):
    text = text.strip()
    if not NUMBER.match(text):
        raise GarbledInput(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise GarbledInput(f"{where}: '{text}' is not a finite number")
    return value


def bench_log(folder):
    """The log holding a bench run's printed figures: command.log, else run.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MissingInput(f"no run folder {folder}")
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise MissingInput(f"no command.log or run.log in {folder}")


def read_figures(path, names):
    """Figures printed as 'name = number' lines, each name exactly once in value.

    A line that starts with a wanted name but is not 'name = number' is garbled,
    and so is a name printed twice with different values.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"no file {path}")
    patterns = {name: re.compile(rf"\s*{re.escape(name)}(?!\w)(.*)$") for name in names}
    found = {}
    with open(path, errors="replace") as log:
        for number, line in enumerate(log, 1):
            for name, pattern in patterns.items():
                match = pattern.match(line)
                if not match:
                    continue
                where = f"{path}:{number}"
                rest = match.group(1).strip()
                if not rest.startswith("="):
                    raise GarbledInput(f"{where}: '{line.strip()}' is not '{name} = number'")
                value = parse_number(rest[1:], where)
                if name in found and found[name] != value:
                    raise GarbledInput(f"{where}: {name} printed again with another value "
                                       f"({found[name]:g}, then {value:g})")
                found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MissingInput(f"{path} prints no {', '.join(missing)}")
    return found


def read_row(path, row, places):
    """One row's values from a values.csv, by place ('tt', 'ss_cold sample 2')."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"no file {path}")
    values = {}
    with open(path, newline="") as table:
        reader = csv.reader(table)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise GarbledInput(f"{path}:1: header {header} does not begin row,where,value")
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(header):
                raise GarbledInput(f"{where}: {len(fields)} fields, the header has {len(header)}")
            if fields[0] != row:
                continue
            value = parse_number(fields[2], where)
            if fields[1] in values and values[fields[1]] != value:
                raise GarbledInput(f"{where}: {row} at {fields[1]} listed twice with other values")
            values[fields[1]] = value
    missing = [place for place in places if place not in values]
    if missing:
        raise MissingInput(f"{path} lists no {row} at {', '.join(missing)}")
    return {place: values[place] for place in places}


def read_limits(path):
    if not path.is_file():
        raise MissingInput(f"no limits file {path}")
    try:
        with open(path, "rb") as file:
            limits = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise GarbledInput(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    specs = {spec["name"]: spec for spec in limits.get("spec", [])}
    return corners, specs


def spec(specs, name, key, path):
    if name not in specs or key not in specs[name]:
        raise GarbledInput(f"{path} gives no {key} for the row {name}")
    return specs[name][key]


# Inputs of each plot

def dead_time_inputs(run):
    corners, specs = read_limits(LIMITS)
    core_corners, _ = read_limits(CORE_LIMITS)
    single = {}
    for corner in corners:
        log = bench_log(run / "twirlq" / "spec" / "dead_time" / corner)
        single[corner] = read_figures(log, ["dead_time_single_ns"])["dead_time_single_ns"]
    return {
        "corners": corners,
        "worst": read_row(run / "twirlq" / "spec" / "values.csv", "dead_time", corners),
        "single": single,
        "core": read_row(run / "twirlq_core" / "spec" / "values.csv", "core_dead_time",
                         core_corners),
        "limits": (spec(specs, "dead_time", "min", LIMITS), spec(specs, "dead_time", "max", LIMITS)),
    }


def skew_inputs(run):
    corners, specs = read_limits(LIMITS)
    samples = spec(specs, "trim_residual", "samples", LIMITS)
    names = [f"skew_code{code}_ps" for code in range(CODES)]
    skews = {}
    picked = {}
    for corner in corners:
        skews[corner] = []
        picked[corner] = []
        for sample in range(1, samples + 1):
            log = bench_log(run / "twirlq" / "spec" / "trim" / f"{corner}_sample_{sample}")
            figures = read_figures(log, names + ["picked_code"])
            code = figures["picked_code"]
            if code != int(code) or not 0 <= code < CODES:
                raise GarbledInput(f"{log}: picked_code {code:g} is not a code from 0 to {CODES - 1}")
            skews[corner].append([figures[name] for name in names])
            picked[corner].append(int(code))
    return {
        "corners": corners,
        "skews": skews,
        "picked": picked,
        "residual": spec(specs, "trim_residual", "max", LIMITS),
    }


def bias_inputs(run):
    _, specs = read_limits(LIMITS)
    log = bench_log(run / "twirlq" / "spec" / "model_sweep" / "tt")
    rates = [f"rate_{point}_mcps" for point in range(1, SWEEP_POINTS + 1)]
    biases = [f"bias_{point}" for point in range(1, SWEEP_POINTS + 1)]
    figures = read_figures(log, rates + biases + ["slope_per_mcps", "intercept", "r_squared",
                                                  "r_squared_expected"])
    return {
        "rates": [figures[name] for name in rates],
        "biases": [figures[name] for name in biases],
        "slope": figures["slope_per_mcps"],
        "intercept": figures["intercept"],
        "r_squared": figures["r_squared"],
        "r_squared_expected": figures["r_squared_expected"],
        "r_squared_min": spec(specs, "model_linearity", "min", LIMITS),
    }


def power_inputs(run):
    _, specs = read_limits(LIMITS)
    log = bench_log(run / "twirlq" / "spec" / "channel" / "tt")
    figures = read_figures(log, ["power_vdd_uw", "power_vddhv_uw", "power_uw"])
    rails = figures["power_vdd_uw"] + figures["power_vddhv_uw"]

    # the bench rounds each figure to 0.001 uW
    if abs(rails - figures["power_uw"]) > 0.01:
        raise GarbledInput(f"{log}: power_uw = {figures['power_uw']:g} is not the sum of the "
                           f"rails ({rails:g})")
    return dict(figures, limit=spec(specs, "power", "max", LIMITS))


# Drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.alpha": 0.3})
    return plt, plt.figure(figsize=SIZE_INCHES, dpi=DPI)


def draw_dead_time(plt, fig, data):
    axes = fig.add_subplot()
    corners = data["corners"]
    x = range(len(corners))
    low, high = data["limits"]
    axes.axhspan(low, high, color="tab:green", alpha=0.08, label=f"limits, {low:g} to {high:g} ns")
    axes.plot([i - 0.15 for i in x], [data["single"][c] for c in corners], "s", color="tab:gray",
              markersize=6, label="one isolated avalanche")
    axes.plot(x, [data["worst"][c] for c in corners], "o", color="tab:blue", markersize=8,
              label="dead_time, worst case")
    core = [corners.index(c) + 0.15 for c in data["core"]]
    axes.plot(core, list(data["core"].values()), "x", color="tab:red", markersize=9,
              markeredgewidth=2, label="core_dead_time, worst case")
    axes.set_xticks(list(x), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(low - 0.5, high + 0.5)
    axes.set_xlabel("corner")
    axes.set_ylabel("dead time (ns)")
    axes.legend(loc="upper right", fontsize=9)
    fig.tight_layout()


def draw_skew(plt, fig, data):
    corners = data["corners"]
    panels = fig.subplots(1, len(corners), sharey=True)
    codes = list(range(CODES))
    limit = data["residual"]
    for axes, corner, colour in zip(panels, corners, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        table = data["skews"][corner]
        lowest = [min(column) for column in zip(*table)]
        highest = [max(column) for column in zip(*table)]
        axes.fill_between(codes, lowest, highest, color=colour, alpha=0.2, linewidth=0)
        for skews, code in zip(table, data["picked"][corner]):
            axes.plot(codes, skews, color=colour, linewidth=0.7)
            axes.plot(code, skews[code], "o", color="black", markersize=3, clip_on=False)
        axes.axhspan(-limit, limit, color="tab:green", alpha=0.12)
        axes.set_title(corner, fontsize=10)
        axes.set_xticks([0, 8, 15])
        axes.set_xlim(-1.5, CODES + 0.5)
    panels[0].set_ylabel("skew (ps)")
    fig.supxlabel("trim code", fontsize=10)
    fig.subplots_adjust(left=0.11, right=0.98, top=0.92, bottom=0.14, wspace=0.08)


def draw_bias(plt, fig, data):
    axes = fig.add_subplot()
    sigma = 1 / (2 * math.sqrt(SWEEP_BITS))
    axes.errorbar(data["rates"], data["biases"], yerr=sigma, fmt="o", color="tab:blue",
                  capsize=3, label=f"model, 1 sigma of {SWEEP_BITS:.0e} bits".replace("e+0", "e"))
    low, high = min(data["rates"]), max(data["rates"])
    span = [low - 0.05 * (high - low), high + 0.05 * (high - low)]
    axes.plot(span, [data["slope"] * rate + data["intercept"] for rate in span], color="tab:red",
              label=f"fit, r² = {data['r_squared']:.4f} (expected {data['r_squared_expected']:.4f})")
    axes.set_xlabel("detected rate (Mc/s)")
    axes.set_ylabel("bias P(1) - 0.5")
    axes.ticklabel_format(axis="y", style="sci", scilimits=(-3, 3))
    axes.legend(loc="best", fontsize=9)
    fig.tight_layout()


def draw_power(plt, fig, data):
    axes = fig.add_subplot()
    vdd, vddhv, total = data["power_vdd_uw"], data["power_vddhv_uw"], data["power_uw"]
    axes.barh([2, 1], [vdd, vddhv], color=["tab:blue", "tab:orange"], height=0.6)
    axes.barh(0, vdd, color="tab:blue", height=0.6)
    axes.barh(0, vddhv, left=vdd, color="tab:orange", height=0.6)
    for row, value in ((2, vdd), (1, vddhv), (0, total)):
        axes.text(value - 4, row, f"{value:.1f} uW", va="center", ha="right", color="white",
                  fontsize=9, fontweight="bold")
    axes.axvline(data["limit"], color="tab:red", linestyle="--")
    axes.text(data["limit"] - 4, 2.5, f"limit {data['limit']:g} uW", color="tab:red",
              ha="right", fontsize=9)
    axes.set_yticks([2, 1, 0], ["VDD, 1.2 V", "VDDHV, 3.3 V", "total"])
    axes.set_xlim(0, data["limit"] * 1.08)
    axes.set_ylim(-0.5, 2.7)
    axes.set_xlabel("power at tt, 80 Mc/s (uW)")
    axes.grid(axis="y", visible=False)
    fig.subplots_adjust(left=0.22, right=0.96, top=0.96, bottom=0.13)


PLOTS = [
    ("dead_time", dead_time_inputs, draw_dead_time),
    ("skew_codes", skew_inputs, draw_skew),
    ("bias_rate", bias_inputs, draw_bias),
    ("power_rails", power_inputs, draw_power),
]


def save(plt, fig, path):
    """Write through a temporary file, so a failed plot leaves the old PNG in place."""
    metadata = {"Software": "doc/plots.py", "Description": "Generated by doc/plots.py (make plots)"}
    handle, temporary = tempfile.mkstemp(suffix=".png", dir=path.parent)
    os.close(handle)
    try:
        fig.savefig(temporary, dpi=DPI, metadata=metadata)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
        plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the sign-off folder that holds twirlq/ and twirlq_core/")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--skip-missing", action="store_true",
                        help="make only the plots whose inputs are all present")
    args = parser.parse_args(argv)

    if not args.run.is_dir():
        print(f"plots: no sign-off folder {args.run}", file=sys.stderr)
        return 1
    if not args.out.is_dir():
        print(f"plots: no output folder {args.out}", file=sys.stderr)
        return 1

    # every input is read before any PNG is written
    ready = []
    skipped = []
    for name, inputs, draw in PLOTS:
        try:
            ready.append((name, inputs(args.run), draw))
        except MissingInput as error:
            if not args.skip_missing:
                print(f"plots: {name}: {error}", file=sys.stderr)
                return 1
            skipped.append((name, error))
        except InputError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
    if not ready:
        print("plots: no plot has all its inputs, so none was made", file=sys.stderr)
        for name, error in skipped:
            print(f"plots: skipped {name}: {error}", file=sys.stderr)
        return 1

    for name, data, draw in ready:
        plt, fig = figure()
        draw(plt, fig, data)
        path = args.out / f"{name}.png"
        save(plt, fig, path)
        print(f"plots: wrote {path}")
    for name, error in skipped:
        print(f"plots: skipped {name}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
