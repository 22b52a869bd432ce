"""Block runs for the model: ngspice decks that read signoff's header and netlist."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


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


def run(name, body, needs, includes=()):
    """Run one block deck at the corner; return the figures that it printed as name = value.

    body: the deck's circuit and .control section, after the header, the netlist and the
    parent circuits that it names in includes (paths from the project's root).
    needs: figures that must be printed; a missing one, an ngspice error or a non-zero exit
    raises BlockRunError.
    """
    c = corner()
    deck = c["dir"] / f"{name}.sp"
    lines = [f"model block run {name}", f".include {c['header']}", f".include {c['netlist']}"]
    lines += [f".include {ROOT / p}" for p in includes]
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    log = c["dir"] / f"{name}.log"
    with log.open("w") as out:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=c["dir"], stdout=out,
                              stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited {proc.returncode}, see {log}")
    bad = [l for l in text.splitlines()
           if re.match(r"^\s*error", l, re.I) or ("meas" in l.lower() and "failed" in l.lower())]
    if bad:
        raise BlockRunError(f"{name}: {bad[0].strip()}, see {log}")
    figures = {}
    for l in text.splitlines():
        m = FIGURE.match(l)
        if m:
            figures[m.group(1)] = float(m.group(2))
    missing = [k for k in needs if k not in figures]
    if missing:
        raise BlockRunError(f"{name}: printed no {', '.join(missing)}, see {log}")
    return figures


def data(name):
    """Path in the run folder for a table that a deck writes with wrdata."""
    return corner()["dir"] / name
