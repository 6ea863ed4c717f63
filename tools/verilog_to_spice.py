#!/usr/bin/env python3
"""The stock flow's final netlist of gatvo_ctrl as one SPICE subcircuit.

    python3 tools/verilog_to_spice.py FINAL.v --rtl RTL --out gatvo_ctrl.sp

Reads the flat gate-level Verilog that OpenROAD writes (6_final.v) and writes
`.subckt gatvo_ctrl VDD VSS clk_div2 rst_n run en ready clk_out` with one
instance of each sky130_fd_sc_hd cell, its pins in the order of the kit's
SPICE library ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/
sky130_fd_sc_hd.spice), VPWR and VPB on VDD, VGND and VNB on VSS.

Left out: the well taps (tapvpwrvgnd, tap) and the fillers (fill), whose
subcircuits in the kit hold no device; the flow's write_verilog already drops
them as physical-only, and they are dropped here too should they appear.
Decaps and antenna diodes hold devices and are kept.

Python standard library only; exits non-zero on anything it can't read.
"""

import argparse
import hashlib
import os
import re
import sys

PORTS = ["VDD", "VSS", "clk_div2", "rst_n", "run", "en", "ready", "clk_out"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# physical-only cells whose kit subcircuit is empty
EMPTY = re.compile(r"^sky130_fd_sc_hd__(tapvpwrvgnd|tap|fill)_[0-9]+$")
PREFIX = "sky130_fd_sc_hd__"


class Unread(Exception):
    pass


def kit_pins(path):
    """{cell: [pins in SPICE order]} from the kit's SPICE library."""
    pins = {}
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    if not pins:
        raise Unread(f"{path}: no .subckt")
    return pins


def tokens(text):
    """Verilog tokens: escaped identifiers, identifiers, constants, punctuation."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    spec = re.compile(r"\s+|(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bh][0-9a-fA-FxXzZ]+)|(\[\s*\d+\s*(?::\s*\d+\s*)?\])|([(),;.=:])")
    pos, out = 0, []
    while pos < len(text):
        m = spec.match(text, pos)
        if not m:
            raise Unread(f"netlist: unreadable text at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.lastindex:
            tok = m.group(m.lastindex)
            out.append(tok[1:] if m.lastindex == 1 else re.sub(r"\s+", "", tok))
    return out


def parse(path):
    """(module name, ports, instances [(cell, name, {pin: net})], aliases [(a, b)])."""
    toks = tokens(open(path).read())
    if toks.count("module") != 1:
        raise Unread(f"{path}: not one module")
    i = toks.index("module")
    name = toks[i + 1]
    j = toks.index(";", i)
    ports = [t for t in toks[i + 2:j] if t not in "(),"]
    body = toks[j + 1:]
    if not body or body[-1] != "endmodule":
        raise Unread(f"{path}: no endmodule")
    body = body[:-1]
    insts, aliases, k = [], [], 0
    while k < len(body):
        end = body.index(";", k)
        stmt = body[k:end]
        k = end + 1
        head = stmt[0]
        if head in ("input", "output", "inout", "wire"):
            if len(stmt) > 2 and stmt[1].startswith("["):
                raise Unread(f"{path}: bus declaration {' '.join(stmt)} (the flow writes bits)")
            continue
        if head == "assign":
            if len(stmt) != 4 or stmt[2] != "=":
                raise Unread(f"{path}: unread assign {' '.join(stmt)}")
            aliases.append((stmt[1], stmt[3]))
            continue
        # cell instance (.PIN(net), ...)
        cell, inst = stmt[0], stmt[1]
        conn, rest = {}, stmt[2:]
        if not rest or rest[0] != "(" or rest[-1] != ")":
            raise Unread(f"{path}: unread statement {' '.join(stmt[:6])} ...")
        m = 1
        while m < len(rest) - 1:
            if rest[m] == ",":
                m += 1
                continue
            if rest[m] != "." or rest[m + 2] != "(":
                raise Unread(f"{path}: {inst}: connections are not by name")
            pin = rest[m + 1]
            if rest[m + 3] == ")":
                conn[pin] = None
                m += 4
            else:
                net = rest[m + 3]
                if m + 4 < len(rest) and rest[m + 4].startswith("["):
                    net += rest[m + 4]
                    m += 1
                if rest[m + 4] != ")":
                    raise Unread(f"{path}: {inst}.{pin}: one net expected")
                conn[pin] = net
                m += 5
        insts.append((cell, inst, conn))
    return name, ports, insts, aliases


def node(name, used):
    """A SPICE node or instance name of letters, digits and underscores, unique."""
    out = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if out in used and used[out] != name:
        raise Unread(f"names {name!r} and {used[out]!r} both become {out!r}")
    used[out] = name
    return out


def convert(verilog, spice, rtl, source):
    name, ports, insts, aliases = parse(verilog)
    if name != "gatvo_ctrl":
        raise Unread(f"{verilog}: module {name}, not gatvo_ctrl")
    if sorted(ports) != sorted(PORTS[2:]):
        raise Unread(f"{verilog}: ports {ports}, not {PORTS[2:]}")
    pins = kit_pins(spice)

    # nets joined by assign: a port keeps its own name
    root = {}

    def find(n):
        while root.get(n, n) != n:
            n = root[n]
        return n

    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra in ports and rb in ports and ra != rb:
            raise Unread(f"{verilog}: ports {ra} and {rb} joined by assign")
        if rb in ports:
            ra, rb = rb, ra
        root[rb] = ra

    used = {p: p for p in PORTS}    # nodes
    named = {}                      # instances
    lines, counts, dropped = [], {}, {}
    for cell, inst, conn in insts:
        if not cell.startswith(PREFIX):
            raise Unread(f"{verilog}: {inst} is {cell}, no kit cell")
        if EMPTY.match(cell):
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        if cell not in pins:
            raise Unread(f"{inst}: {cell} is not in {spice}")
        order = pins[cell]
        extra = set(conn) - set(order)
        if extra:
            raise Unread(f"{inst}: {cell} has no pin {sorted(extra)}")
        iname = "X" + node(inst, named)
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            net = conn.get(pin)
            if net is None:
                # an output left open, or an input the netlist never names
                nodes.append(node(f"nc_{inst}_{pin}", used))
                continue
            net = find(net)
            if net == "1'b0":
                nodes.append("VSS")
            elif net == "1'b1":
                nodes.append("VDD")
            elif "'" in net:
                raise Unread(f"{inst}.{pin}: constant {net}")
            else:
                nodes.append(node(net, used))
        lines.append(f"{iname} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    digest = hashlib.sha256(open(rtl, "rb").read()).hexdigest()[:16]
    flops = sum(n for c, n in counts.items() if re.match(PREFIX + r"(df|sdf|edf)", c))
    gates = sum(n for c, n in counts.items() if re.match(PREFIX + r"s?dlclkp", c))
    latches = sum(n for c, n in counts.items() if re.match(PREFIX + r"dl(x|rt|rb)", c))
    head = [
        f"* Generated by tools/verilog_to_spice.py from {source}; do not edit.",
        f"* The routed gate-level netlist (6_final.v) of {os.path.relpath(rtl)} (sha256 {digest}...),",
        "* each instance a cell of the kit's sky130_fd_sc_hd SPICE library, pins in its order;",
        "* VPWR and VPB on VDD, VGND and VNB on VSS. Left out: well taps and fillers, whose",
        "* kit subcircuits hold no device (" + (", ".join(f"{n} {c}" for c, n in sorted(dropped.items()))
                                               or "the flow's netlist already omits them") + ").",
        f"* Cells {sum(counts.values())}: flip-flops {flops}, clock gates {gates}, latches {latches}.",
        "* Ports: supply, ground, clk_div2 rst_n run in, en ready clk_out out.",
        ".subckt gatvo_ctrl " + " ".join(PORTS),
    ]
    return "\n".join(head + lines + [".ends gatvo_ctrl", ""])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("verilog", help="the flow's 6_final.v")
    ap.add_argument("--rtl", required=True, help="the RTL the flow was run on (its digest goes in the header)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--spice", default=os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    ap.add_argument("--source", required=True, help="the run, for the header: flow, tools and command")
    args = ap.parse_args()
    try:
        text = convert(args.verilog, args.spice, args.rtl, args.source)
    except (Unread, OSError, ValueError, IndexError) as e:
        sys.exit(f"verilog_to_spice: {e}")
    with open(args.out, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
