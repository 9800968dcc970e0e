"""Terminal pairs of every device under the deck's top instance, as ngspice control scripts."""

import argparse
import fnmatch
import itertools
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LIBRARY_PATTERN = "spice/{cell}.sp"
KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_", "sky130_ef_sc_")
GROUND = {"0", "gnd"}

# Wiring elements that Magic's extraction and signoff add to an extracted cell
WIRING = re.compile(r"(cw|rw|rtie|rlabel|rfloat)\d+|rsubstrate")
JUNCTION = re.compile(r"cjunction\d+")

# VOLTAGE RATINGS
# Terminals, then the rating in volts of pairs that include the gate and of all other pairs.
# A standard cell's terminals are its ports in the kit's library.
# Gate pairs of the 5 V devices take 5.5 V, although the kit's xschem symbol list describes them
# as 10.5 V drain and 5 V gate devices.
# The kit states no operating voltage for the MIM capacitor, the high and xhigh poly resistors
# or the parasitic well diodes. Its CVC device list names them without one, and the diode model cards
# give only the breakdown voltage (bv of 16.38 V and 16.95 V), which is no rating. They take the
# 5 V device's 5.5 V on every pair.
# The p-well junctions of an extracted core are capacitors named Cjunction, and rate the same.
RATINGS = {
    "sky130_fd_pr__nfet_01v8": (("d", "g", "s", "b"), 1.98, 1.98),
    "sky130_fd_pr__pfet_01v8": (("d", "g", "s", "b"), 1.98, 1.98),
    "sky130_fd_pr__nfet_g5v0d10v5": (("d", "g", "s", "b"), 5.5, 10.5),
    "sky130_fd_pr__pfet_g5v0d10v5": (("d", "g", "s", "b"), 5.5, 10.5),
    "sky130_fd_pr__cap_mim_m3_1": (("c0", "c1"), 5.5, 5.5),
    "sky130_fd_pr__res_xhigh_po*": (("r0", "r1", "sub"), 5.5, 5.5),
    "sky130_fd_pr__res_high_po*": (("r0", "r1", "sub"), 5.5, 5.5),
    "sky130_fd_pr__model__parasitic__diode_pw2dn": (("anode", "cathode"), 5.5, 5.5),
    "sky130_fd_pr__model__parasitic__diode_ps2dn": (("anode", "cathode"), 5.5, 5.5),
    "junction": (("anode", "cathode"), 5.5, 5.5),
    "sky130_fd_sc_hd__*": (None, 1.98, 1.98),
}

# Node count of SPICE primitives by first letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4, "v": 2, "i": 2,
                   "e": 4, "g": 4, "f": 2, "h": 2, "b": 2, "j": 3, "s": 4, "w": 2}
PRIMITIVE_TERMINALS = {"m": ("d", "g", "s", "b"), "d": ("anode", "cathode"),
                       "j": ("d", "g", "s"), "s": ("p", "n", "cp", "cn"),
                       "e": ("p", "n", "cp", "cn"), "g": ("p", "n", "cp", "cn")}


class StressError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    target: str  # subcircuit name, or "" for a primitive
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    instances: list = field(default_factory=list)
    skipped: list = field(default_factory=list)


# PARSING

def logical_lines(path, title=False):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = raw.strip()
        for marker in (" $ ", "\t$ ", ";"):
            if marker in line:
                line = line[:line.index(marker)].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def node_tokens(tokens):
    """Tokens before the first parameter assignment or 'params:'."""
    nodes = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        nodes.append(token)
    return nodes


class Netlist:
    def __init__(self, library_pattern=LIBRARY_PATTERN):
        self.subcircuits = {}
        self.globals = set()
        self.read_files = set()
        self.library_pattern = library_pattern
        self.top = Subcircuit("(deck)", [], "deck")

    def read_deck(self, path):
        self.read(path, title=True)

    def read(self, path, title=False):
        path = Path(path).resolve()
        if path in self.read_files:
            return
        self.read_files.add(path)
        current = None
        in_control = False
        for number, line in logical_lines(path, title):
            where = f"{path}:{number}"
            tokens = line.split()
            word = tokens[0].lower()
            if in_control:
                if word == ".endc":
                    in_control = False
                continue
            if word == ".control":
                in_control = True
            elif word == ".subckt":
                if current is not None:
                    raise StressError(f"{where}: .subckt inside {current.name}")
                if len(tokens) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                name = tokens[1].lower()
                current = Subcircuit(name, [t.lower() for t in node_tokens(tokens[2:])], where)
                # ngspice keeps the first definition, which is how an extracted cell replaces its schematic.
                self.subcircuits.setdefault(name, current)
            elif word == ".ends":
                if current is None:
                    raise StressError(f"{where}: .ends without .subckt")
                if len(tokens) > 1 and tokens[1].lower() != current.name:
                    raise StressError(f"{where}: .ends {tokens[1]} closes {current.name}")
                current = None
            elif word in (".include", ".inc"):
                if len(tokens) < 2:
                    raise StressError(f"{where}: .include without a file")
                self.include(tokens[1].strip("'\""), path.parent, where)
            elif word == ".global":
                self.globals.update(t.lower() for t in tokens[1:])
            elif word.startswith("."):
                continue
            else:
                owner = current if current is not None else self.top
                self.element(tokens, owner, where)
        if in_control:
            raise StressError(f"{path}: .control without .endc")
        if current is not None:
            raise StressError(f"{current.where}: {current.name} has no .ends")

    def include(self, name, folder, where):
        # ngspice tries the working folder first, which is the project root for our decks
        target = Path(os.path.expandvars(name))
        if not target.is_absolute():
            target = Path.cwd() / target if (Path.cwd() / target).exists() else folder / target
        pdk = os.environ.get("PDK_ROOT")
        if pdk and str(target.resolve()).startswith(str(Path(pdk).resolve())):
            return
        if "/libs.tech/" in str(target):
            return
        if not target.exists():
            raise StressError(f"{where}: included file {name} not found")
        self.read(target)

    def element(self, tokens, owner, where):
        name = tokens[0].lower()
        letter = name[0]
        if letter == "x":
            nodes = node_tokens(tokens[1:])
            if len(nodes) < 2:
                raise StressError(f"{where}: instance {tokens[0]} has no subcircuit")
            owner.instances.append(Instance(name, [n.lower() for n in nodes[:-1]],
                                            nodes[-1].lower(), where))
        elif letter == "a":
            owner.skipped.append(name)
        elif letter == "k":
            return
        elif letter in PRIMITIVE_NODES:
            count = PRIMITIVE_NODES[letter]
            if len(tokens) < count + 1 or any("=" in t for t in tokens[1:count + 1]):
                raise StressError(f"{where}: {tokens[0]} needs {count} nodes")
            owner.instances.append(Instance(name, [t.lower() for t in tokens[1:count + 1]], "", where))
        else:
            raise StressError(f"{where}: unknown element {tokens[0]}")

    def lookup(self, name, where):
        if name in self.subcircuits:
            return self.subcircuits[name]
        candidate = ROOT / self.library_pattern.format(cell=name)
        if candidate.exists():
            self.read(candidate)
            if name in self.subcircuits:
                return self.subcircuits[name]
        raise StressError(f"{where}: subcircuit {name} is not defined")


def device_type(kind, where):
    for pattern, entry in RATINGS.items():
        if fnmatch.fnmatchcase(kind, pattern):
            return entry
    raise StressError(f"{where}: no voltage rating for device type {kind}")


def kit_cell_ports(pdk_root):
    ports = {}
    if not pdk_root:
        return ports
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.exists():
        return ports
    for line in library.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [f.lower() for f in fields[2:] if "=" not in f]
    return ports


# FLATTENING

@dataclass
class Device:
    path: str
    kind: str  # kit cell, or the element letter of a primitive
    terminals: tuple
    nets: tuple
    where: str = ""


def flatten(netlist, top_instance, cell_ports):
    found = [i for i in netlist.top.instances if i.name == top_instance]
    if not found:
        raise StressError(f"the deck has no instance {top_instance}")
    devices, skipped, wiring = [], [], []

    def walk(instance, mapping, path, stack):
        sub = netlist.lookup(instance.target, instance.where)
        if sub.name in stack:
            raise StressError(f"{instance.where}: {sub.name} instantiates itself")
        if len(instance.nodes) != len(sub.ports):
            raise StressError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                              f"{sub.name} has {len(sub.ports)} ports")
        local = dict(zip(sub.ports, (mapping(n) for n in instance.nodes)))

        def net(node):
            if node in GROUND:
                return "0"
            if node in netlist.globals:
                return node
            return local.get(node, f"{path}.{node}")

        skipped.extend(f"{path}.{name}" for name in sub.skipped)
        if sub.name.endswith("_wires"):
            return
        for child in sub.instances:
            child_path = f"{path}.{child.name}"
            if child.target == "" and WIRING.fullmatch(child.name):
                wiring.append(child_path)
            elif child.target == "" and JUNCTION.fullmatch(child.name):
                devices.append(Device(child_path, "junction", RATINGS["junction"][0],
                                      tuple(net(n) for n in child.nodes), child.where))
            elif child.target == "":
                terminals = PRIMITIVE_TERMINALS.get(child.name[0],
                                                    tuple(f"n{k + 1}" for k in range(len(child.nodes))))
                devices.append(Device(child_path, f"primitive {child.name[0]}", terminals,
                                      tuple(net(n) for n in child.nodes), child.where))
            elif child.target.startswith(KIT_PREFIXES) or child.target in RATINGS:
                terminals = device_type(child.target, child.where)[0]
                if terminals is None:
                    terminals = cell_ports.get(child.target)
                    if terminals is None:
                        raise StressError(f"{child.where}: ports of {child.target} not found in the kit")
                if len(terminals) != len(child.nodes):
                    raise StressError(f"{child.where}: {child.name} has {len(child.nodes)} nodes, "
                                      f"{child.target} has {len(terminals)} terminals")
                devices.append(Device(child_path, child.target, tuple(terminals),
                                      tuple(net(n) for n in child.nodes), child.where))
            else:
                walk(child, net, child_path, stack | {sub.name})

    def deck_net(node):
        return "0" if node in GROUND else node

    walk(found[0], deck_net, top_instance, frozenset())
    if wiring:
        skipped.append(f"{len(wiring)} wiring elements of extracted cells")
    return devices, skipped


@dataclass
class Pair:
    label: str  # first device terminal pair on these nets
    rating: float  # lowest rating among the devices on these nets
    rated_by: str


def terminal_pairs(devices):
    """Each distinct pair of nets, with the first device and the lowest-rated device on it."""
    pairs = {}
    for device in devices:
        _, gate, other = device_type(device.kind, device.where or device.path)
        for (ta, na), (tb, nb) in itertools.combinations(zip(device.terminals, device.nets), 2):
            if na == nb:
                continue
            key = tuple(sorted((na, nb)))
            label = f"{device.path} {ta}-{tb}"
            rating = gate if "g" in (ta, tb) else other
            if key not in pairs:
                pairs[key] = Pair(label, rating, label)
            elif rating < pairs[key].rating:
                pairs[key].rating = rating
                pairs[key].rated_by = label
    return dict(sorted(pairs.items()))


# OUTPUT

def voltage(net):
    return "0" if net == "0" else f"v({net})"


def difference(a, b):
    if a == "0":
        return f"abs({voltage(b)})"
    if b == "0":
        return f"abs({voltage(a)})"
    return f"abs({voltage(a)} - {voltage(b)})"


SCRIPT = "scripts/stress_pairs.py"


def header(command, script=SCRIPT):
    return ["*ng_script",
            f"* Generated by {script}. Do not edit; regenerate from the project root with",
            f"* {command}"]


def nets_script(pairs, command, name="stress_nets", script=SCRIPT):
    """A script that sets the named list to the voltages of every net in the keys but ground."""
    nets = sorted({n for key in pairs for n in key if n != "0"})
    # A save command in a sourced script widens the save list to every vector, so the
    # script only sets a list that the deck's own save command names.
    lines = header(command, script)
    lines.append(f"set {name} = ( " + " ".join(voltage(n) for n in nets) + " )")
    return "\n".join(lines) + "\n"


def pairs_script(pairs, command):
    lines = header(command) + ["let stress_max = -1", 'set stress_pair = "none"',
                               "let rating_max = -1", 'set rating_pair = "none"',
                               "let stress_missing = 0"]
    for (a, b), pair in pairs.items():
        # A failed let keeps the old value, so each pair starts from -1 and counts as missing there.
        lines += ["let stress_value = -1",
                  f"let stress_value = vecmax({difference(a, b)})",
                  "if stress_value < 0",
                  "  let stress_missing = stress_missing + 1",
                  "end",
                  "if stress_value > stress_max",
                  "  let stress_max = stress_value",
                  f'  set stress_pair = "{pair.label} ({a}, {b})"',
                  "end",
                  f"let rating_value = stress_value / {pair.rating:g}",
                  "if rating_value > rating_max",
                  "  let rating_max = rating_value",
                  f'  set rating_pair = "{pair.rated_by} ({a}, {b}) rated {pair.rating:g} volts"',
                  "end"]
    lines += ["if stress_missing > 0",
              '  echo "stress pairs: $&stress_missing pairs lack a saved vector, no figures"',
              "else",
              "  let rating_pct = 100 * rating_max",
              '  echo "vstress_v = $&stress_max"',
              '  echo "stress set by $stress_pair"',
              '  echo "vrating_pct = $&rating_pct"',
              '  echo "rating set by $rating_pair"',
              "end"]
    return "\n".join(lines) + "\n"


def command_line(deck, output, top_instance, library_pattern, script=SCRIPT):
    words = ["python3", script, str(deck), str(output), "--top", top_instance]
    if library_pattern != LIBRARY_PATTERN:
        words += ["--library", library_pattern]
    return shlex.join(words)


def running_deck(proc=Path("/proc"), pid=None):
    """The deck of the ngspice process that started this script, found up the chain of parents."""
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        try:
            arguments = (proc / str(pid) / "cmdline").read_bytes().split(b"\0")
            status = (proc / str(pid) / "status").read_text()
        except OSError as error:
            raise StressError(f"cannot read process {pid}: {error}") from None
        words = [word.decode() for word in arguments if word]
        if words and Path(words[0]).name == "ngspice":
            folder = Path(os.readlink(proc / str(pid) / "cwd"))
            decks = [folder / word for word in words[1:] if not word.startswith("-") and (folder / word).is_file()]
            if len(decks) != 1:
                raise StressError(f"ngspice (process {pid}) runs {len(decks)} deck files, not one")
            return decks[0]
        pid = int(next(line.split()[1] for line in status.splitlines() if line.startswith("PPid:")))
    raise StressError("no ngspice process started this script")


def deck_devices(deck, top_instance, library_pattern, pdk_root=None):
    """Every device under the deck's top instance, and what was left out, as flatten gives them."""
    netlist = Netlist(library_pattern)
    netlist.read_deck(deck)
    cell_ports = kit_cell_ports(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT"))
    return flatten(netlist, top_instance.lower(), cell_ports)


def generate(deck, top_instance, output, library_pattern=None, pdk_root=None):
    library_pattern = library_pattern or LIBRARY_PATTERN
    output = Path(output)
    nets_path = output.with_name(output.name + "_nets.ngs")
    pairs_path = output.with_name(output.name + "_pairs.ngs")
    for stale in (nets_path, pairs_path):
        stale.unlink(missing_ok=True)
    devices, skipped = deck_devices(deck, top_instance, library_pattern, pdk_root)
    if not devices:
        raise StressError(f"{top_instance} holds no device")
    pairs = terminal_pairs(devices)
    command = command_line(deck, output, top_instance, library_pattern)
    output.parent.mkdir(parents=True, exist_ok=True)
    nets_path.write_text(nets_script(pairs, command))
    pairs_path.write_text(pairs_script(pairs, command))
    return devices, pairs, skipped, nets_path, pairs_path


def command_arguments(argv, description, outputs):
    """Arguments of a script that writes control scripts for a bench deck, and that deck."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("deck", nargs="?", help="bench deck holding the top instance")
    parser.add_argument("output", help=f"output stem; writes {outputs}")
    parser.add_argument("--running", action="store_true",
                        help="take the deck that the calling ngspice process simulates")
    parser.add_argument("--top", default="xdut", help="top instance of the IP in the deck")
    parser.add_argument("--library", default=LIBRARY_PATTERN,
                        help="where a cell not included by the deck is found, from the project root")
    args = parser.parse_args(argv)
    if args.running == bool(args.deck):
        raise StressError("give either a deck or --running")
    return args, running_deck() if args.running else args.deck


def main(argv=None):
    try:
        args, deck = command_arguments(argv, __doc__, "STEM_nets.ngs and STEM_pairs.ngs")
        devices, pairs, skipped, nets_path, pairs_path = generate(deck, args.top, args.output, args.library)
    except StressError as error:
        print(f"stress_pairs: {error}", file=sys.stderr)
        return 1
    nets = {n for key in pairs for n in key if n != "0"}
    print(f"{deck}: {len(devices)} devices, {len(pairs)} terminal pairs, {len(nets)} saved nodes")
    for name in skipped:
        print(f"not a device, left out: {name}")
    print(f"wrote {nets_path} and {pairs_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
