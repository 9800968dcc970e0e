import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

FINAL_WINDOW = 0.5e-6


def figures(path):
    columns = measure.read_wrdata(path, ["time", "v(vneg)", "v(vdd)"])
    time, vneg, vdd = columns["time"], columns["v(vneg)"], columns["v(vdd)"]
    ramp = measure.ramp_end(time, vdd)
    if time[-1] - FINAL_WINDOW <= ramp:
        raise measure.MeasurementError("the final window starts before the end of the supply ramp")
    final, drift = measure.final_window(time, vneg, FINAL_WINDOW)
    startup = measure.startup_time(time, vneg, ramp, final)
    return {"startup_us": startup * 1e6, "final_v": final, "final_drift_mv": abs(drift) * 1e3}


def main():
    return measure.post_main("post_powerup", "powerup.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
