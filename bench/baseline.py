#!/usr/bin/env python3
"""Undershoot of crossldo over that of the class-A baseline regulator, both on the load-step deck at this corner."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import benches  # noqa: E402
from measure.crossing import window_mean  # noqa: E402
from measure.load_step import excursion_figures  # noqa: E402
from measure.waveform import MeasureError, read_real  # noqa: E402

IBIAS = 2e-6


def write_deck(folder, regulator):
    """The load-step deck with absolute includes, the corner's header last so that its vdd and temp hold."""
    text = (ROOT / "bench" / "load_step.sp").read_text()
    text = text.replace(".include netlist/", f".include {ROOT}/netlist/").replace(".include bench/", f".include {ROOT}/bench/")
    if regulator == "baseline":
        text = text.replace("en crossldo\n", "en baseline\n").replace("v(xdut.xcore.pg)", "v(xdut.pg)")
        # the baseline amplifier has no boost up, so that node leaves the nodeset
        text = text.replace(" v(xdut.xcore.xea.boost_up_bias)={vdd-0.002}", "")
        text = text.replace(f".include {ROOT}/netlist/crossldo.spice\n", f".include {ROOT}/netlist/baseline.spice\n")
        # the baseline has no transconductor, so the replicas of its output devices go
        text = text.replace(f".include {ROOT}/bench/drive_replica.inc\n", "")
        text = text.replace(" i(vreplica_up) i(vreplica_down)", "")
    tail = f".include {os.environ['SIGNOFF_NETLIST']}\n.include {os.environ['SIGNOFF_HEADER']}\n.end\n"
    text = text.replace("\n.end\n", "\n" + tail)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "load_step.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "load_step.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode}), see run.log")


def figures(folder):
    time, (vout, supply) = read_real(folder / "load_step.dat", ["v(vout)", "i(vsupply)"])
    excursions = excursion_figures(time, vout, benches.RISE, benches.FALL, 1.2)
    idle = -window_mean(time, supply, benches.RISE - 1e-6, benches.RISE) + IBIAS
    return excursions["undershoot_mv"], 1e6 * idle


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    results = {}
    for regulator in ("crossldo", "baseline"):
        folder = run_folder / regulator
        write_deck(folder, regulator)
        simulate(folder)
        results[regulator] = figures(folder)

    for regulator, (undershoot, idle) in results.items():
        print(f"{regulator}_undershoot_mv = {undershoot:.3f}")
        print(f"{regulator}_iq_ua = {idle:.3f}")
    print(f"undershoot_ratio = {results['crossldo'][0] / results['baseline'][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"baseline: {error}", file=sys.stderr)
        sys.exit(1)
