"""Block runs for the model: ngspice decks that read signoff's header and netlist."""
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I)

# One thread a run, and the kit read as signoff reads it.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.I | re.M)
SEED = re.compile(r"^\.options?\s+seed\s*=\s*\S+\s*$", re.I | re.M)


class BlockRunError(RuntimeError):
    """A block run that failed, or that did not print a figure that the model needs."""


def corner():
    """The run's corner, supply, temperature and parameters, from signoff's environment."""
    env = os.environ
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not env.get(k)]
    if missing:
        raise BlockRunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "dir": Path(env["SIGNOFF_DIR"]),
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "name": env["SIGNOFF_CORNER"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "vlogic": float(env.get("SIGNOFF_VLOGIC", "1.8")),
        "arms": float(env["SIGNOFF_ARMS"]) if env.get("SIGNOFF_ARMS") else None,
    }


def mismatch_header(text, seed):
    """signoff's header with the kit's mismatch switched on and the random seed set.

    The header pins the seed for every parse of a deck, so each mismatch draw that needs
    its own seed gets its own copy. A header without both lines cannot give draws.
    """
    if not MISMATCH_SWITCH.search(text) or not SEED.search(text):
        raise BlockRunError("the header has no MC_MM_SWITCH or seed line, so it cannot give mismatch draws")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    return SEED.sub(f".option seed={int(seed)}", text)


def read_figures(text, needs, where):
    """Figures printed as name = value in an ngspice log; every needed one must be there and finite."""
    bad = [l for l in text.splitlines()
           if re.match(r"^\s*error", l, re.I) or ("meas" in l.lower() and "failed" in l.lower())]
    if bad:
        raise BlockRunError(f"{where}: {bad[0].strip()}")
    figures = {}
    for l in text.splitlines():
        m = FIGURE.match(l)
        if m:
            figures[m.group(1)] = float(m.group(2))
    missing = [k for k in needs if k not in figures]
    if missing:
        raise BlockRunError(f"{where}: printed no {', '.join(missing)}")
    unfinite = [k for k in needs if not math.isfinite(figures[k])]
    if unfinite:
        raise BlockRunError(f"{where}: printed {', '.join(unfinite)} as {figures[unfinite[0]]}")
    return figures


def run(name, body, needs, includes=(), seed=None):
    """Run one block deck at the corner; return the figures that it printed as name = value.

    body: the deck's circuit and .control section, after the header, the netlist and the
    parent circuits that it names in includes (paths from the project's root).
    needs: figures that must be printed; a missing one, an ngspice error or a non-zero exit
    raises BlockRunError.
    seed: if given, the deck is one mismatch draw with the kit's mismatch on and this seed.
    """
    c = corner()
    header = c["header"]
    if seed is not None:
        header = c["dir"] / f"{name}.header.spice"
        header.write_text(mismatch_header(Path(c["header"]).read_text(), seed))
    (c["dir"] / ".spiceinit").write_text(SPICEINIT)
    deck = c["dir"] / f"{name}.sp"
    lines = [f"model block run {name}", f".include {header}", f".include {c['netlist']}"]
    lines += [f".include {ROOT / p}" for p in includes]
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    log = c["dir"] / f"{name}.log"
    with log.open("w") as out:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=c["dir"], stdout=out,
                              stderr=subprocess.STDOUT, timeout=1800)
    if proc.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited {proc.returncode}, see {log}")
    return read_figures(log.read_text(errors="replace"), needs, f"{name} (see {log})")


def data(name):
    """Path in the run folder for a table that a deck writes with wrdata."""
    return corner()["dir"] / name
