# ----------------------------------------------------------------------------
# netlist.py    net names of a flat extracted netlist
# ----------------------------------------------------------------------------

from pathlib import Path


def net_names(path):
    """Every net of a flat extracted netlist: the subcircuit's ports and the
    nodes of its devices and parasitic capacitors, without the subcircuit
    or model names. Raises ValueError for a missing file or one with no net
    at all."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: make extract writes it")
    found = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            found.update(fields[2:])
        elif fields[0][0] in "Xx":
            found.update([field for field in fields[1:] if "=" not in field][:-1])
        elif fields[0][0] in "CcRrDd":
            found.update(fields[1:3])
        elif fields[0][0] in "Mm":
            found.update(fields[1:5])
    if not found:
        raise ValueError(f"{path}: no net found")
    return found
