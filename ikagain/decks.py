"""Bench decks run by a command bench, through the corner's header and cell netlist."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"\berror\b|failed|singular matrix|timestep too small|aborted", re.I)
# A gmin stepping that fails hands over to the next method; only the analysis's own end counts.
STEPPING = re.compile(r"^\s*warning: (dynamic |true )?(gmin|source) stepping failed", re.I)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?\$ROOT/([^\"\s]+)\"?\s*$", re.IGNORECASE)


class SimulationError(Exception):
    """A deck that ngspice did not finish, or a figure that it did not print."""


class Corner:
    """The run folder, header and cell netlist that signoff gives a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"no {', '.join(missing)} in the environment")
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"no usable SIGNOFF_VDD or SIGNOFF_TEMP ({error})") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.cells = netlist_cells(self.netlist)
        self.init_folder = environ.get("SPICE_USERINIT_DIR")


def netlist_cells(path):
    """Names of the subcircuits that a netlist defines, its own includes followed."""
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
        elif words[0].lower() in (".include", ".inc") and len(words) > 1:
            names |= netlist_cells(words[1].strip("\"'"))
    return names


def defined_cells(path):
    return {line.split()[1].lower() for line in pathlib.Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def expand(path, cells, depth=0):
    """Deck text with its $ROOT includes inlined.

    An include whose subcircuits all come from the cell netlist is dropped, as
    signoff drops a deck's own copies of the listed cells.
    """
    if depth > 8:
        raise SimulationError(f"{path}: includes nested too deep")
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = ROOT / match.group(1)
        if not target.is_file():
            raise SimulationError(f"{path}: include {target} does not exist")
        own = defined_cells(target)
        if own and own <= cells:
            lines.append(f"* {match.group(1)} comes from the cell netlist")
            continue
        lines.extend(expand(target, cells, depth + 1))
    return lines


def compose(deck, corner, extra=()):
    """Runnable deck: title, header, cell netlist, the deck's body and extra control blocks."""
    body = expand(ROOT / deck, corner.cells)
    title, body = body[0], body[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"] + body
    for fragment in extra:
        lines.extend(expand(ROOT / fragment, corner.cells))
    return "\n".join(lines + [".end", ""])


def run(name, deck, corner, extra=()):
    """Run one deck in its own folder under the run folder; its printed figures by name."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, corner, extra))

    environ = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    if not corner.init_folder:
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environ["SPICE_USERINIT_DIR"] = str(folder)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environ,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    failures = [line for line in text.splitlines() if FAILURE.search(line) and not STEPPING.search(line)]
    if failures:
        raise SimulationError(f"{name}: {failures[0].strip()} (see {log})")
    return Run(name, folder, figures(text))


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


class Run:
    def __init__(self, name, folder, values):
        self.name = name
        self.folder = folder
        self.values = values

    def __getitem__(self, figure):
        if figure not in self.values:
            raise SimulationError(f"{self.name}: no figure {figure} in its log")
        return self.values[figure]

    def path(self, record):
        return self.folder / record
