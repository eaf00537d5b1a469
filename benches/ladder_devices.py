"""The ladder's MOS that must stay saturated, read from cells/*.spice; writes benches/ladder_devices.inc.

    python3 benches/ladder_devices.py          (from the project's root; rerun when a cell's
                                                instances change)

The hierarchy is walked from the fixture's instance of hound_ladder (benches/fixture.inc) down
through every subcircuit instance of cells/*.spice. Inside gm_pair, gm_half and gm_in, xm* are the
input pairs, xs* the sinks (xrs* their source resistors), xk* the cascodes and xt* the triodes;
inside gm_load, xc* are the cascodes and every other device a load. The pairs, sinks, loads and
cascodes of the ladder instance go in the list; triodes do not, and any other device name in a gm
cell stops the script (its role is unknown). Each device is named as ngspice names the kit's MOS
inside its wrapper subcircuit, whose inner instance is read from the kit's models_fet.spice.

post.py imports cell_paths() and role() to class the .noise contributions by the cell that holds
them.
"""
import glob
import os
import sys

GM_CELLS = ("gm_pair", "gm_half", "gm_in")
LOAD_CELL = "gm_load"
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
FET_LIB = "libs.tech/combined/continuous/models_fet.spice"      # under $PDK_ROOT/$PDK (sky130A)
OUT = "benches/ladder_devices.inc"
PER_LINE = 3                                   # devices a `set` line


class NetlistError(ValueError):
    """A netlist that the hierarchy cannot be read from."""


def _lines(path):
    """Logical lines of a SPICE file: continuations joined, comments dropped, lower case."""
    out = []
    with open(path) as fh:
        for raw in fh:
            ln = raw.split("$ ")[0].rstrip()
            s = ln.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if not out:
                    raise NetlistError(f"{path}: continuation before any line")
                out[-1] += " " + s[1:].strip()
            else:
                out.append(s)
    return [ln.lower() for ln in out]


def _instance(line):
    """(name, subcircuit) of an x line: the subcircuit is the last token that is not a parameter."""
    toks = [t for t in line.split() if "=" not in t]
    if len(toks) < 2:
        raise NetlistError(f"instance without a subcircuit: {line}")
    return toks[0], toks[-1]


def read_cells(paths):
    """{subckt: [(instance, subcircuit), ...]} of the x instances in the files' .subckt blocks."""
    cells, cur = {}, None
    for p in paths:
        for ln in _lines(p):
            tok = ln.split()
            if tok[0] == ".subckt":
                if cur is not None:
                    raise NetlistError(f"{p}: .subckt {tok[1]} inside {cur}")
                cur = tok[1]
                if cur in cells:
                    raise NetlistError(f"{p}: .subckt {cur} defined twice")
                cells[cur] = []
            elif tok[0] == ".ends":
                if cur is None:
                    raise NetlistError(f"{p}: .ends outside a .subckt")
                cur = None
            elif cur is not None and tok[0].startswith("x"):
                cells[cur].append(_instance(ln))
        if cur is not None:
            raise NetlistError(f"{p}: .subckt {cur} not closed")
    return cells


def top_instance(fixture, cell="hound_ladder"):
    """The fixture's instance name of `cell` (one, at the top level)."""
    hits = [_instance(ln)[0] for ln in _lines(fixture)
            if ln.startswith("x") and _instance(ln)[1] == cell]
    if len(hits) != 1:
        raise NetlistError(f"{fixture}: {len(hits)} instances of {cell}, not one")
    return hits[0]


def cell_paths(cells, top, path):
    """{instance path: subcircuit} for every subcircuit instance below `top` at `path`, itself too."""
    out = {path: top}
    for name, sub in cells.get(top, []):
        if sub in cells:
            out.update(cell_paths(cells, sub, f"{path}.{name}"))
    return out


def role(cell, dev):
    """Role of device `dev` inside `cell` (gm cells and gm_load), or raise."""
    if cell in GM_CELLS:
        for pre, r in (("xm", "pairs"), ("xs", "sinks"), ("xrs", "sinks"), ("xk", "cascodes"),
                       ("xt", "triodes")):
            if dev.startswith(pre):
                return r
        raise NetlistError(f"{cell}: device {dev} has no known role (xm, xs, xrs, xk or xt)")
    if cell == LOAD_CELL:
        return "cascodes" if dev.startswith("xc") else "loads"
    raise NetlistError(f"{cell}: not a gm cell or gm_load")


def inner_names(fet_lib):
    """{model: inner instance name} of the kit's MOS wrapper subcircuits."""
    want, out, cur = set(MOS_MODELS), {}, None
    for ln in _lines(fet_lib):
        tok = ln.split()
        if tok[0] == ".subckt":
            cur = tok[1] if tok[1] in want else None
        elif tok[0] == ".ends":
            cur = None
        elif cur and cur not in out and tok[0].startswith("m"):
            out[cur] = tok[0]
    missing = want - set(out)
    if missing:
        raise NetlistError(f"{fet_lib}: no MOS inside {sorted(missing)}")
    return out


def saturated(cells, paths, ladder, inner):
    """ngspice names of the ladder's pairs, sinks, loads and cascodes, in hierarchy order."""
    out = []
    for path, cell in paths.items():
        if not path.startswith(ladder + ".") or cell not in GM_CELLS + (LOAD_CELL,):
            continue
        for name, sub in cells[cell]:
            if sub in MOS_MODELS:
                if role(cell, name) != "triodes":
                    out.append(f"m.{path}.{name}.{inner[sub]}")
            elif sub.startswith("sky130_fd_pr__") and "fet" in sub:
                raise NetlistError(f"{cell}: {name} is a {sub}, which this list does not know")
    return out


def main(root=".", out=None):
    cells = read_cells(sorted(glob.glob(os.path.join(root, "cells", "*.spice"))))
    top = top_instance(os.path.join(root, "benches", "fixture.inc"))
    paths = cell_paths(cells, "hound_ladder", top)
    ladders = [p for p, c in paths.items() if c == "ladder"]
    if len(ladders) != 1:
        raise NetlistError(f"{len(ladders)} ladder instances below hound_ladder, not one")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set (the kit's MOS wrappers are read from it)")
    kit = os.path.join(pdk, os.environ.get("PDK", "sky130A"), FET_LIB)
    devs = saturated(cells, paths, ladders[0], inner_names(kit))
    if not devs:
        raise NetlistError("no saturated MOS found in the ladder")
    text = ["* generated by benches/ladder_devices.py from cells/*.spice and benches/fixture.inc; "
            "do not edit, rerun it",
            f"* sat_devs: the ladder's {len(devs)} MOS that must stay saturated (pairs, sinks, loads, "
            "cascodes; no triodes)",
            ".control"]
    for i in range(0, len(devs), PER_LINE):
        text.append("set sat_devs = ( " + ("$sat_devs " if i else "") + " ".join(devs[i:i + PER_LINE])
                    + " )")
    text.append(".endc")
    out = out or os.path.join(root, OUT)
    with open(out, "w") as fh:
        fh.write("\n".join(text) + "\n")
    print(f"{out}: {len(devs)} devices")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as e:
        print(f"ladder_devices.py: error: {e}", file=sys.stderr)
        sys.exit(2)
