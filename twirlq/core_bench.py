"""Decks that run twirlq_core with the SPAD model, kit drivers and kit loads."""

import resource
import sys
from pathlib import Path

import numpy as np

from . import arrivals, checks, power
from .ngspice import SimulationError, run_batch, kit_root
from .waveform import hysteresis_edges, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 200e-9
DETECTED_RATE = 80e6
IBIAS = 10e-6
# At reltol 1e-4 a trim search ran past 30 CPU minutes, so the trim search and the
# dead-time runs of the core benches run at 1e-3. Capture and channel only count
# toggles and compare latched bits, and run looser still, which saves a third of
# their Newton iterations. A channel run that stops with "timestep too small" is
# repeated once at the trim search's settings with a 10 pA/V gmin.
# We stay on Sparse 1.3. KLU gives the same time points at tt for 5 to 8 % less
# CPU time, but at ss_cold it reports a singular matrix at node xfe_qbias before
# gmin stepping finds the operating point, and that warning voids the run.
OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-15 itl4=100"
CHANNEL_OPTIONS = ".option method=gear reltol=2e-3 abstol=1e-10 chgtol=1e-14 itl4=100"
RETRY_OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-15 itl4=100 gmin=1e-11"

# probes, all on twirlq_core's fixed net names
PROBES = {
    "anode": "v(anode)",
    "state": "v(xspad.state)",
    "q": "v(xcore.q)",
    "vref": "v(xcore.xlat.vref)",
    "xa": "v(xcore.xlat.xa)",
    "xb": "v(xcore.xlat.xb)",
    "na": "v(xcore.xlat.na)",
    "nb": "v(xcore.xlat.nb)",
    "clk": "v(clk)",
    "bit": "v(bit)",
    "ivdd": "i(vdd)",
    "ivddhv": "i(vhv)",
}


def probe_names(netlist):
    """PROBES for this netlist. An extracted core is flat, so the latch's inner nets are
    the core's own nets xlat_vref, xlat_xa and so on there, and xlat.vref in the schematic."""
    text = Path(netlist).read_text().lower()
    start = text.find(".subckt twirlq_core")
    if start < 0:
        raise ValueError(f"{netlist} has no twirlq_core")
    body = text[start:text.find(".ends", start)]
    names = dict(PROBES)
    if "xlat_vref" in body.split():
        for net in ("vref", "xa", "xb", "na", "nb"):
            names[net] = f"v(xcore.xlat_{net})"
    elif not any(line.split()[0] == "xlat" for line in body.splitlines() if line.strip()):
        raise ValueError(f"twirlq_core in {netlist} has neither an instance xlat nor a net xlat_vref")
    return names


def code_bits(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 15):
        raise ValueError(f"trim code must be an integer from 0 to 15, got {code!r}")
    return [(code >> k) & 1 for k in range(4)]


def deck_text(corner, trigger, clock, code, title="twirlq core bench", params=None,
              options=OPTIONS, trim=None):
    """Bench around twirlq_core. code is a static code, or None with trim giving the
    sources of trimin0..3 (the inputs of the kit inverters that drive the TRIM pins)."""
    stdcells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'benches' / 'spad_model.spice'}",
        f".include {stdcells}",
        options,
    ]
    if params:
        lines.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()))
    if code is None and trim is None:
        raise ValueError("a static code or the trim pins' sources is needed")
    lines += [
        "",
        "* supplies; the SPAD's cathode supply is inside its model and not counted",
        "Vdd vdd 0 {vdd}",
        "Vhv vddhv 0 {vddhv}",
        f"Ibias vddhv ibias {IBIAS}",
        "",
        "* SPAD and its arrivals",
        "xspad anode trig spad_model",
        trigger.rstrip(),
        "",
        "* sample clock and trim pins through kit inverters",
        clock.rstrip(),
        "xclock clk clkin vdd 0 sg13g2_inv_1",
    ]
    if code is not None:
        for k, bit in enumerate(code_bits(code)):
            lines.append(f"Vtrim{k} trimin{k} 0 {{vdd*{1 - bit}}}")
    else:
        lines.append(trim.rstrip())
    for k in range(4):
        lines.append(f"xtrim{k} trim{k} trimin{k} vdd 0 sg13g2_inv_1")
    lines += [
        "",
        "xcore anode ibias clk trim0 trim1 trim2 trim3 bit vddhv vdd 0 twirlq_core",
        "",
        "* BIT drives a kit flip-flop input",
        "xload load_q load_qn bit 0 vdd vdd 0 sg13g2_dfrbp_1",
        "",
    ]
    return "\n".join(lines) + "\n"


def periodic_clock(first_edge, period=CLOCK_PERIOD, edge=50e-12):
    """CLK rising first at first_edge, then every period (the kit inverter inverts clkin)."""
    return (f"Vclkin clkin 0 pulse({{vdd}} 0 {first_edge:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})")


def batch_control(stop, vectors, tmax, data="waves.txt", probes=PROBES):
    saves = " ".join(probes[v] for v in vectors)
    return "\n".join([
        f".save {saves}",
        ".control",
        f"tran {tmax / 4:.3e} {stop:.6e} 0 {tmax:.3e}",
        f"wrdata {data} {saves}",
        ".endc",
        ".end",
    ]) + "\n"


def load_waves(path, vectors, probes=PROBES):
    waves = read_wrdata(path)
    renamed = {}
    for name in vectors:
        probe = probes[name].lower()
        renamed[name] = waves[probe]
    renamed["time"] = waves.time
    return type(waves)(renamed, source=waves.source)


def measure_dead_time(corner, folder, arrival=20e-9):
    """Dead time of one avalanche, from its onset to the anode re-arming at 0.3 V."""
    vectors = ["anode", "state"]
    trigger = arrivals.trigger_source([arrival])
    clock = periodic_clock(arrival + 100e-9)
    deck = deck_text(corner, trigger, clock, 8, title="twirlq dead time of one avalanche")
    deck += batch_control(arrival + 40e-9, vectors, 0.1e-9, data="dead_time.txt")
    path = Path(folder) / "dead_time.sp"
    path.write_text(deck)
    run_batch(path, folder)
    waves = load_waves(Path(folder) / "dead_time.txt", vectors)
    onsets = checks.avalanche_onsets(waves.time, waves["state"])
    if onsets.size != 1:
        raise checks.CheckError(f"expected one avalanche in the dead-time run, saw {onsets.size}")
    return float(checks.dead_times(onsets, waves.time, waves["anode"])[0])


def channel_run(corner, folder, bits, seed, code=8, with_power=False, with_model=False):
    """Whole channel at DETECTED_RATE for a number of bit periods; returns its figures."""
    folder = Path(folder)
    figures = {}
    dead_time = measure_dead_time(corner, folder)
    figures["dead_time_ns"] = dead_time * 1e9
    rate = arrivals.arrival_rate(DETECTED_RATE, dead_time)
    start = 20e-9
    first_edge = 100e-9
    stop = first_edge + bits * CLOCK_PERIOD
    times = arrivals.poisson_arrivals(rate, start, stop, seed)
    arrivals.write_arrivals(folder / "arrivals.txt", times)
    vectors = ["anode", "state", "q", "vref", "clk", "bit"]
    if with_power:
        vectors += ["ivdd", "ivddhv"]
    probes = probe_names(corner.netlist)
    path = folder / "channel.sp"
    figures["solver_retries"] = 0
    for options in (CHANNEL_OPTIONS, RETRY_OPTIONS):
        deck = deck_text(corner, arrivals.trigger_source(times), periodic_clock(first_edge), code,
                         title=f"twirlq channel, {bits} bit periods", options=options)
        deck += batch_control(stop + 10e-9, vectors, 0.2e-9, probes=probes)
        path.write_text(deck)
        try:
            run_batch(path, folder)
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or options == RETRY_OPTIONS:
                raise
            figures["solver_retries"] += 1
    waves = load_waves(folder / "waves.txt", vectors, probes)

    # avalanches against toggles
    onsets = checks.avalanche_onsets(waves.time, waves["state"])
    rearms = onsets + checks.dead_times(onsets, waves.time, waves["anode"])
    toggles, _ = hysteresis_edges(waves.time, waves["q"], 0.3 * corner.vdd, 0.7 * corner.vdd)
    count = checks.count_toggles(onsets, rearms, toggles)
    figures["events"] = count.events
    figures["missed_toggles"] = count.missed
    figures["extra_toggles"] = count.extra
    figures["toggles_in_dead_time"] = count.in_dead_time
    figures["detected_rate_mcps"] = count.events / (stop - start) * 1e-6
    if with_model:
        from .model_bench import capture_agreement
        figures.update(capture_agreement(corner, folder / "model", folder / "arrivals.txt",
                                         start, stop, count.toggles))

    # latched bits against q at each edge
    edges = checks.rising_edges(waves.time, waves["clk"], corner.vdd)
    edges = edges[edges < stop - 0.5 * CLOCK_PERIOD]
    ends = np.append(edges[1:], stop)
    result = checks.check_bits(edges, ends, waves, vdd=corner.vdd)
    figures["bits"] = result.bits
    figures["bit_errors"] = result.errors
    figures["ambiguous_samples"] = result.ambiguous

    if with_power:
        window = (start, stop)
        p_vdd = power.average_power(waves.time, corner.vdd, waves["ivdd"], *window)
        p_vddhv = power.average_power(waves.time, corner.vddhv, waves["ivddhv"], *window)
        figures["power_vdd_uw"] = p_vdd * 1e6
        figures["power_vddhv_uw"] = p_vddhv * 1e6
        figures["power_uw"] = (p_vdd + p_vddhv) * 1e6
    return figures


def cpu_seconds():
    """CPU time of this process and its finished simulator runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_bench(name, main):
    """Run a bench's main; any failure ends it non-zero with one clear line."""
    try:
        main()
    except Exception as error:  # noqa: BLE001 - a bench that cannot finish must fail
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
