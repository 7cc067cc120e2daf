"""Post scripts of the sign-off benches: each reads the files that its deck wrote in $SIGNOFF_DIR and prints its figures.
The edge and start times below must match the parameters of the decks in bench/."""

import os
import sys

from measure import firing, hysteresis, load_step, loop, probes, startup
from measure.cli import print_figures
from measure.waveform import MeasureError, dc_value, read_real

# bench/load_step.sp
RISE = 4e-6
FALL = 16e-6
EDGE = 1e-6
PASS_CURRENT = 1.2e-3

# currents of the replicas of the transconductor's output devices, saved by the load-step decks
PULLUP = "i(vreplica_up)"
PULLDOWN = "i(vreplica_down)"

# bench/startup.sp
EVENT = 1e-6

# review variants: bench/load_train.sp, bench/load_step_after_startup.sp, bench/load_step_small.sp
TRAIN_SECOND_RISE = 12e-6
TRAIN_SECOND_FALL = 24e-6
TRAIN_EDGES = [("rise1", 4e-6, -1), ("fall1", 8e-6, 1), ("rise2", 12e-6, -1), ("fall2", 24e-6, 1)]
AFTER_STARTUP_RISE = 16e-6
AFTER_STARTUP_FALL = 28e-6
# bench/load_step_small.sp sweeps only the current added to the PWL sink's 45 mA in DC
SMALL_ADDED = 5e-3

# bench/latch.sp: sweep periods, and the window of the second triangle in periods
LATCH_SWEEPS = {"fast": 2e-6, "slow": 4e-6}
LATCH_WINDOW = (2.5, 4.5)


def step_figures(wave, rise, fall, *dc_arguments):
    return load_step.figures(load_step.parse_arguments(
        [wave, "--rise", str(rise), "--fall", str(fall), "--edge", str(EDGE), *dc_arguments]))


def review_probes(folder):
    """Pass current after the rising edge (R1), gate headroom at 0 mA (R6), dip after the overshoot (R4)."""
    time, (vout, vin, gate, supply) = read_real(os.path.join(folder, "load_step.dat"),
                                                ["v(vout)", "v(vin)", "v(xdut.xcore.pg)", "i(vsupply)"])
    dc_light = dc_value(os.path.join(folder, "load_step_dc.dat"), "v(vout)", 0.0)
    yield {"pg_headroom_v": probes.gate_headroom(time, vin, gate, RISE)}
    yield {"pass_1m2_ns": 1e9 * probes.supply_rise_time(time, -supply, RISE, FALL, PASS_CURRENT)}
    yield {"dip_after_overshoot_mv": 1e3 * probes.dip_below_band(time, vout, FALL, dc_light)}


def fast_path_edges(path, edges):
    """Fast-path firings, PG top and late ripple after each (name, start, answer) edge.

    Each edge's window runs to the next edge, the last one to the end of the record.
    """
    time, (vout, gate, pullup, pulldown) = read_real(path, ["v(vout)", "v(xdut.xcore.pg)", PULLUP, PULLDOWN])
    stops = [start for _, start, _ in edges[1:]] + [time[-1]]
    windows = [(name, start, stop, answer) for (name, start, answer), stop in zip(edges, stops)]
    yield from firing.edge_figures(time, vout, gate, firing.drive_into_gate(pullup, pulldown), windows)


def bench_load_step(folder):
    return [step_figures(os.path.join(folder, "load_step.dat"), RISE, FALL,
                         "--dc", os.path.join(folder, "load_step_dc.dat")),
            review_probes(folder),
            fast_path_edges(os.path.join(folder, "load_step.dat"), [("rise", RISE, -1), ("fall", FALL, 1)])]


def bench_loop(folder):
    return [loop.figures(loop.parse_arguments([os.path.join(folder, "loop.dat"), "--ratio", "loop_gain"]))]


def bench_startup(folder):
    dc = os.path.join(folder, "startup_dc.dat")
    return [startup.figures(startup.parse_arguments(
        [os.path.join(folder, f"startup_{event}.dat"), "--start", str(EVENT), "--name", f"{event}_us",
         "--peak-name", f"{event}_peak_v", "--dc", dc])) for event in ("enable", "supply")]


def bench_load_train(folder):
    """The second rising edge of the train, judged like the single step, and the fast path after every edge.

    Only the last two edges are followed by more than 10 us, so only they get a ripple figure.
    """
    return [step_figures(os.path.join(folder, "load_train.dat"), TRAIN_SECOND_RISE, TRAIN_SECOND_FALL,
                         "--dc", os.path.join(folder, "load_train_dc.dat")),
            fast_path_edges(os.path.join(folder, "load_train.dat"), TRAIN_EDGES)]


def bench_after_startup(folder):
    return [step_figures(os.path.join(folder, "after_startup.dat"), AFTER_STARTUP_RISE, AFTER_STARTUP_FALL,
                         "--dc", os.path.join(folder, "after_startup_dc.dat"))]


def bench_small_step(folder):
    dc = os.path.join(folder, "small_step_dc.dat")
    return [step_figures(os.path.join(folder, "small_step.dat"), RISE, FALL,
                         "--dc-light", str(dc_value(dc, "v(vout)", 0.0)),
                         "--dc-heavy", str(dc_value(dc, "v(vout)", SMALL_ADDED)))]


def latch_loop(folder, rate):
    """Up-trip minus down-trip of the second triangle, in volts, at one sweep rate."""
    time, (feedback, reference, positive, negative) = read_real(
        os.path.join(folder, f"latch_{rate}.dat"), ["v(fb)", "v(vref)", "v(gs_p)", "v(gs_n)"])
    start, stop = (edge * LATCH_SWEEPS[rate] for edge in LATCH_WINDOW)
    inside = (time >= start) & (time <= stop)
    trips = hysteresis.hysteresis_figures(time[inside], (feedback - reference)[inside], (positive - negative)[inside], 0.0)
    return 1e-3 * (trips["trip_up_mv"] - trips["trip_down_mv"])


def latch_figures(folder):
    """Hysteresis at the 2 us sweep, the row's figure, and at the 4 us sweep beside it.

    A latched state leaves a loop at both rates; a loop that shrinks with the rate comes from the
    cross-coupling's own corner.
    """
    yield {"hysteresis_mv": 1e3 * abs(latch_loop(folder, "fast")),
           "hysteresis_slow_mv": 1e3 * abs(latch_loop(folder, "slow"))}


def bench_latch(folder):
    return [latch_figures(folder)]


BENCHES = {
    "latch": bench_latch,
    "load_step": bench_load_step,
    "loop": bench_loop,
    "startup": bench_startup,
    "load_train": bench_load_train,
    "load_step_after_startup": bench_after_startup,
    "load_step_small": bench_small_step,
}


def report(measurements):
    """Print every figure that can be made; a measurement that fails stops there, with its reason on stderr.

    The sign-off reads a missing figure as an unmet row, so a failed recovery does not hide the static error
    measured in the same run. Returns the counts of printed figures and failed measurements.
    """
    printed = failed = 0
    for groups in measurements:
        try:
            for figures in groups:
                printed += print_figures(figures)
        except MeasureError as error:
            print(f"measure.benches: {error}", file=sys.stderr)
            failed += 1
    return printed, failed


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m measure.benches {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("measure.benches: SIGNOFF_DIR is not set")
    printed, failed = report(BENCHES[arguments[0]](folder))
    if printed == 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
