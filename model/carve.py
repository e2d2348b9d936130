import re

from .spice import ModelError

CHANNEL = "lerbias_channel"
CHANNEL_PORTS = ("VDD", "VSS", "en", "fast", "idac", "ibias", "code[5]", "code[4]", "code[3]", "code[2]",
                 "code[1]", "code[0]", "gate")
# Every leaf subcircuit written here takes these ports, so that a parasitic capacitor between
# two blocks' pins keeps both of its ends.
LEAF_PORTS = CHANNEL_PORTS + ("tap", "out")
LEAVES = ("dac", "buffer", "filter", "bypass")
PREFIXES = {"xdac_": "dac", "xbuffer_": "buffer", "xfilter_": "filter", "xbypass_": "bypass"}
TAPS = 64
WORD = re.compile(r"(?:'[^']*'|\{[^}]*\}|[^\s'{])+")  # a word, keeping quoted or braced expressions whole


# NETLIST TEXT

def statements(lines):
    """Physical line numbers of each statement, a '+' line with the statement it continues."""
    groups = []
    for number, raw in enumerate(lines):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not groups:
                raise ModelError("netlist starts with a continuation line")
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def statement_text(lines, group):
    return " ".join([lines[group[0]].strip()] + [lines[number].strip()[1:].strip() for number in group[1:]])


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = text.splitlines()
    return [statement_text(lines, group) for group in statements(lines)]


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ModelError(f"subcircuit {current[0]} holds another")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise ModelError(".ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ModelError(f"subcircuit {current[0]} has no .ends")
    return found


def words_of(line):
    """Whitespace-separated words, keeping quoted or braced expressions whole."""
    return WORD.findall(line)


def element_nodes(line):
    """Nets of one element line."""
    words = words_of(line)
    kind = words[0][0].lower()
    if kind == "x":
        bare = [k for k, word in enumerate(words) if "=" not in word]
        if len(bare) < 3:
            raise ModelError(f"instance without nets: {line}")
        return words[1:bare[-1]]
    if kind == "m":
        return words[1:5]
    if kind == "q":
        return words[1:4]
    if kind in "rcldvi":
        return words[1:3]
    raise ModelError(f"element of unknown kind in the channel: {line}")


# SPLITTING A FLAT EXTRACTION

def private_leaf(net):
    for prefix, leaf in PREFIXES.items():
        if net.startswith(prefix):
            return leaf
    return None


def pin_leaf(nets):
    """Leaf of an element that touches only pins of the channel, tap, out and unnamed nets."""
    names = set(nets)
    if "gate" in names:
        return "filter"
    if "fast" in names:
        return "bypass"
    if "idac" in names or any(net.startswith("code[") for net in names):
        return "dac"
    if names & {"ibias", "en", "out"}:
        return "buffer"
    if "tap" in names:
        return "dac"
    return None


def split_flat(elements):
    """Elements of a flat lerbias_channel by leaf, from the prefixes that the extraction kept.

    Devices place first, and an unnamed net takes the leaf of the devices on it. A capacitor
    between two leaves' own nets stays with the first, its other end grounded; their total is
    returned.
    """
    shared = set(LEAF_PORTS)
    owner = {}
    placed = {leaf: [] for leaf in LEAVES}
    devices = [(line, element_nodes(line)) for line in elements if line[0].lower() != "c"]
    capacitors = [(line, element_nodes(line)) for line in elements if line[0].lower() == "c"]

    def place(line, nets, leaf):
        placed[leaf].append(line)
        for net in nets:
            if net not in shared:
                owner.setdefault(net, leaf)

    def spread(waiting):
        """Place every waiting device that shares an unnamed net with a placed one."""
        while waiting:
            left = []
            for line, nets in waiting:
                known = [owner[net] for net in nets if net in owner]
                if known:
                    place(line, nets, known[0])
                else:
                    left.append((line, nets))
            if len(left) == len(waiting):
                return left
            waiting = left
        return []

    # Devices named by a prefix or on the fast pin. A device between the gate and an unnamed
    # net waits, because the bypass resistor and R_f's last strip both look like that; the
    # bypass's own devices claim their nets first, and what is left on the gate is R_f.
    waiting, on_gate = [], []
    for line, nets in devices:
        leaves = {private_leaf(net) for net in nets} - {None}
        if len(leaves) > 1:
            raise ModelError(f"a device joins two leaves: {line}")
        unnamed = any(net not in shared and private_leaf(net) is None for net in nets)
        if leaves:
            place(line, nets, leaves.pop())
        elif "fast" in nets:
            place(line, nets, "bypass")
        elif "gate" in nets and unnamed:
            on_gate.append((line, nets))
        elif not unnamed and pin_leaf(nets) is not None:
            place(line, nets, pin_leaf(nets))
        else:
            waiting.append((line, nets))

    # Chains of devices joined by unnamed nets, then R_f from the gate
    left = spread(waiting + on_gate)
    remaining = []
    for line, nets in left:
        if "gate" in nets:
            place(line, nets, "filter")
        else:
            remaining.append((line, nets))
    left = spread(remaining)
    if left:
        # Dummies on the rails alone change no figure
        if all(set(nets) <= {"VDD", "VSS"} for _, nets in left):
            placed["buffer"].extend(line for line, _ in left)
        else:
            raise ModelError(f"{len(left)} channel devices on no leaf, such as: {left[0][0]}")

    # Parasitic capacitors
    across = 0.0
    for line, nets in capacitors:
        leaves = [private_leaf(net) or owner.get(net) for net in nets if net not in shared]
        if None in leaves:
            raise ModelError(f"a capacitor on a net with no device: {line}")
        distinct = list(dict.fromkeys(leaves))
        if len(distinct) > 1:
            words = words_of(line)
            grounded = [net if net in shared or (private_leaf(net) or owner.get(net)) == distinct[0] else "VSS"
                        for net in nets]
            placed[distinct[0]].append(" ".join([words[0]] + grounded + words[3:]))
            across += float(words[3])
            continue
        leaf = distinct[0] if distinct else (pin_leaf(nets) or "buffer")
        placed[leaf].append(line)
    return placed, across


# LEAF SUBCIRCUITS

def leaf_text(name, elements, ports=LEAF_PORTS):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + elements + [f".ends {name}", ""])


def hierarchical(cells, ports, elements):
    """Leaf wrappers where lerbias_channel instantiates lerbias_dac, _buffer, _filter and _bypass."""
    instances = {}
    for line in elements:
        words = words_of(line)
        nets = element_nodes(line)
        model = [word for word in words if "=" not in word][-1]
        for leaf in LEAVES:
            if model == f"lerbias_{leaf}":
                instances[leaf] = (words[0], nets)
    if sorted(instances) != sorted(LEAVES):
        raise ModelError(f"{CHANNEL} does not instantiate every leaf: found {sorted(instances)}")
    inner = {}
    for leaf, (instance, nets) in instances.items():
        unknown = [net for net in nets if net not in LEAF_PORTS]
        if unknown:
            raise ModelError(f"{instance} uses nets that are not channel pins: {unknown}")
        inner[leaf] = f"{instance.lower()}."
    texts = {leaf: leaf_text(f"model_{leaf}", [f"{instances[leaf][0]} {' '.join(instances[leaf][1])} lerbias_{leaf}"])
             for leaf in LEAVES}
    return texts, inner


def replica_lines(elements, node):
    """The replica's devices: MOS whose drain and gate are both tap 0, renamed onto pin t0."""
    found = []
    for line in elements:
        words = words_of(line)
        if words[0][0].lower() not in "xm":
            continue
        nets = element_nodes(line)
        model = [word for word in words if "=" not in word][-1]
        if len(nets) == 4 and nets[1] == node and node in (nets[0], nets[2]) and "fet" in model:
            renamed = ["t0" if net == node else net for net in nets]
            found.append(" ".join([words[0]] + renamed + words[len(nets) + 1:]))
    if not found:
        raise ModelError(f"no diode-connected device on {node}")
    return found


def leaves(netlist_text, tap_count=TAPS):
    """Leaf subcircuits model_dac, model_buffer, model_filter, model_bypass and model_replica of the netlist.

    Returns (spice text, tap net names inside an instance of model_dac, summary).
    """
    cells = subcircuits(netlist_text)
    if CHANNEL not in cells:
        raise ModelError(f"the netlist has no {CHANNEL}")
    ports, elements = cells[CHANNEL]
    if tuple(ports) != CHANNEL_PORTS:
        raise ModelError(f"{CHANNEL} ports are {ports}, expected {list(CHANNEL_PORTS)}")

    present = [leaf for leaf in LEAVES if f"lerbias_{leaf}" in cells]
    if present and len(present) != len(LEAVES):
        missing = [f"lerbias_{leaf}" for leaf in LEAVES if leaf not in present]
        raise ModelError(f"the netlist has no {', '.join(missing)} beside its other leaves")
    if present:
        texts, inner = hierarchical(cells, ports, elements)
        dac_ports, dac_elements = cells["lerbias_dac"]
        rename = dict(zip(dac_ports, ["VDD", "VSS", "idac"] + [f"code[{b}]" for b in range(5, -1, -1)] + ["tap"]))
        if len(dac_ports) != 10:
            raise ModelError(f"lerbias_dac has ports {dac_ports}")
        tap0 = "t[0]"
        replica = [line for line in replica_lines(dac_elements, tap0)]
        replica = [" ".join(rename.get(word, word) for word in words_of(line)) for line in replica]
        taps = [f"{inner['dac']}t[{k}]" for k in range(tap_count)]
        summary = {"netlist": "hierarchical", "across_f": 0.0}
    else:
        placed, across = split_flat(elements)
        empty = [leaf for leaf in LEAVES if not any(line[0].lower() != "c" for line in placed[leaf])]
        if empty:
            raise ModelError(f"no device of the extracted channel falls in {', '.join(empty)}, "
                             f"whose nets carry the prefix {', '.join(f'x{leaf}_' for leaf in empty)}")
        texts = {leaf: leaf_text(f"model_{leaf}", placed[leaf]) for leaf in LEAVES}
        tap0 = "xdac_t[0]"
        replica = replica_lines(placed["dac"], tap0)
        taps = [f"xdac_t[{k}]" for k in range(tap_count)]
        summary = {"netlist": "flat", "across_f": across,
                   "elements": {leaf: len(placed[leaf]) for leaf in LEAVES}}
        nets = {net for line in placed["dac"] for net in element_nodes(line)}
        missing = [net for net in taps if net not in nets]
        if missing:
            raise ModelError(f"the extracted DAC has no nets {missing[:4]}")

    text = "".join(texts[leaf] for leaf in LEAVES) + leaf_text("model_replica", replica, ("t0", "VSS"))
    summary["replica_devices"] = len(replica)
    return text, taps, summary


def route_ohm(top_text):
    """The route resistance parameter of the top level."""
    found = re.search(r"^\s*\.param\s+route_ohm\s*=\s*([0-9.eE+-]+)\s*$", top_text, re.MULTILINE)
    if not found:
        raise ModelError("the top level sets no route_ohm")
    value = float(found.group(1))
    if not value > 0:
        raise ModelError(f"route_ohm is {value}")
    return value


def top_core(top_text, outputs):
    """Element lines of the top level that join the reference, the mirror and the routes.

    The channels and the decoupling at their ends are left out, and the channel-end nets of
    the routes (outputs) become the wrapper's pins.
    """
    cells = subcircuits(top_text)
    if "lerbias" not in cells:
        raise ModelError("the top level has no subcircuit lerbias")
    kept = []
    for line in cells["lerbias"][1]:
        words = words_of(line)
        model = [word for word in words if "=" not in word][-1] if words[0][0].lower() == "x" else None
        if model == CHANNEL or (model or "").startswith("lerbias_decap"):
            continue
        kept.append(line)
    nets = {net for line in kept for net in element_nodes(line)}
    missing = [name for name in outputs if name not in nets]
    if missing:
        raise ModelError(f"the top level's routes do not reach {missing}")
    return kept


# OPENING THE FOLLOWER'S LOOP

OPEN_CHANNEL = "lerbias_channel_open"
OPEN_INPUT = "inn"
PAIR_DEVICE = "nfet_01v8_lvt"
INVERTING_HALF = ("out", "xbuffer_fold")      # gate, and drain or source
NON_INVERTING_HALF = ("tap", "xbuffer_first")


def replace_word(lines, group, index, new):
    """Put `new` in place of word `index` of a statement, leaving every other character as it was."""
    count = 0
    for number in group:
        raw = lines[number]
        start = raw.index("+") + 1 if number != group[0] else 0
        for found in WORD.finditer(raw, start):
            if count == index:
                lines[number] = raw[:found.start()] + new + raw[found.end():]
                return
            count += 1
    raise ModelError(f"statement has no word {index}: {statement_text(lines, group)}")


def device_width(words):
    """Total width of one device line, its w times m and mult."""
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    try:
        return float(values["w"]) * float(values.get("m", 1)) * float(values.get("mult", 1))
    except (KeyError, ValueError):
        raise ModelError(f"no plain width in {' '.join(words)}") from None


def pair_half(words, half):
    """True for an input pair finger whose gate and drain or source are the nets of `half`."""
    if words[0][0].lower() not in "xm":
        return False
    model = [word for word in words if "=" not in word][-1].lower()
    nets = [net.lower() for net in element_nodes(" ".join(words))]
    gate, channel = half
    return model.endswith(PAIR_DEVICE) and len(nets) == 4 and nets[1] == gate and channel in (nets[0], nets[2])


def open_channel(netlist_text, name=OPEN_CHANNEL):
    """Copy of lerbias_channel with the follower's loop opened at its inverting input.

    The copy has two more pins, out (the buffer output) and inn, and the gates of the input
    pair's inverting half are moved from out to inn. Returns the subcircuit's text, the number of
    fingers moved and their total width.
    """
    lines = netlist_text.splitlines()
    groups = statements(lines)
    words = [words_of(statement_text(lines, group)) for group in groups]
    start = next((k for k, found in enumerate(words)
                  if found[0].lower() == ".subckt" and len(found) > 1 and found[1] == CHANNEL), None)
    if start is None:
        raise ModelError(f"the netlist has no {CHANNEL}")
    stop = next((k for k in range(start + 1, len(groups)) if words[k][0].lower() in (".ends", ".subckt")), None)
    if stop is None or words[stop][0].lower() != ".ends":
        raise ModelError(f"{CHANNEL} has no .ends")

    ports = [word for word in words[start][2:] if "=" not in word]
    parameters = [word for word in words[start][2:] if "=" in word]
    body = range(start + 1, stop)
    nets = {net.lower() for k in body if not words[k][0].startswith(".")
            for net in element_nodes(" ".join(words[k]))}
    if INVERTING_HALF[0] in {port.lower() for port in ports} or INVERTING_HALF[0] not in nets:
        raise ModelError(f"{CHANNEL} has no inner net {INVERTING_HALF[0]}")
    if OPEN_INPUT in nets | {port.lower() for port in ports}:
        raise ModelError(f"{CHANNEL} already has a net {OPEN_INPUT}")

    moved = [k for k in body if pair_half(words[k], INVERTING_HALF)]
    other = [k for k in body if pair_half(words[k], NON_INVERTING_HALF)]
    if not moved:
        raise ModelError(f"no {PAIR_DEVICE} finger with its gate on {INVERTING_HALF[0]} and its drain or source "
                         f"on {INVERTING_HALF[1]}")
    width = sum(device_width(words[k]) for k in moved)
    other_width = sum(device_width(words[k]) for k in other)
    if abs(width - other_width) > 1e-6 * max(width, other_width):
        raise ModelError(f"the inverting half of the input pair is {width:g} wide in {len(moved)} fingers, "
                         f"the other half {other_width:g} in {len(other)}")

    copied = list(lines)
    for k in moved:
        replace_word(copied, groups[k], 2, OPEN_INPUT)
    header = " ".join([".subckt", name] + ports + [INVERTING_HALF[0], OPEN_INPUT] + parameters)
    inside = copied[groups[start][-1] + 1:groups[stop][0]]
    return "\n".join([header] + inside + [f".ends {name}"]) + "\n", len(moved), width
