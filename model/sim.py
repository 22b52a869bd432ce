"""Block runs for the model: ngspice decks that read signoff's header and netlist."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I)

# One thread a run, and the kit read as signoff reads it.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.I | re.M)
SEED = re.compile(r"^(\.options?\s+seed\s*=\s*)\S+(.*)$", re.I | re.M)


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


def fill(deck, **values):
    """Put values into a deck's @NAME@ slots; a slot left empty or a value without a slot raises ValueError."""
    for key, value in values.items():
        slot = f"@{key}@"
        if slot not in deck:
            raise ValueError(f"the deck has no slot {slot}")
        deck = deck.replace(slot, str(value))
    left = re.findall(r"@[A-Z_]+@", deck)
    if left:
        raise ValueError(f"the deck's slot {left[0]} is empty")
    return deck


def mismatch_header(text, seed):
    """signoff's header with the kit's mismatch switched on and the random seed set.

    The header pins the seed for every parse of a deck, so each mismatch draw that needs
    its own seed gets its own copy. A header without both lines cannot give draws.
    """
    if not MISMATCH_SWITCH.search(text) or not SEED.search(text):
        raise BlockRunError("the header has no MC_MM_SWITCH or seed line, so it cannot give mismatch draws")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    return SEED.sub(lambda line: f"{line.group(1)}{int(seed)}{line.group(2)}", text)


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


def table(path, vectors, least=2):
    """Read a wrdata table of real vectors: the scale and one array for each vector.

    wrdata writes each vector with its own copy of the scale, so a row holds
    2 * vectors numbers. A missing file, a short or garbled row, a value that is not
    finite, scales that disagree or fewer than least rows raise BlockRunError.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path.name}: no table written")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            raise BlockRunError(f"{path.name}:{number}: {len(fields)} columns, {2 * vectors} expected")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise BlockRunError(f"{path.name}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < least:
        raise BlockRunError(f"{path.name}: {len(rows)} rows")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise BlockRunError(f"{path.name}: a value is not finite")
    scale = values[:, 0]
    if not np.allclose(values[:, 0::2], scale[:, None], rtol=1e-9, atol=0):
        raise BlockRunError(f"{path.name}: the vectors' scales differ")
    return scale, [values[:, 2 * k + 1] for k in range(vectors)]


def raw(path):
    """Read an ngspice ascii raw file of real vectors: a dict from vector name to array.

    Values may be nan (ngspice writes one for a negative noise power); the reader of each
    vector decides what to do with it.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path.name}: no raw file written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BlockRunError(f"{path.name}: not an ngspice ascii raw file") from None
    if len(numbers) != points * (count + 1):
        raise BlockRunError(f"{path.name}: {len(numbers)} numbers, {points * (count + 1)} expected")
    try:
        values = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BlockRunError(f"{path.name}: a value is not a real number") from None
    return {name: values[:, k] for k, name in enumerate(names)}
