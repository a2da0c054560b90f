# ==============================================================================
# netlist.py : reads and checks the xschem netlists
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = ROOT / "xschem"
KIT_PREFIX = "sky130_fd_pr__"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Netlist:
    path: Path
    subcircuits: dict = field(default_factory=dict)    # name: (ports, [Instance])
    top: list = field(default_factory=list)            # instances outside any subcircuit
    options: list = field(default_factory=list)
    includes: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("netlist: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def file_lines(path):
    """The logical lines of a netlist file after its title line; a missing,
    unreadable or binary file, or one that opens with a continuation, stops."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text") from None
    try:
        return logical_lines(text.partition("\n")[2])
    except NetlistError:
        raise NetlistError(f"{path} opens with a continuation line") from None


def instance(line):
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"netlist: cannot read the instance {line!r}")
    return Instance(words[0], positional[:-1], positional[-1], params)


def read(path):
    """The subcircuits, top-level instances, options and includes of a netlist
    file; a missing file or an unreadable line stops."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"netlist: cannot read {path}: {error.strerror}") from None
    return parse(text, path)


def parse(text, path):
    """The same from text whose first line is a title."""
    netlist = Netlist(Path(path))
    lines = logical_lines(text.split("\n", 1)[1] if "\n" in text else "")
    current = None
    control = False
    for line in lines:
        word = line.split()[0].lower()
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
        elif word == ".subckt":
            words = line.split()
            if len(words) < 2 or current is not None:
                raise NetlistError(f"netlist: {path} opens a subcircuit at {line!r}")
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1]
            netlist.subcircuits[current] = (ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"netlist: {path} closes no subcircuit at {line!r}")
            current = None
        elif word == ".option" or word == ".options":
            netlist.options += line.split()[1:]
        elif word == ".include":
            netlist.includes.append(line.split(None, 1)[1].strip().strip("\"'"))
        elif word[0] == "x":
            item = instance(line)
            (netlist.subcircuits[current][1] if current else netlist.top).append(item)
        elif word[0] in "rcvibelmkdq" or word in (".param", ".end", ".temp", ".lib", ".save"):
            continue
        else:
            raise NetlistError(f"netlist: {path} has a line that is not read: {line!r}")
    if current is not None:
        raise NetlistError(f"netlist: {path} leaves {current} open")
    return netlist


def check(path):
    """Faults of a netlist: a subcircuit that is neither defined, included nor
    the kit's, an nf= device without wnflag, and any res_xhigh_po."""
    netlist = read(path)
    defined = set(netlist.subcircuits)
    for include in netlist.includes:
        defined |= set(read(Path(path).parent / include).subcircuits)
    faults = []
    everything = netlist.top + [i for _, items in netlist.subcircuits.values() for i in items]
    for item in everything:
        if item.cell not in defined and not item.cell.startswith(KIT_PREFIX):
            faults.append(f"{item.name} uses {item.cell}, which is not defined")
        if "xhigh_po" in item.cell:
            faults.append(f"{item.name} is a {item.cell}")
    for line in logical_lines(Path(path).read_text().partition("\n")[2]):
        if "xhigh_po" in line and not line.lower().startswith("x"):
            faults.append(f"a res_xhigh_po is named in {line!r}")
    wnflag = any(o.lower().replace(" ", "") == "wnflag=1" for o in netlist.options)
    if netlist.top and not wnflag and any("nf" in i.params for i in everything):
        faults.append("devices carry nf= and the deck does not set wnflag=1")
    return faults


def devices(netlist, cell, prefix=""):
    """Kit devices under a subcircuit, flattened, as (path, Instance)."""
    if cell not in netlist.subcircuits:
        raise NetlistError(f"netlist: {netlist.path} has no subcircuit {cell}")
    found = []
    for item in netlist.subcircuits[cell][1]:
        if item.cell in netlist.subcircuits:
            found += devices(netlist, item.cell, f"{prefix}{item.name}.")
        else:
            found.append((prefix + item.name, item))
    return found


def number(text):
    if not NUMBER.match(text):
        raise NetlistError(f"netlist: {text!r} is not a number")
    return float(text)


# ------------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------------

def xschem_run(schematic, folder, options):
    """xschem in batch mode on one schematic with the kit's rcfile, a HOME
    of its own in folder and the project's symbols; its log goes to folder."""
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem"
    if not (kit / "xschemrc").is_file():
        raise NetlistError(f"netlist: {kit} holds no xschemrc")
    if shutil.which("xschem") is None:
        raise NetlistError("netlist: xschem is not on PATH")
    if not schematic.is_file():
        raise NetlistError(f"netlist: {schematic} is missing")
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(SYMBOLS))
    command = ["xschem", "--rcfile", str(kit / "xschemrc"), *options, "-q", "--no_x",
               str(schematic)]
    result = subprocess.run(command, cwd=schematic.parent, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / f"{schematic.stem}.log").write_text(result.stdout + result.stderr)
    return result


def write(schematic, folder, subcircuit):
    """Netlist one schematic with xschem in batch mode into folder. A symbol
    that xschem cannot find only leaves a comment in the netlist, so that
    comment is an error here."""
    folder = Path(folder).resolve()
    output = folder / f"{Path(schematic).stem}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    if output.exists():
        output.unlink()
    result = xschem_run(schematic, folder,
                        ["--tcl", f"set top_is_subckt {1 if subcircuit else 0}",
                         "-n", "-s", "-o", str(folder), "--netlist_filename", output.name])
    if result.returncode != 0 or not output.is_file():
        raise NetlistError(f"netlist: xschem stopped with {result.returncode} on {schematic}\n"
                           f"{(result.stdout + result.stderr)[-2000:]}")
    missing = [line for line in output.read_text().splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"netlist: {output}: {missing[0].strip('* ')}")
    return output


def picture(schematic, output):
    """An SVG picture of one schematic, written by xschem in batch mode.
    xschem draws a symbol that it cannot find as an empty box and says
    nothing, so the schematic is netlisted first and a missing symbol stops
    there."""
    output = Path(output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    if output.exists():
        output.unlink()
    with tempfile.TemporaryDirectory() as folder:
        write(schematic, folder, True)
        result = xschem_run(schematic, folder, ["--svg", "--plotfile", str(output)])
        log = result.stdout + result.stderr
    if result.returncode != 0 or not output.is_file() or output.stat().st_size == 0:
        raise NetlistError(f"netlist: xschem wrote no picture of {schematic} "
                           f"(exit {result.returncode})\n{log[-2000:]}")
    return output


def main(argv):
    """Netlist every schematic given into the folder given and check each;
    with --svg, draw one schematic into the file given."""
    if argv[:1] == ["--svg"]:
        if len(argv) != 3:
            print("usage: python -m analysis.netlist --svg OUTPUT.svg SCHEMATIC", file=sys.stderr)
            return 2
        try:
            print(f"written: {picture(argv[2], argv[1])}")
        except NetlistError as error:
            print(error)
            return 1
        return 0
    if len(argv) < 2:
        print("usage: python -m analysis.netlist FOLDER SCHEMATIC ...", file=sys.stderr)
        return 2
    folder, schematics = Path(argv[0]), argv[1:]
    status = 0
    for schematic in schematics:
        try:
            path = write(schematic, folder, not Path(schematic).stem.startswith("tb_"))
            faults = check(path)
        except NetlistError as error:
            print(error)
            status = 1
            continue
        for fault in faults:
            print(f"{path}: {fault}")
        if faults:
            status = 1
        else:
            print(f"written: {path}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
