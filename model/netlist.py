import re


class NetlistError(ValueError):
    pass


# Channel terminals of each transfer switch, input side first, and the nets of each plate driver
SWITCH_NETS = {"mt1": ("VSS", "n1"), "mt2": ("n1", "n2"), "mt3": ("n2", "VNEG")}
PLATES = ("plate1", "plate2")
SWITCH_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
DRIVER_MODELS = {"up": "sky130_fd_pr__pfet_01v8", "down": "sky130_fd_pr__nfet_01v8"}


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Body lines of one subcircuit, the first definition as ngspice keeps it."""
    body, inside = None, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None:
                break
            body, inside = [], True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if body is None:
        raise NetlistError(f"no subcircuit {name}")
    return body


def instances(lines, matches):
    """Subcircuit instances whose model name matches, as (name, nodes, model, parameters)."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        at = [n for n, word in enumerate(words) if matches(word)]
        if not at:
            continue
        parameters = {}
        for word in words[at[0] + 1:]:
            if "=" not in word:
                raise NetlistError(f"unparsed parameter {word} in {words[0]}")
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        found.append((words[0], words[1:at[0]], words[at[0]], parameters))
    return found


def devices(lines, model):
    """Instances of a kit model as (name, nodes, parameters)."""
    return [(name, nodes, parameters)
            for name, nodes, _, parameters in instances(lines, lambda word: word.lower() == model)]


def channel(nodes):
    if len(nodes) != 4:
        raise NetlistError(f"a transistor has {len(nodes)} terminals")
    return frozenset((nodes[0].lower(), nodes[2].lower()))


def pump_devices(text):
    """Transfer switches and last driver stages of the core, as the netlist holds them.

    The core must be flat, as Magic extracts it: a schematic core keeps these
    devices inside subcircuits of its own, where their nets have other names.
    """
    body = subcircuit(text, "ragnegrail_core")
    switches = devices(body, SWITCH_MODEL)
    found = {}
    for role, nets in SWITCH_NETS.items():
        wanted = frozenset(net.lower() for net in nets)
        found[role] = [device for device in switches if channel(device[1]) == wanted]
    for plate in PLATES:
        for side, model in DRIVER_MODELS.items():
            rail = "vrail" if side == "up" else "vss"
            wanted = frozenset((plate, rail))
            found[f"{plate}_{side}"] = [device for device in devices(body, model) if channel(device[1]) == wanted]
    missing = [role for role, group in found.items() if not group]
    if missing:
        raise NetlistError(f"the core has no device for {', '.join(missing)}; the model needs the flat, extracted core")
    return found


POLY_MODEL = re.compile(r"sky130_fd_pr__res_\w*po\w*$", re.IGNORECASE)


def ports(text, name):
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return words[2:]
    raise NetlistError(f"no subcircuit {name}")


def poly_resistors(text, name):
    """Poly resistors placed directly in a subcircuit, as (name, nodes, model, parameters)."""
    found = instances(subcircuit(text, name), POLY_MODEL.match)
    for device, nodes, _, _ in found:
        if len(nodes) != 3:
            raise NetlistError(f"{device} has {len(nodes)} terminals, a poly resistor has three")
    return found
