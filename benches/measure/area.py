import os
import re
import sys

import klayout.db as db

# Each drawn cell is measured: the bounding box of its GDS. Every other block is
# estimated from its netlist as follows.
# - A capacitor's footprint is its plate grown by the 0.6 um bottom-plate
#   margin on each side and the 3 um space between plates.
# - Every MOS or resistor takes the area per device that the drawn cells show
#   together once their capacitor footprints are taken out, routing included.
# - A kit standard cell takes its LEF size.
# - Wiring between blocks gets no allowance.
MARGIN_UM = 1.2 + 3.0
DEVICES = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil)$")
CAPACITORS = {"cap_cmim"}
IGNORED = {"cparasitic"}
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def fail(message):
    print(f"area: {message}", file=sys.stderr)
    sys.exit(1)


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        fail(f"can't read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# SPICE
# Each subcircuit becomes a list of instances (model, parameters).
def read_subckts(path, subckts):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"{path}: {error}")
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    name = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            subckts[name] = []
        elif words[0] == ".ends":
            name = None
        elif name and words[0][0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            subckts[name].append((positional[-1], parameters))


def lef_area(cell):
    try:
        text = open(LEF).read()
    except OSError as error:
        fail(f"{LEF}: {error}")
    match = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.DOTALL)
    if not match:
        fail(f"{cell} is not in {LEF}")
    return float(match.group(1)) * float(match.group(2))


def footprint(parameters):
    w = number(parameters["w"]) * 1e6
    l = number(parameters["l"]) * 1e6
    return (w + MARGIN_UM) * (l + MARGIN_UM)


# Capacitor footprint and device count of a cell, through every level below
# it when deep is set.
def contents(cell, subckts, deep):
    caps = 0.0
    devices = 0
    for model, parameters in subckts[cell]:
        count = int(number(parameters.get("m", "1")))
        if model in CAPACITORS:
            caps += count * footprint(parameters)
        elif DEVICES.match(model):
            devices += count
        elif deep and model in subckts:
            child_caps, child_devices = contents(model, subckts, True)
            caps += child_caps
            devices += child_devices
    return caps, devices


def drawn_area(gds):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"{gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds}: {len(tops)} top cells")
    return tops[0].name.lower(), tops[0].dbbox().area()


def main():
    arguments = sys.argv[1:]
    gds_files = []
    while len(arguments) >= 2 and arguments[0] == "--gds":
        gds_files.append(arguments[1])
        arguments = arguments[2:]
    if not gds_files or len(arguments) < 3:
        fail("usage: area.py --gds GDS [--gds GDS ...] NETLIST TOP FILE...")
    netlist, top, files = arguments[0], arguments[1].lower(), arguments[2:]
    drawn = dict(drawn_area(gds) for gds in gds_files)
    if len(drawn) != len(gds_files):
        fail("two GDS files hold the same top cell")

    # the files' definitions replace the netlist's, so that a drawn cell is
    # counted from its schematic
    subckts = {}
    read_subckts(netlist, subckts)
    for path in files:
        read_subckts(path, subckts)
    for cell in (top, *drawn):
        if cell not in subckts:
            fail(f"no .subckt {cell}")

    drawn_caps = 0.0
    drawn_devices = 0
    for cell, cell_um2 in drawn.items():
        caps, devices = contents(cell, subckts, True)
        if devices == 0 or caps >= cell_um2:
            fail(f"{cell} leaves no area for its devices")
        drawn_caps += caps
        drawn_devices += devices
    per_device = (sum(drawn.values()) - drawn_caps) / drawn_devices

    def area(cell):
        if cell in drawn:
            return drawn[cell]
        caps, devices = contents(cell, subckts, False)
        total = caps + devices * per_device
        for model, parameters in subckts[cell]:
            count = int(number(parameters.get("m", "1")))
            if model.startswith("sg13g2_"):
                total += count * lef_area(model)
            elif model in subckts:
                total += count * area(model)
            elif model not in CAPACITORS and model not in IGNORED and not DEVICES.match(model):
                fail(f"{cell} uses {model}, which no file defines")
        return total

    total = area(top)
    for cell, cell_um2 in sorted(drawn.items()):
        print(f"{cell}_um2 = {cell_um2:.1f}")
    print(f"drawn_um2 = {sum(drawn.values()):.1f}")
    print(f"estimated_um2 = {total - sum(drawn.values()):.1f}")
    print(f"total_um2 = {total:.1f}")


if __name__ == "__main__":
    main()
