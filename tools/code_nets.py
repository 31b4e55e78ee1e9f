#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/thermometer.sv", "rtl/post_select.sv", "rtl/cal_mean.sv", "rtl/prbs7_check.sv",
           "rtl/prbs7_gen.sv", "rtl/bc_rx.sv", "rtl/dhape_ctrl.sv",
           "bench/logic_codes.sv"]
NAMES = ("deemph", "w0", "w1", "w2", "zp", "zn")
LIMITS = {"deemph": 7, "w0": 7, "w1": 3, "w2": 3, "zp": 150, "zn": 150}
LINES = {"ps": 16, "pu": 150, "pd": 150, "w0e": 7, "w1e": 3, "w2e": 3}
LINE_PATTERN = re.compile(r"codes ((?:\d+ ){5}\d+) " + " ".join(rf"{name}=(\S+)" for name in LINES) + r"$")


def check_codes(codes):
    for name in NAMES:
        value = codes[name]
        if not isinstance(value, int) or not 0 <= value <= LIMITS[name]:
            raise ValueError(f"{name} code {value!r} outside 0..{LIMITS[name]}")


def parse(text, code_sets):
    """Code lines printed by bench/logic_codes.sv, one dict of bit lists (index 0 first) per code set."""
    decoded = []
    lines = text.splitlines()
    if "end of codes" not in lines:
        raise RuntimeError("code decoder output ends early")
    for line in lines:
        if not line.startswith("codes "):
            continue
        match = LINE_PATTERN.match(line)
        if not match:
            raise RuntimeError(f"unreadable code decoder line: {line[:80]}")
        fields = {}
        for (name, width), bits in zip(LINES.items(), match.groups()[1:]):
            if len(bits) != width or set(bits) - {"0", "1"}:
                raise RuntimeError(f"{name} is not {width} known bits: {bits}")
            fields[name] = [int(bit) for bit in reversed(bits)]
        fields["codes"] = tuple(int(value) for value in match.group(1).split())
        decoded.append(fields)
    expected = [tuple(codes[name] for name in NAMES) for codes in code_sets]
    if [fields.pop("codes") for fields in decoded] != expected:
        raise RuntimeError("code decoder printed other code sets than were asked for")
    return decoded


def decode(code_sets):
    """Runs the RTL decoder of dhape_ctrl in Icarus on a list of code dicts and returns its lines."""
    for codes in code_sets:
        check_codes(codes)
    with tempfile.TemporaryDirectory(dir=os.environ.get("SIGNOFF_DIR")) as work:
        listing = os.path.join(work, "codes.txt")
        with open(listing, "w") as handle:
            for codes in code_sets:
                handle.write(" ".join(str(codes[name]) for name in NAMES) + "\n")
        binary = os.path.join(work, "codes.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *[os.path.join(ROOT, s) for s in SOURCES]],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RuntimeError(f"iverilog failed on the code decoder:\n{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", binary, f"+codes={listing}"], capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"vvp failed on the code decoder:\n{run.stdout}{run.stderr}")
        return parse(run.stdout, code_sets)


# ngspice rewrites a node named like a .param (vdd) on an instance line of about 100 nodes or more,
# so the rails inside the wrappers are named rail_hi and rail_lo
def tie(bits):
    return " ".join("rail_hi" if bit else "rail_lo" for bit in bits)


def subckt(path, name):
    """Header words and element lines as words (continuations joined, comments dropped) of .subckt
    name in path."""
    header, body = None, []
    for line in open(path).read().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            header = words
        elif header and words[0].lower() == ".ends":
            return header, body
        elif header:
            body.append(words)
    raise RuntimeError(f"no .subckt {name} in {path}")


def scaled_cell(path, name, factor):
    """A copy of leaf cell name with every device multiplied by factor (ngspice hands an X line's m to
    R and C but not to the kit's OSDI devices, so a merged instance needs the m on each device)."""
    header, body = subckt(path, name)
    out = [" ".join([".subckt", f"{name}_m{factor}", *header[2:]])]
    for words in body:
        if words[0][0].upper() not in "NMRC":
            raise RuntimeError(f"{name} is not a leaf cell: {' '.join(words)[:60]}")
        multiple = [i for i, word in enumerate(words) if word.lower().startswith("m=")]
        if multiple:
            words[multiple[0]] = f"m={int(words[multiple[0]][2:]) * factor}"
        else:
            words.append(f"m={factor}")
        out.append(" ".join(words))
    return out + [".ends"]


def included(netlist):
    """Paths of the .include lines of a netlist, such as a run folder's cells.spice, in order."""
    paths = []
    for line in open(netlist):
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line)
        if match:
            paths.append(match.group(1))
    return paths


def merged_driver(lines, cells):
    """sst_driver_coded as one flat level of the driver's own netlist, its code ports tied to the rails.
    Elements on the same nodes are one element with m, and segments whose tap, units and wires are
    alike are one segment with m: parallel copies of identical devices on identical nodes, so the
    circuit and its solution are unchanged and the simulator evaluates each class once."""
    header, body = subckt(os.path.join(ROOT, "spice", "sst_driver.sp"), "sst_driver")
    ports = [word for word in header[2:] if "=" not in word]
    ties = {**{f"ps{i}": bit for i, bit in enumerate(lines["ps"])},
            **{f"pu{i}": bit for i, bit in enumerate(lines["pu"])},
            **{f"pd{i}": bit for i, bit in enumerate(lines["pd"])}}
    if set(ports) - set(ties) != {"main", "mainb", "post", "postb", "padp", "padn", "vdd", "vss"}:
        raise RuntimeError(f"sst_driver ports are not the ones the wrapper ties: {ports}")
    rename = {"vdd": "rail_hi", "vss": "rail_lo",
              **{port: "rail_hi" if bit else "rail_lo" for port, bit in ties.items()}}
    files = {os.path.splitext(os.path.basename(path))[0]: path for path in included(cells)}
    elements = []  # (kind, nodes, tail)
    for words in body:
        kind = words[0][0].upper()
        if kind == "X":
            end = next((i for i, word in enumerate(words) if word in files), None)
            if end is None:
                raise RuntimeError(f"the cell of {words[0]} is not in {cells}")
            nodes, tail = words[1:end], words[end:]
        elif kind in "RC":
            nodes, tail = words[1:3], words[3:]
        else:
            raise RuntimeError(f"unexpected element in sst_driver: {words[0]}")
        elements.append((kind, tuple(rename.get(node, node) for node in nodes), tuple(tail)))
    # A segment owns its outputs (the nets on no other segment's line but its own, not ports) and every
    # element on them; alike segments have the same owned elements once their outputs are renamed.
    segments = [e for e in elements if e[0] == "X" and e[2][0] == "drv_tap"]
    on_segments = {}
    for seg in segments:
        for node in set(seg[1]):
            on_segments[node] = on_segments.get(node, 0) + 1
    ports_inside = {"main", "mainb", "post", "postb", "padp", "padn", "rail_hi", "rail_lo"}
    groups, owned = {}, set()
    for seg in segments:
        outputs = [node for node in seg[1] if on_segments[node] == 1 and node not in ports_inside]
        members = [e for e in elements if set(e[1]) & set(outputs)]
        owned.update(id(e) for e in members)
        rename_outputs = {node: f"@{i}" for i, node in enumerate(outputs)}
        signature = tuple(sorted((kind, tuple(rename_outputs.get(n, n) for n in nodes), tail)
                                 for kind, nodes, tail in members))
        groups.setdefault(signature, []).append(members)
    # Elements on the same nodes add up: once for each element outside the segments, and once for
    # each alike segment for the elements of the first of them.
    merged = {}
    for element in elements:
        if id(element) not in owned:
            merged[element] = merged.get(element, 0) + 1
    for alike in groups.values():
        for element in alike[0]:
            merged[element] = merged.get(element, 0) + len(alike)
    text, copies, count = [], set(), {}
    for (kind, nodes, tail), m in merged.items():
        count[kind] = count.get(kind, 0) + 1
        name = f"{kind}{count[kind]}"
        if kind == "X" and m > 1:
            copies.add((tail[0], m))
            text.append(" ".join([name, *nodes, f"{tail[0]}_m{m}", *tail[1:]]))
        else:
            text.append(" ".join([name, *nodes, *tail] + ([f"m={m}"] if m > 1 else [])))
    cells_text = []
    for cell, m in sorted(copies):
        cells_text += scaled_cell(files[cell], cell, m)
    return cells_text + [".subckt sst_driver_coded main mainb post postb padp padn rail_hi rail_lo", *text, ".ends"]


def wrappers(deemph, w0, w1, w2, zp, zn, cells=None):
    """The 2:1 stage and the driver with their code ports tied to the rails. Given a run folder's
    cells.spice, the driver is the merged flat form of merged_driver."""
    lines = decode([dict(deemph=deemph, w0=w0, w1=w1, w2=w2, zp=zp, zn=zn)])[0]
    text = [
        f"* generated by tools/code_nets.py from the decoders of dhape_ctrl: deemph={deemph} w0={w0} w1={w1} "
        f"w2={w2} zp={zp} zn={zn}",
        ".subckt ser2to1_pe_coded even odd ck8 ck8b main mainb post postb rail_hi rail_lo",
        f"X1 even odd ck8 ck8b {tie(lines['w0e'])} {tie(lines['w1e'])} {tie(lines['w2e'])} main mainb post postb "
        "rail_hi rail_lo",
        "+ ser2to1_pe",
        ".ends",
    ]
    if cells:
        text += merged_driver(lines, cells)
    else:
        text += [
            ".subckt sst_driver_coded main mainb post postb padp padn rail_hi rail_lo",
            "X1 main mainb post postb padp padn",
            f"+ {tie(lines['ps'])}",
            f"+ {tie(lines['pu'])}",
            f"+ {tie(lines['pd'])}",
            "+ rail_hi rail_lo sst_driver",
            ".ends",
        ]
    return "\n".join(text) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write the code wrappers of the 2:1 stage and the driver.")
    for name in NAMES:
        parser.add_argument(f"--{name}", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    with open(args.out, "w") as handle:
        handle.write(wrappers(args.deemph, args.w0, args.w1, args.w2, args.zp, args.zn))
