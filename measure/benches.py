"""Post scripts of the sign-off benches: each reads the files that its deck wrote in $SIGNOFF_DIR and prints its figures.
The edge and start times below must match the parameters of the decks in bench/."""

import os
import sys

from measure import load_step, loop, probes, startup
from measure.cli import run
from measure.waveform import MeasureError, dc_value, read_real

# bench/load_step.sp
RISE = 4e-6
FALL = 16e-6
EDGE = 1e-6
PASS_CURRENT = 1.2e-3

# bench/startup.sp
EVENT = 1e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("measure.benches: SIGNOFF_DIR is not set")
    return folder


def review_probes(folder):
    """Pass current after the rising edge (R1), gate headroom at 0 mA (R6), dip after the overshoot (R4)."""
    time, (vout, vin, gate, supply) = read_real(os.path.join(folder, "load_step.dat"),
                                                ["v(vout)", "v(vin)", "v(xdut.xcore.pg)", "i(vsupply)"])
    dc_light = dc_value(os.path.join(folder, "load_step_dc.dat"), "v(vout)", 0.0)
    yield {
        "pass_1m2_ns": 1e9 * probes.supply_rise_time(time, -supply, RISE, FALL, PASS_CURRENT),
        "pg_headroom_v": probes.gate_headroom(time, vin, gate, RISE),
        "dip_after_overshoot_mv": 1e3 * probes.dip_below_band(time, vout, FALL, dc_light),
    }


def bench_load_step(folder):
    load_step.main([os.path.join(folder, "load_step.dat"), "--rise", str(RISE), "--fall", str(FALL),
                    "--edge", str(EDGE), "--dc", os.path.join(folder, "load_step_dc.dat")])
    run("measure.benches", review_probes(folder))


def bench_loop(folder):
    loop.main([os.path.join(folder, "loop.dat"), "--ratio", "loop_gain"])


def bench_startup(folder):
    dc = os.path.join(folder, "startup_dc.dat")
    startup.main([os.path.join(folder, "startup_enable.dat"), "--start", str(EVENT), "--name", "enable_us",
                  "--peak-name", "enable_peak_v", "--dc", dc])
    startup.main([os.path.join(folder, "startup_supply.dat"), "--start", str(EVENT), "--name", "supply_us",
                  "--peak-name", "supply_peak_v", "--dc", dc])


BENCHES = {"load_step": bench_load_step, "loop": bench_loop, "startup": bench_startup}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m measure.benches {{{','.join(BENCHES)}}}")
    try:
        BENCHES[arguments[0]](run_folder())
    except MeasureError as error:
        print(f"measure.benches: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
