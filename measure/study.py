"""Post script of the fast-path study bench: load-step figures, fast-path firings, PG top and late ripple.
Reads fast_path_study.dat and fast_path_study_dc.dat from $SIGNOFF_DIR, or from the folder given."""

import os
import sys

import numpy as np

from measure import firing, load_step
from measure.benches import report
from measure.cli import bench_folder
from measure.waveform import read_real

# bench/fast_path_study.sp, the same edges as bench/load_step.sp
RISE = 4e-6
FALL = 16e-6
EDGE = 1e-6

# VOUT must hold still 10 us after each edge start; the window runs on for RIPPLE_LENGTH
RIPPLE_DELAY = 10e-6
RIPPLE_LENGTH = 2e-6

VECTORS = ["v(vout)", "v(pg)", "i(vfast)", "i(verror)"]


def step_figures(folder):
    return load_step.figures(load_step.parse_arguments(
        [os.path.join(folder, "fast_path_study.dat"), "--rise", str(RISE), "--fall", str(FALL),
         "--edge", str(EDGE), "--dc", os.path.join(folder, "fast_path_study_dc.dat")]))


def edge_figures(time, vout, gate, fast, error_amp):
    """Firings and drive peaks after each edge, VOUT at the end of each ramp, the PG top and the late ripple."""
    edges = {"rise": (RISE, FALL, -1), "fall": (FALL, time[-1], 1)}
    for name, (start, stop, answer) in edges.items():
        toward, back = firing.edge_firings(time, fast, start, stop, answer)
        yield {
            f"{name}_firings_toward": toward,
            f"{name}_firings_back": back,
            f"{name}_fast_toward_peak_ua": 1e6 * firing.peak(time, answer * fast, start, stop),
            f"{name}_fast_back_peak_ua": 1e6 * firing.peak(time, -answer * fast, start, stop),
            f"{name}_error_amp_toward_peak_ua": 1e6 * firing.peak(time, answer * error_amp, start, stop),
        }

    # how far the main loop trails at the end of each load ramp
    yield {
        "rise_ramp_end_mv": 1e3 * (load_step.settled(time, vout, RISE) - np.interp(RISE + EDGE, time, vout)),
        "fall_ramp_end_mv": 1e3 * (np.interp(FALL + EDGE, time, vout) - load_step.settled(time, vout, FALL)),
    }

    rest = load_step.settled(time, gate, RISE)
    top = firing.peak(time, gate, FALL, time[-1])
    yield {"pg_rest_settled_v": rest, "pg_top_v": top, "pg_top_above_rest_mv": 1e3 * (top - rest)}

    for name, start in (("rise", RISE), ("fall", FALL)):
        begin = start + RIPPLE_DELAY
        yield {f"{name}_ripple_mv": 1e3 * firing.peak_to_peak(time, vout, begin, begin + RIPPLE_LENGTH)}

    # last, because a fast path that never fires fails here
    yield {"rise_first_firing_ns": 1e9 * firing.first_firing(time, fast, RISE, FALL, -1)}


def study_figures(folder):
    time, vectors = read_real(os.path.join(folder, "fast_path_study.dat"), VECTORS)
    yield from edge_figures(time, *vectors)


def main(argv=None):
    folder = bench_folder("study", sys.argv[1:] if argv is None else argv)

    printed, failed = report([step_figures(folder), study_figures(folder)])
    if failed or printed == 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
