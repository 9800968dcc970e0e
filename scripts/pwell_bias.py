"""Forward bias of every n+ terminal in an isolated p-well, as ngspice control scripts."""

import fnmatch
import sys
from dataclasses import dataclass
from pathlib import Path

import stress_pairs
from stress_pairs import StressError

NMOS = "sky130_fd_pr__nfet_*"
SCRIPT = "scripts/pwell_bias.py"

# A missing vector leaves a failed let at this value, which no junction can reach.
MISSING = 1e30


@dataclass
class Junction:
    well: str  # bulk net of the device, the p-well
    node: str  # drain or source net, an n+ region in that well
    label: str  # first device terminal on this pair


def junctions(devices):
    """Each distinct (p-well, n+ node) pair of the NMOS devices whose bulk is not ground."""
    found = {}
    for device in devices:
        if device.kind == "primitive m":
            raise StressError(f"{device.where or device.path}: a primitive MOS has no kit polarity")
        if not fnmatch.fnmatchcase(device.kind, NMOS):
            continue
        nets = dict(zip(device.terminals, device.nets))
        well = nets["b"]
        if well == "0":
            continue
        for terminal in ("d", "s"):
            node = nets[terminal]
            if node != well:
                found.setdefault((well, node), Junction(well, node, f"{device.path} {terminal}"))
    return dict(sorted(found.items()))


# OUTPUT

def forward(junction):
    voltage = stress_pairs.voltage
    if junction.node == "0":
        return voltage(junction.well)
    return f"{voltage(junction.well)} - {voltage(junction.node)}"


def bias_script(found, command):
    lines = stress_pairs.header(command, SCRIPT) + [f"let pwell_max = {-MISSING:g}", 'set pwell_junction = "none"',
                               "let pwell_missing = 0"]
    for junction in found.values():
        lines += [f"let pwell_value = {MISSING:g}",
                  f"let pwell_value = vecmax({forward(junction)})",
                  f"if pwell_value >= {MISSING / 10:g}",
                  "  let pwell_missing = pwell_missing + 1",
                  "else",
                  "  if pwell_value > pwell_max",
                  "    let pwell_max = pwell_value",
                  f'    set pwell_junction = "{junction.label} (well {junction.well}, node {junction.node})"',
                  "  end",
                  "end"]
    lines += ["if pwell_missing > 0",
              '  echo "p-well junctions: $&pwell_missing lack a saved vector, no figure"',
              "else",
              '  echo "pwell_forward_v = $&pwell_max"',
              '  echo "p-well forward bias set by $pwell_junction"',
              "end"]
    return "\n".join(lines) + "\n"


def generate(deck, top_instance, output, library_pattern=None, pdk_root=None):
    library_pattern = library_pattern or stress_pairs.LIBRARY_PATTERN
    output = Path(output)
    nets_path = output.with_name(output.name + "_nets.ngs")
    bias_path = output.with_name(output.name + "_bias.ngs")
    for stale in (nets_path, bias_path):
        stale.unlink(missing_ok=True)
    devices, _ = stress_pairs.deck_devices(deck, top_instance, library_pattern, pdk_root)
    found = junctions(devices)
    if not found:
        raise StressError(f"{top_instance} holds no NMOS in an isolated p-well")
    command = stress_pairs.command_line(deck, output, top_instance, library_pattern, SCRIPT)
    output.parent.mkdir(parents=True, exist_ok=True)
    nets_path.write_text(stress_pairs.nets_script(found, command, "pwell_nets", SCRIPT))
    bias_path.write_text(bias_script(found, command))
    return found, nets_path, bias_path


def main(argv=None):
    try:
        args, deck = stress_pairs.command_arguments(argv, __doc__, "STEM_nets.ngs and STEM_bias.ngs")
        found, nets_path, bias_path = generate(deck, args.top, args.output, args.library)
    except StressError as error:
        print(f"pwell_bias: {error}", file=sys.stderr)
        return 1
    wells = sorted({well for well, _ in found})
    print(f"{deck}: {len(found)} p-well junctions in {len(wells)} wells ({', '.join(wells)})")
    print(f"wrote {nets_path} and {bias_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
