import json
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
STUB = os.path.join(ROOT, "views", "lerbias.v")
TOP = os.path.join(ROOT, "spice", "lerbias.spice")


def read(path):
    with open(path) as handle:
        return handle.read()


def subckt_ports(text, name):
    """Ports of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subckt {name}")


def verilog_ports(text, name):
    """(port, direction) of an ANSI module header, each bus expanded from its left index to its right."""
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{name}\s*\((.*?)\)\s*;", text, re.DOTALL)
    if not match:
        raise AssertionError(f"no module {name}")
    ports = []
    for declaration in match.group(1).split(","):
        parts = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*", declaration)
        if not parts:
            raise AssertionError(f"unread port declaration {declaration.strip()!r}")
        direction, left, right, port = parts.groups()
        if left is None:
            ports.append((port, direction))
        else:
            step = 1 if int(right) >= int(left) else -1
            ports += [(f"{port}[{k}]", direction) for k in range(int(left), int(right) + step, step)]
    return ports


def direction_of(port):
    if port in ("VDD", "VSS"):
        return "inout"
    return "output" if port.startswith("gate_") else "input"


def mismatches(stub, top):
    """What differs between the stub's module lerbias and the top cell's subckt, in order and direction."""
    wanted = [(port, direction_of(port)) for port in subckt_ports(top, "lerbias")]
    found = verilog_ports(stub, "lerbias")
    return [] if found == wanted else [f"stub {found}", f"subckt {wanted}"]


def test_stub_ports_equal_the_subckt():
    assert mismatches(read(STUB), read(TOP)) == []


def test_the_subckt_has_every_pin_of_the_top_cell():
    assert len(subckt_ports(read(TOP), "lerbias")) == 2 + 3 + 3 + 18 + 3


@pytest.mark.parametrize("old, new", [
    ("input wire en_a,\n    input wire en_b,", "input wire en_b,\n    input wire en_a,"),
    ("    input wire en_c,\n", ""),
    ("input wire [5:0] code_b", "input wire [0:5] code_b"),
    ("output wire gate_c", "input wire gate_c"),
    ("inout wire VSS", "input wire VSS"),
])
def test_a_stub_with_a_port_swapped_missing_or_turned_is_refused(old, new):
    stub = read(STUB)
    assert old in stub
    assert mismatches(stub.replace(old, new), read(TOP)) != []


def test_yosys_reads_the_stub_with_the_same_ports(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    netlist = tmp_path / "lerbias.json"
    subprocess.run([yosys, "-q", "-p", f"read_verilog -sv {STUB}; hierarchy -top lerbias; write_json {netlist}"],
                   check=True, capture_output=True, timeout=60)
    ports = json.loads(netlist.read_text())["modules"]["lerbias"]["ports"]
    widths = [(name, port["direction"], len(port["bits"])) for name, port in ports.items()]
    assert widths == [("VDD", "inout", 1), ("VSS", "inout", 1), ("en_a", "input", 1), ("en_b", "input", 1),
                      ("en_c", "input", 1), ("fast_a", "input", 1), ("fast_b", "input", 1), ("fast_c", "input", 1),
                      ("code_a", "input", 6), ("code_b", "input", 6), ("code_c", "input", 6),
                      ("gate_a", "output", 1), ("gate_b", "output", 1), ("gate_c", "output", 1)]
