import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np  # noqa: E402
import measure  # noqa: E402

WINDOW = (6.5e-6, 7.5e-6)


def figures(path):
    columns = measure.read_wrdata(path, ["time", "v(vneg)", "v(en)"])
    time, vneg, enable = columns["time"], columns["v(vneg)"], columns["v(en)"]

    # enable and window
    start, stop = WINDOW
    enable_time = measure.enable_edge(time, enable)
    if enable_time >= start:
        raise measure.MeasurementError(f"enable at {enable_time:g} s is not before the window")
    level = (enable.min() + enable.max()) / 2
    held = (time >= enable_time + 1e-9) & (time <= stop - 2e-9)
    if np.any(enable[held] < level):
        raise measure.MeasurementError("enable falls before the end of the window")

    # figures
    final = measure.cycle_average(time, vneg, start, stop)
    startup = measure.startup_time(time, vneg, enable_time, final, stop=stop)
    drift = measure.drift(time, vneg, start, stop)
    return {"startup_us": startup * 1e6, "vout_drift_mv": abs(drift) * 1e3}


def main():
    return measure.post_main("post_regulation", "regulation.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
