"""Decks of the command benches: signoff's header and netlist, absolute includes, one ngspice each.

d_cosim runs the sequencer's Icarus simulation once in an ngspice process, so a bench that needs
two receiver transients runs two processes.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .tone import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RECEIVER = "baoweave_rx.spice"
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ROOT_FILE = re.compile(r'"\$ROOT/([^"]+)"')
FIGURE = re.compile(r"^(\w+) = (\S+)$")
KLU = re.compile(r"^option klu$", re.MULTILINE)
KLU_STOP = re.compile(r"Timestep too small", re.IGNORECASE)
# XSPICE cuts the truncation-error tolerance to 1, which made the receiver decks 2.5 times slower
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa", "set xtrtol=7")


def resolved_receiver(text, root, folder):
    """The receiver netlist with each "$ROOT/..." file linked into the run folder, as signoff does
    for decks. ngspice lowers the case of a d_cosim path, so each link gets a lower-case name."""
    def link(match):
        target = Path(root) / match.group(1)
        if not target.is_file():
            raise MeasureError(f"{target} is missing (make cosim builds it)")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'"./{place.name}"'

    return ROOT_FILE.sub(link, text)


def replaced_lines(text, replace, name):
    """text with each line named in replace, which must be there exactly once, put in its place.

    Lines compare without their leading blanks, and the new lines take the old line's indent.
    """
    lines = text.split("\n")
    for old, new in (replace or {}).items():
        found = [index for index, line in enumerate(lines) if line.strip() == old.strip()]
        if len(found) != 1:
            raise MeasureError(f"{name} has no single line {old!r}")
        line = lines[found[0]]
        indent = line[:len(line) - len(line.lstrip())]
        lines[found[0]] = "\n".join(indent + part for part in new.split("\n"))
    return "\n".join(lines)


def command_deck(template, header, netlist, folder, replace=None, receiver=None):
    """A bench deck with the signoff header and netlist and its own includes made absolute.

    The receiver is written into the folder with its d_cosim files resolved. replace maps a line
    of the deck to the lines that take its place, and receiver does the same for the run's copy
    of the receiver netlist; each line must be there exactly once.
    """
    title, body = Path(template).read_text().split("\n", 1)
    body = replaced_lines(body, replace, Path(template).name)

    written = []

    def absolute(match):
        path = (Path(template).parent / match.group(2)).resolve()
        if path.name == RECEIVER:
            text = replaced_lines(path.read_text(), receiver, RECEIVER)
            (Path(folder) / RECEIVER).write_text(resolved_receiver(text, ROOT, folder))
            written.append(path)
            return match.group(1) + RECEIVER
        return match.group(1) + str(path)

    body = INCLUDE.sub(absolute, body)
    if receiver and not written:
        raise MeasureError(f"{Path(template).name} includes no {RECEIVER} to change")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def echoed(text, names):
    """Figures that a deck echoed as 'name = number'."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the deck's output")
    return values


def progress(folder, message):
    """A time-stamped line in progress.log beside the deck folders, which make notch follows,
    because signoff prints a bench's output only when it ends."""
    with open(Path(folder).parent / "progress.log", "a") as handle:
        handle.write(f"{time.strftime('%H:%M:%S')}  {message}\n")


def run_ngspice(folder, name):
    """One ngspice run of the deck name in folder; its exit code and log."""
    log = folder / (Path(name).stem + ".log")
    progress(folder, f"started {folder.name}/{name}")
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    progress(folder, f"ended {folder.name}/{name} after {time.monotonic() - start:.0f} s")
    return done.returncode, log.read_text()


def run_deck(folder, template, replace=None, receiver=None):
    """Writes and runs one deck in folder; its log, for any figures that it echoes.

    KLU now and then stops a receiver transient with "timestep too small" on an ESD diode or a
    source branch where Sparse goes on, so such a run is repeated once with Sparse. The KLU log is
    kept beside the deck, and the repeat is noted in progress.log and on stderr.
    """
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(template).name
    deck = command_deck(template, header, netlist, folder, replace, receiver)
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    code, text = run_ngspice(folder, name)
    if KLU_STOP.search(text) and KLU.search(deck):
        (folder / (Path(name).stem + ".klu.log")).write_text(text)
        (folder / name).write_text(KLU.sub("option sparse", deck))
        progress(folder, f"KLU stopped {folder.name}/{name}; repeated with Sparse")
        print(f"note: KLU stopped {folder.name}/{name}; repeated with Sparse", file=sys.stderr)
        code, text = run_ngspice(folder, name)
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line
              or re.search(r"Message: .*(failed to|cannot open)|unable to open", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed: {errors[0] if errors else code}")
    return text
