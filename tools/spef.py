import re

UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTIONS = {"*CONN", "*CAP", "*RES", "*INDUC"}


class SpefError(Exception):
    pass


def plain(name):
    """A SPEF name without its escapes, as a Verilog netlist spells it unescaped."""
    return re.sub(r"\\(.)", r"\1", name)


def _number(word, where):
    if not re.fullmatch(NUMBER, word):
        raise SpefError(f"{where}: {word} is not a number")
    return float(word)


def net_capacitance(text):
    """Total capacitance of every net in farads, by unescaped net name."""
    scale = None
    names = {}
    totals = {}
    net = None
    section = None
    sums = {}
    mapping = False

    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        fields = line.split()
        if not fields or line.startswith("//"):
            continue
        keyword = fields[0]

        # HEADER
        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise SpefError(f"{where}: unreadable unit {line.strip()}")
            scale = _number(fields[1], where) * UNITS[fields[2].upper()]
            continue
        if keyword == "*NAME_MAP":
            mapping = True
            continue
        if mapping and net is None and re.fullmatch(r"\*\d+", keyword):
            if len(fields) != 2:
                raise SpefError(f"{where}: name map entry {line.strip()}")
            names[keyword] = fields[1]
            continue

        # NETS
        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: net {net} has no *END")
            if len(fields) != 3:
                raise SpefError(f"{where}: {line.strip()}")
            if scale is None:
                raise SpefError(f"{where}: a net comes before *C_UNIT")
            reference = fields[1]
            if reference.startswith("*"):
                if reference not in names:
                    raise SpefError(f"{where}: {reference} is not in the name map")
                reference = names[reference]
            net = plain(reference)
            if net in totals:
                raise SpefError(f"{where}: net {net} appears twice")
            totals[net] = _number(fields[2], where) * scale
            sums[net] = 0.0
            section = None
            continue
        if net is None:
            mapping = mapping and keyword != "*PORTS"
            continue
        if keyword == "*END":
            total, summed = totals[net], sums[net]
            if abs(total - summed) > 1e-3 * max(total, 1e-18):
                raise SpefError(f"net {net}: total {total:.4g} F against {summed:.4g} F in its *CAP lines")
            net = None
            continue
        if keyword in SECTIONS:
            section = keyword
            continue
        if section == "*CAP":
            if len(fields) not in (3, 4) or not fields[0].isdigit():
                raise SpefError(f"{where}: unreadable capacitance {line.strip()}")
            sums[net] += _number(fields[-1], where) * scale
        elif section in ("*RES", "*INDUC"):
            if len(fields) != 4 or not fields[0].isdigit():
                raise SpefError(f"{where}: unreadable {section[1:].lower()} {line.strip()}")
            _number(fields[-1], where)
        elif section == "*CONN":
            if keyword not in ("*P", "*I"):
                raise SpefError(f"{where}: unreadable connection {line.strip()}")
        else:
            raise SpefError(f"{where}: {line.strip()} outside a section of net {net}")

    if net is not None:
        raise SpefError(f"net {net} has no *END")
    if not totals:
        raise SpefError("no *D_NET in the file")
    return totals
