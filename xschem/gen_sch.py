#!/usr/bin/env python3
# ============================================================
# gen_sch.py -- types out xschem schematics from cell lists
# ============================================================
"""Each xschem/src/NAME.cell is a hand-written device list. This script
places its devices on a grid, labels every pin with its net, writes the
size comment beside each device, and writes xschem/NAME.sch. The .sch files
are generated output and are committed beside this script.

Cell list lines:
    port NAME in|out|inout
    MNAME D G S B MODEL W=.. L=.. nf=..   ; comment
    CNAME A B cap_mim_m3_1 W=.. L=..      ; comment
    CNAME A B VALUE                       ; estimated wire load
    RNAME P M B MODEL W=.. L=..           ; comment (poly resistor)
    RNAME P M res_generic_mN W=.. L=..    ; comment (metal wire)
Lines starting with # are group labels and go into the schematic as text.
"""

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT_SYMBOLS = "sky130_fd_pr"

# pins in the order of a cell list line
PIN_ORDER = {"fet": ["D", "G", "S", "B"], "mim": ["c0", "c1"], "capa": ["p", "m"], "res3": ["P", "M", "B"], "res2": ["P", "M"]}
SYMBOL_DIRS = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem",
               Path("/usr/local/share/xschem/xschem_library/devices")]

FET = re.compile(r"^[np]fet_01v8(_lvt|_hvt)?$")
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def parse(path):
    ports, items = [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, comment = raw.partition(";")
        line, comment = line.strip(), comment.strip()
        if not line:
            continue
        if line.startswith("#"):
            label = line.lstrip("#").strip()
            if label and not set(label) <= set("=-"):
                items.append(("label", label))
            continue
        words = line.split()
        if words[0] == "port":
            if len(words) != 3 or words[2] not in PORT_SYMBOL:
                sys.exit(f"{path}:{number}: port NAME in|out|inout")
            ports.append((words[1], words[2]))
            continue
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        letter = words[0][0].upper()
        if letter == "M" and len(plain) == 5 and FET.match(plain[4]):
            kind, nets, model = "fet", plain[:4], plain[4]
        elif letter == "C" and len(plain) == 3 and plain[2] == "cap_mim_m3_1":
            kind, nets, model = "mim", plain[:2], plain[2]
        elif letter == "C" and len(plain) == 3:
            kind, nets, model = "capa", plain[:2], None
            values["value"] = plain[2]
        elif letter == "R" and len(plain) == 4 and plain[3].startswith("res_"):
            kind, nets, model = "res3", plain[:3], plain[3]
        elif letter == "R" and len(plain) == 3 and plain[2].startswith("res_generic_"):
            kind, nets, model = "res2", plain[:2], plain[2]
        else:
            sys.exit(f"{path}:{number}: cannot read '{raw.strip()}'")
        items.append(("device", words[0], kind, nets, model, values, comment))
    return ports, items


def symbol(kind, model):
    if kind == "fet":
        return f"{KIT_SYMBOLS}/{model}.sym"
    if kind == "mim":
        return f"{KIT_SYMBOLS}/cap_mim_m3_1.sym"
    if kind in ("res3", "res2"):
        return f"{KIT_SYMBOLS}/{model}.sym"
    return "capa.sym"


def attributes(name, kind, model, values):
    if kind == "fet":
        width, length, fingers = values["W"], values["L"], values.get("nf", "1")
        if "m" in values or "mult" in values:
            sys.exit(f"{name}: give fingers (nf) or repeat the device, never m")
        return (f"name={name} W={width} L={length} nf={fingers} mult=1 "
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
                f"model={model} spiceprefix=X")
    if kind == "mim":
        return f"name={name} model=cap_mim_m3_1 W={values['W']} L={values['L']} MF=1 spiceprefix=X"
    if kind == "res3":
        return f"name={name} W={values['W']} L={values['L']} model={model} spiceprefix=X mult=1"
    if kind == "res2":
        return f"name={name} W={values['W']} L={values['L']} model={model} mult=1"
    return f"name={name} m=1 value={values['value']}"


def pin_offsets(symbol_name):
    for folder in SYMBOL_DIRS:
        path = folder / symbol_name
        if path.exists():
            found = {}
            for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
                x1, y1, x2, y2 = map(float, match.groups()[:4])
                found[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
            return found
    sys.exit(f"no symbol {symbol_name}")


def label(x, y, net, count):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count} sig_type=std_logic lab={net}}}"


def write(path, out):
    ports, items = parse(path)
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{path.stem} (generated by gen_sch.py from src/{path.name})}} 0 -200 0 0 0.5 0.5 {{}}")

    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOL[direction]}}} {-400} {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")

    column, row, count = 0, 0, 0
    for item in items:
        if item[0] == "label":
            if column:
                column, row = 0, row + 1
            lines.append(f"T {{{item[1]}}} 0 {row * 300 - 60} 0 0 0.4 0.4 {{}}")
            continue
        _, name, kind, nets, model, values, comment = item
        x, y = column * 600, row * 300
        lines.append(f"C {{{symbol(kind, model)}}} {x} {y} 0 0 {{{attributes(name, kind, model, values)}}}")
        offsets = pin_offsets(symbol(kind, model))
        for pin, net in zip(PIN_ORDER[kind], nets):
            dx, dy = offsets[pin]
            count += 1
            lines.append(label(f"{x + dx:g}", f"{y + dy:g}", net, count))
        if comment:
            lines.append(f"T {{{comment}}} {x + 80} {y + 40} 0 0 0.2 0.2 {{}}")
        column += 1
        if column == 4:
            column, row = 0, row + 1
    out.write_text("\n".join(lines) + "\n")


def main(names):
    sources = [HERE / "src" / f"{name}.cell" for name in names] if names else sorted((HERE / "src").glob("*.cell"))
    for source in sources:
        write(source, HERE / f"{source.stem}.sch")


if __name__ == "__main__":
    main(sys.argv[1:])
