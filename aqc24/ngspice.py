"""ngspice in batch mode, and the tables that our decks write with wrdata."""

import pathlib
import re
import subprocess

import numpy

DONE = "aqc24 deck complete"

# Lines that void a run. A failed measure is not among them, because our decks use none.
FAULT = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|could not find|singular matrix|gmin stepping failed|"
    r"source stepping failed|is not a valid .* line|warning from checkvalid|is not available",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A number as SPICE writes it (80u, 1.2meg, 4.3e-3), the unit after the scale ignored."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text), re.IGNORECASE)
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def control(lines):
    """A .control block that ends by saying the deck got to its end."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=10", *lines, f'echo "{DONE}"', ".endc"])


def run(deck, folder, name):
    """Run a deck in folder and return its log. Any sign of a failed run raises SimulationError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}")
    if fault := FAULT.search(log):
        raise SimulationError(f"{path}: {fault.group(0).strip()}")
    if DONE not in log:
        raise SimulationError(f"{path} stopped before its end")
    return log


def read_table(path, names, rows=None, complex_values=True):
    """Read a wrdata table with vector names and one scale column.

    Returns the scale and a dict of arrays, complex where complex_values. The header must name
    exactly `names` in order, every line must be whole, and where rows is given there must be that
    many lines, so that a cut or reordered table fails.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path} is empty")
    width = 2 if complex_values else 1
    expected = [name for name in names for _ in range(width)]
    header = lines[0]
    if header[1:] != expected:
        raise SimulationError(f"{path} holds {header[1:]}, not {expected}")
    body = lines[1:]
    if rows is not None and len(body) != rows:
        raise SimulationError(f"{path} has {len(body)} rows, not {rows}")
    if not body:
        raise SimulationError(f"{path} has no data")
    try:
        data = numpy.array([[float(word) for word in line] for line in body])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path} has a line of the wrong width")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    if complex_values:
        values = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    else:
        values = {name: data[:, 1 + index] for index, name in enumerate(names)}
    return scale, values


def read_raw(path):
    """Read a real ASCII raw file (set filetype=ascii, write): its vectors by name.

    The point count in the header must be met in full, so a cut file fails.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise SimulationError(f"{path} has no values")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", head))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} is complex; read_raw takes real plots")
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)", head.partition("\nVariables:\n")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise SimulationError(f"{path} lists its variables out of order")
    words = values.split()
    if len(words) != points * (count + 1):
        raise SimulationError(f"{path} holds {len(words)} numbers, not {points * (count + 1)}")
    try:
        data = numpy.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, (_, name) in enumerate(names)}


def subckt_lines(netlist, subckt, header=False):
    """The lines of one subcircuit's body, continuation lines joined, split into words.

    With header, the .subckt line comes first.
    """
    netlist = pathlib.Path(netlist)
    if not netlist.exists():
        raise SimulationError(f"{netlist} is missing")
    lines = []
    for line in netlist.read_text().splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subckt.lower()
            if inside and header:
                body.append(words)
        elif keyword.startswith(".ends"):
            if inside:
                return body
        elif inside:
            body.append(words)
    raise SimulationError(f"{netlist} has no subcircuit {subckt}")


def subckt_instances(netlist, subckt, touches):
    """Instances of a subcircuit, in lower case, with a node in touches or a node that starts with one of them and _.

    An extracted cell is flat, so its devices are found by the nets they sit on (rb, or nets that
    keep a flattened prefix such as xrbal_bit0_drain); a schematic cell keeps the instance itself.
    Capacitors are left out. A missing subcircuit or no match fails.
    """
    prefixes = tuple(f"{net}_" for net in touches)
    found = []
    for words in subckt_lines(netlist, subckt):
        keyword = words[0].lower()
        if keyword[0] in "*c":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if any(node in touches or node.startswith(prefixes) for node in nodes):
            found.append(keyword)
    if not found:
        raise SimulationError(f"{netlist} has no instance of {subckt} on {', '.join(touches)}")
    return found


def instance_path(netlist, subckt, schematic_path):
    """The path of one instance below subckt, as the netlist has it.

    signoff flattens a drawn cell and joins the levels with _ (xdiv/xq1 becomes xdiv_xq1), while
    a schematic keeps them as levels, so the probe of one device differs between the two.
    """
    names = [words[0].lower() for words in subckt_lines(netlist, subckt)]
    flat = schematic_path.replace(".", "_").lower()
    if flat in names:
        return flat
    first = schematic_path.split(".")[0].lower()
    if first in names:
        return schematic_path.lower()
    raise SimulationError(f"{netlist} has neither {flat} nor {first} in {subckt}")
