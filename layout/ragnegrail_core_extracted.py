import argparse
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ragnegrail_core_wells as core_wells  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ragnegrail_core.toml"
LIMITS = os.path.join(ROOT, "signoff", "ragnegrail_core.limits.toml")
MAGIC_NETLIST = os.path.join(ROOT, "build", "extracted", "ragnegrail_core.spice")
OUTPUT = os.path.join(ROOT, "build", "layout", "ragnegrail_core_extracted.spice")

# P-well nodes from the bottom of the switch block up, in stage order
WELL_NODES = ("n1", "n2", "VNEG")

# KIT PW2DN JUNCTION
# sky130_fd_pr__model__parasitic__diode_pw2dn: cj = sw_pw_dnw_cj, and cjsw = 3.743e-10 F/m at
# the typical sw_pw_dnw_cj of 3.824e-4 F/m2, scaled with it. Temperature follows tlevc=1 from tref.
TYPICAL_AREA_CAP = 3.824e-4
PERIMETER_CAP = 3.743e-10
AREA_TEMPCO = 0.0016157
PERIMETER_TEMPCO = 0.0008
REFERENCE_TEMP = 30.0
CORNER_SHIFT = {"tt": 0.0, "ss": 8.07e-5, "ff": -8.09e-5}

# Magic's extraction style already puts this from an isolated p-well to its deep n-well.
MAGIC_WELL_CAP = 120e-18 / 1e-12


class ExtractionError(Exception):
    pass


def area_cap(process, temp):
    """Zero-bias junction capacitance per m2 at a corner."""
    if process not in CORNER_SHIFT:
        raise ExtractionError(f"no pw2dn junction figure for process {process}")
    return (TYPICAL_AREA_CAP + CORNER_SHIFT[process]) * (1 + AREA_TEMPCO * (temp - REFERENCE_TEMP))


def perimeter_cap(process, temp):
    """Zero-bias sidewall capacitance per m at a corner."""
    scale = (TYPICAL_AREA_CAP + CORNER_SHIFT[process]) / TYPICAL_AREA_CAP
    return PERIMETER_CAP * scale * (1 + PERIMETER_TEMPCO * (temp - REFERENCE_TEMP))


def junction_cap(area_um2, perimeter_um, corners):
    """The largest zero-bias capacitance over the corners, less what Magic already extracts, in F."""
    if not corners:
        raise ExtractionError("no corners to take the junction capacitance from")
    largest = max(area_um2 * 1e-12 * area_cap(process, temp) + perimeter_um * 1e-6 * perimeter_cap(process, temp)
                  for process, temp in corners)
    return largest - area_um2 * 1e-12 * MAGIC_WELL_CAP


def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            found = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from None
    try:
        return [(corner["process"], float(corner["temp"])) for corner in found]
    except (KeyError, TypeError, ValueError) as error:
        raise ExtractionError(f"{path}: a corner without process or temp ({error})") from None


def with_junctions(text, wells, corner_list):
    """Magic's netlist with one capacitor from each p-well node to VDD before its .ends."""
    if len(wells) != len(WELL_NODES):
        raise ExtractionError(f"{len(wells)} p-wells drawn, {len(WELL_NODES)} expected")
    lines = text.rstrip("\n").split("\n")
    ends = [n for n, line in enumerate(lines) if re.match(r"(?i)\.ends\b", line)]
    header = [line for line in lines if re.match(r"(?i)\.subckt\s", line)]
    if len(ends) != 1 or len(header) != 1:
        raise ExtractionError("Magic's netlist must hold exactly one subcircuit")
    nets = {word for line in lines if re.match(r"(?i)[xc]\S*\s", line) for word in line.split()[1:5]}
    if missing := [node for node in WELL_NODES if node not in nets]:
        raise ExtractionError(f"Magic's netlist has no net {', '.join(missing)}")
    added = [f"Cjunction{number} {node} VDD {junction_cap(well['area'], well['perimeter'], corner_list):.6g}"
             for number, (node, well) in enumerate(zip(WELL_NODES, wells), 1)]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


# PARALLEL DEVICES
# Magic writes each finger and each capacitor unit as a device of its own. Identical devices
# on the same nets become one instance with m, which ngspice evaluates once, and mult, which
# keeps the kit's mismatch spread of the whole group. Shorted capacitor units are left out.
MERGED_MODELS = re.compile(r"sky130_fd_pr__(nfet|pfet|cap_mim)")
DIFFUSION = ("ad", "as", "pd", "ps")


def device_fields(line):
    words = line.split()
    models = [n for n, word in enumerate(words) if MERGED_MODELS.match(word)]
    if len(models) != 1:
        return None
    at = models[0]
    try:
        parameters = dict(word.split("=", 1) for word in words[at + 1:])
    except ValueError:
        raise ExtractionError(f"unparsed device line: {line}") from None
    return words[0], words[1:at], words[at], parameters


def merge_parallel(text):
    """Magic's netlist with identical parallel transistors and capacitor units as one instance each."""
    lines = text.rstrip("\n").split("\n")
    groups, kept = {}, []
    for line in lines:
        fields = device_fields(line) if line[:1] in "Xx" else None
        if fields is None:
            kept.append(line)
            continue
        name, nodes, model, parameters = fields
        if "m" in parameters or "mult" in parameters:
            raise ExtractionError(f"{name} already carries a multiplier")
        shape = tuple(sorted((k, v) for k, v in parameters.items() if k not in DIFFUSION))
        if "cap_mim" in model:
            if len(nodes) != 2:
                raise ExtractionError(f"{name} has {len(nodes)} terminals")
            if nodes[0] == nodes[1]:
                continue
            key = (model, tuple(nodes), shape)
            diffusion = None
        else:
            if len(nodes) != 4:
                raise ExtractionError(f"{name} has {len(nodes)} terminals")
            drain, gate, source, bulk = nodes
            key = (model, gate, bulk, frozenset((drain, source)), shape)
            diffusion = [float(parameters.get(k, 0)) for k in DIFFUSION]
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((line, nodes, parameters, diffusion))
    return "\n".join(merged_line(groups[item]) if isinstance(item, tuple) else item for item in kept) + "\n"


def merged_line(members):
    line, nodes, parameters, diffusion = members[0]
    count = len(members)
    if count == 1:
        return line
    if diffusion is not None:
        # Drain and source swap between fingers, so each finger's areas follow the first's orientation.
        total = [0.0] * 4
        for _, other_nodes, _, values in members:
            area_d, area_s, perimeter_d, perimeter_s = values
            if other_nodes[0] != nodes[0]:
                area_d, area_s, perimeter_d, perimeter_s = area_s, area_d, perimeter_s, perimeter_d
            for n, value in enumerate((area_d, area_s, perimeter_d, perimeter_s)):
                total[n] += value
        parameters = dict(parameters)
        for key, value in zip(DIFFUSION, total):
            if key in parameters:
                parameters[key] = f"{value / count:.6g}"
    words = line.split()[:len(nodes) + 2] + [f"{k}={v}" for k, v in parameters.items()]
    return " ".join(words + [f"mult={count}", f"m={count}"])


def magic_netlist():
    """Magic's own extraction, with the configuration's extracted netlist set aside."""
    if os.path.exists(MAGIC_NETLIST):
        os.remove(MAGIC_NETLIST)
    done = subprocess.run(["signoff", "extract", CONFIG, "ragnegrail_core", "-D", "core_extracted="],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not os.path.exists(MAGIC_NETLIST):
        raise ExtractionError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    with open(MAGIC_NETLIST) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted pump core with its p-well junctions")
    parser.add_argument("--gds", default=core_wells.DEFAULT_GDS)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = magic_netlist()
        found = core_wells.wells(args.gds)
        netlist = merge_parallel(with_junctions(text, found["pwells"], corners()))
    except (ExtractionError, core_wells.WellError) as error:
        print(f"ragnegrail_core_extracted: {error}", file=sys.stderr)
        return 1
    netlist = netlist.replace("extracted by Magic", "extracted by Magic, p-well junctions added by layout/ragnegrail_core_extracted.py", 1)
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(netlist)
    print(f"wrote {os.path.relpath(args.output, ROOT)}")
    for line in netlist.split("\n"):
        if line.startswith("Cjunction"):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
