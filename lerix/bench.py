"""Netlists, channel decks and the ngspice runner of the command benches."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

# Levels above the listed cells, in the order a deck includes them
UPPER = ["cells/lerix_core.spice", "cells/lerix_pipeline.spice", "cells/lerix_channel.spice"]
CONTROLS = ["is", "sr", "cs", "rs", "soft", "ls", "lr", "clamp"] + [f"wl{n}" for n in range(32)]

ERROR = re.compile(r"^\s*(error|fatal)\b|warning from checkvalid|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"singular matrix|unable to (open|find)|could not find|unknown subckt|iteration limit reached|"
                   r"cannot open shared library", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)


class BenchError(Exception):
    pass


def settings(names):
    """The signoff variables a command bench needs, all of them set."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def subcircuits(text):
    """Names that a netlist defines and names that its instances use."""
    text = re.sub(r"\n\s*\+", " ", text)
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    used = set()
    for line in text.splitlines():
        words = [word for word in re.sub(r"\s[;$].*", "", line).split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            used.add(words[-1].lower())
    return defined, used


def uppers(root, netlist):
    """Levels above the listed cells that the netlist does not define itself.

    Once a cell is drawn, the netlist holds its extraction, so the level of the same
    name under cells/ is left out. A file that defines a cell the netlist already holds
    next to one it lacks can't be split, and fails on the check for doubles.
    """
    defined = subcircuits(netlist)[0]
    return [root / name for name in UPPER
            if not (root / name).is_file() or not subcircuits((root / name).read_text())[0] <= defined]


def doubles(texts):
    """Fail on a subcircuit that the given netlists define more than once."""
    seen = {}
    for source, text in texts.items():
        for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text):
            seen.setdefault(name.lower(), []).append(source)
    twice = {name: sources for name, sources in seen.items() if len(sources) > 1}
    if twice:
        raise BenchError("defined twice: " + "; ".join(f"{name} in {' and '.join(map(str, sources))}"
                                                        for name, sources in sorted(twice.items())))


def schematics(root, texts):
    """Files under cells/ for the subcircuits that the given netlists use and don't define."""
    files = []
    while True:
        defined, used = set(), set()
        for text in [*texts, *(path.read_text() for path in files)]:
            names = subcircuits(text)
            defined |= names[0]
            used |= names[1]
        found = [root / "cells" / f"{name}.spice" for name in sorted(used - defined)]
        found = [path for path in found if path.is_file() and path not in files]
        if not found:
            break
        files += found

    missing = sorted(name for name in used - defined if not name.startswith("sky130_"))
    if missing:
        raise BenchError(f"no subcircuit for {', '.join(missing)}")
    return files


@dataclasses.dataclass
class Netlists:
    header: Path
    netlist: Path
    levels: list
    leaves: list

    def includes(self):
        return [f'.include "{path}"' for path in (self.header, self.netlist, *self.leaves, *self.levels)]


def netlists(root, header, netlist):
    """The header and netlist from signoff, the upper levels they lack and the leaf schematics.

    Leaf cells that the bench does not list are simulated from their schematics.
    """
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    levels = uppers(root, netlist.read_text())
    for path in levels:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    texts = {netlist: netlist.read_text(), **{path: path.read_text() for path in levels}}
    leaves = schematics(root, list(texts.values()))
    doubles({**texts, **{path: path.read_text() for path in leaves}})
    return Netlists(header, netlist, levels, leaves)


def channel(closed, strip):
    """Channel with DC controls, strip and dummy, an AC charge into the strip and the output loads."""
    lines = ["* Supplies and controls",
             "vdda vdda 0 {vdd}", "vssa vssa 0 0", "vddd vddd 0 {vddd}", "vssd vssd 0 0",
             "vcm vcm 0 0.6", "vpd pd 0 0"]
    lines += [f"v{name} {name} 0 {{vddd}}" if name in closed else f"v{name} {name} 0 0" for name in CONTROLS]

    lines += ["", "* Strip, dummy and charge",
              f"cstripp farp vssa {strip:.6g}", "rstripp farp inp 50",
              f"cstripn farn vssa {strip:.6g}", "rstripn farn inn 50",
              "iq 0 farp dc 0 ac 1",
              "", "* Output load",
              "cloadp aoutp vssa 1p", "cloadn aoutn vssa 1p", "",
              "xch inp inn aoutp aoutn vcm pd " + " ".join(CONTROLS) + " vdda vssa vddd vssd lerix_channel"]
    return lines


def inline(root, name, within=()):
    """A bench library file with its $ROOT includes read in and $ROOT made absolute.

    ngspice expands $ROOT in an include path but not in a model's string parameter (the
    d_cosim library), so a command bench reads the files in as signoff does for a deck.
    Cells come from the netlist that signoff gives, never from cells/.
    """
    path = root / name
    if path in within:
        raise BenchError(f"{name} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match[1].startswith("cells/"):
            raise BenchError(f"{name} includes {match[1]}, which the netlist must supply")
        lines.append(inline(root, match[1], (*within, path)) if match else line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def ngspice(path, outputs=(), timeout=1800):
    """Run a deck in its own folder and return its log, failing on any ngspice error."""
    path = Path(path)
    for old in outputs:
        (path.parent / old).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {path}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    failures = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or failures:
        raise BenchError(f"ngspice failed on {path.name} ({failures[0] if failures else f'exit {done.returncode}'}); see {log}")
    return text
