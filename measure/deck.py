# =============================================================================
# deck.py  command-bench decks on signoff's header and netlist
# =============================================================================
"""A command bench gets the corner's header and the cells' netlist from
signoff and writes its own deck. compose() turns a plain bench deck into such
a deck: the header and netlist come first, each .include of the bench is
inlined once, a file that defines a cell of the netlist is left out (so the
extracted stage is never shadowed by its schematic), and the header's .param
lines are repeated at the end, since the last definition of a parameter wins
and the bench's own defaults must give way to the run's."""

import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this through signoff")
    path = Path(value)
    if not path.is_file():
        raise DeckError(f"{name}: {path} is missing")
    return path


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def inline(path, cells, seen):
    """Lines of a bench file with its includes inlined, its title line and
    final .end removed."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise DeckError(f"{path}: included file is missing")
    text = path.read_text()
    if subckt_names(text) & cells:
        return []

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(path.parent / match.group(1).strip("'\""), cells, seen)
        elif not END.match(line):
            lines.append(line)
    return lines


def compose(bench, title, overrides=()):
    """Deck text for the bench file, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
    overrides are further .param lines, placed after the header's."""
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    cells = subckt_names(netlist.read_text())
    params = [line for line in header.read_text().splitlines() if PARAM.match(line)]

    body = inline(Path(bench), cells, set())
    if body and not body[0].lstrip().startswith(("*", ".")):
        body = body[1:]

    lines = [title, f".include {header}", f".include {netlist}"] + body
    lines += ["* Run parameters"] + params + list(overrides) + [".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, run_dir, name="run"):
    """Run ngspice once on the deck in run_dir, its log in NAME.log. Any
    ngspice error voids the run."""
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise DeckError(f"ngspice exited {status} on {deck}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise DeckError(f"{log}: {line.strip()}")
    return text
