import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

LOAD_BEFORE = 10e-6
LOAD_AFTER = 100e-6
PRESTEP_WINDOW = 1e-6
FINAL_WINDOW = 1e-6
SETTLED_AFTER = 6e-6


def figures(path):
    columns = measure.read_wrdata(path, ["time", "v(vneg)", "i(vload)"])
    time, vneg, load = columns["time"], columns["v(vneg)"], columns["i(vload)"]
    step = measure.load_step(time, load, LOAD_BEFORE, LOAD_AFTER)
    if time[-1] - step < SETTLED_AFTER:
        raise measure.MeasurementError(
            f"the run ends less than {SETTLED_AFTER * 1e6:g} us after the step")
    final, after = measure.final_window(time, vneg, FINAL_WINDOW)
    settle = measure.settling_time(time, vneg, step, final)
    overshoots = measure.overshoot_count(time, vneg, step, final)
    before = measure.drift(time, vneg, step - PRESTEP_WINDOW, step)
    return {"settle_us": settle * 1e6, "overshoots": overshoots,
            "prestep_drift_mv": abs(before) * 1e3, "final_drift_mv": abs(after) * 1e3}


def main():
    return measure.post_main("post_loadstep", "loadstep.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
