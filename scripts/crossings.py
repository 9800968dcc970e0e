"""Block benches at the crossings of the specification's ranges, outside CI."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build" / "crossings" / "crossings.toml"

# CROSSING CORNERS
# ss_1v62_m40 (slow and cold) is one of the configuration's own corners.
CROSSINGS = {
    "ff_1v62_125": {"process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "high"},
    "ss_1v98_125": {"process": "ss", "vdd": 1.98, "temp": 125, "res": "high", "cap": "low"},
    "ff_1v98_125_res_high": {"process": "ff", "vdd": 1.98, "temp": 125, "res": "high", "cap": "low"},
    "ss_1v62_m40_res_low": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "high"},
}
OWN_CORNERS = ("ss_1v62_m40",)

# Shortest bench of each block
BENCHES = ("core", "clkgen", "trip", "stability")


def write_config():
    lines = ['include = "signoff/ragnegrail.toml"', ""]
    for name, corner in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}',
                  f'res = "{corner["res"]}"', f'cap = "{corner["cap"]}"',
                  "params = {vref = 1.2}", ""]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def run(bench, corner):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = CONFIG.parent / f"{bench}.{corner}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=list(OWN_CORNERS) + list(CROSSINGS))
    args = parser.parse_args(argv)
    write_config()
    status = 0
    for bench in args.bench or BENCHES:
        for corner in args.corner or list(OWN_CORNERS) + list(CROSSINGS):
            code, output = run(bench, corner)
            figures = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
            rows = [line for line in output.splitlines() if line.startswith("row ")]
            print(f"{bench} at {corner}: exit {code}")
            for line in figures + rows:
                print(f"  {line}")
            status = status or code
    return status


if __name__ == "__main__":
    sys.exit(main())
