"""Deck assembly for the command benches"""

import os
import re
import subprocess


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class DeckError(Exception):
    pass


# biquads that the whole-filter command benches must receive extracted
DRAWN_BIQUADS = ("pbp_biquad1", "pbp_biquad2")


def code_from_environment(environment=None):
    """The centre-frequency code of this run, from SIGNOFF_FSEL (0 when unset).

    signoff may pass a row's value as 3 or 3.0. Anything but a whole number 0 to 3 fails.
    """
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_FSEL", "0")
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not value.is_integer() or not 0 <= value <= 3:
        raise DeckError(f"SIGNOFF_FSEL={text!r} is not a code 0 to 3")
    return int(value)


def subckt_names(text):
    """Names of the subcircuits that a netlist defines."""
    return {match.group(1).lower()
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def subckt_body(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return lines[start:stop + 1]
            raise DeckError(f"subcircuit {name} has no .ends")
    raise DeckError(f"subcircuit {name} is not defined")


def require_extracted(path, names):
    """Stop unless the netlist at path defines each named cell flat and extracted.

    An extraction holds only kit devices (every X line a sky130_fd_pr__ cell) and at least one
    wiring capacitor. A schematic biquad holds OTA and switch instances, so it fails here.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DeckError(f"cannot read the netlist {path}: {error}") from None
    for name in names:
        body = subckt_body(text, name)
        devices = capacitors = 0
        for line in body[1:-1]:
            words = line.split()
            if not words or words[0].startswith(("*", "+")):
                continue
            if words[0][0] in "xX":
                model = [word for word in words[1:] if "=" not in word][-1]
                if not model.lower().startswith("sky130_fd_pr__"):
                    raise DeckError(f"{name} in {path} is not an extraction: {words[0]} is a {model}")
                devices += 1
            elif words[0][0] in "cC":
                capacitors += 1
        if devices == 0 or capacitors == 0:
            raise DeckError(f"{name} in {path} is not an extraction: {devices} kit devices, "
                            f"{capacitors} wiring capacitors")


def strip_subckts(text, names):
    """The netlist without the definitions of the named subcircuits."""
    names = {name.lower() for name in names}
    kept = []
    skipping = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = words[1].lower()
            continue
        if skipping is not None:
            if keyword == ".ends":
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise DeckError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def inline_includes(text, folder, root, defined):
    """Each .include of a deck read into it, with the cells that signoff supplies taken out."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = match.group(1).strip("'\"")
        if not os.path.isabs(path):
            base = root if os.path.exists(os.path.join(root, path)) else folder
            path = os.path.join(base, path)
        if not os.path.isfile(path):
            raise DeckError(f"included file {path} not found")
        with open(path) as handle:
            body = handle.read()
        body = inline_includes(body, os.path.dirname(path), root, defined)
        lines.append(strip_subckts(body, defined).rstrip("\n"))
    return "\n".join(lines).replace("$ROOT", root) + "\n"


def bench_deck(header, netlist, root, deck, extra=""):
    """A bench deck on signoff's cells at this corner, with extra subcircuits after them."""
    with open(netlist) as handle:
        defined = subckt_names(handle.read())
    if not defined:
        raise DeckError(f"{netlist} defines no subcircuit")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise DeckError(f"{deck} is empty")
    title, body = lines[0], "\n".join(lines[1:])
    body = inline_includes(body, os.path.dirname(deck), root, defined | subckt_names(extra))
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def run_ngspice(deck, folder, name):
    """Run a deck in batch mode in its folder, and return the log."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise DeckError(f"ngspice failed on {name}.sp, see {name}.log")
    return log
