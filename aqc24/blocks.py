"""Block admittances from runs of the whole circuit with its blocks cut apart by 0 V sources."""

import numpy

from . import ngspice

# Each cut moves one pin of the top level onto a net of its own, behind a 0 V source whose AC value
# drives that pin against the rest of the circuit. A pin is (net, instance); no instance means the
# port of the top level itself, so that everything inside stands on the block's side.
CUTS = {
    "tx": ("tx", None),
    "divider_a": ("na", "xcore"),
    "divider_b": ("nb", "xcore"),
    "combiner_a": ("na", "xcombiner"),
    "combiner_b": ("nb", "xcombiner"),
    "rx": ("rx", None),
    "ant": ("ant", None),
    "lnet_a": ("na", "xlneta"),
    "lnet_rb": ("rb", "xlnetb"),
    "lnet_b": ("nb", "xlnetb"),
}

# the blocks of the model, each by its cuts in port order
BLOCKS = {
    "divider": ("tx", "divider_a", "divider_b"),
    "combiner": ("combiner_a", "combiner_b", "rx"),
    "lnet_a": ("ant", "lnet_a"),
    "lnet_b": ("lnet_rb", "lnet_b"),
}

JUMP_TOLERANCE = 1e-6
LEAK_LIMIT = 0.1


def cut_net(label):
    return f"{CUTS[label][0]}_{label}"


def source(label):
    return f"vcut_{label}"


def cut_subckt(netlist_lines, subckt, name):
    """The subcircuit `subckt` of a netlist renamed `name`, with every pin of CUTS behind its source.

    netlist_lines are the words of the subcircuit's body (ngspice.subckt_lines); the header line is
    rebuilt from ports. A pin that is missing, or a net that an instance holds twice, fails.
    """
    header, body = netlist_lines[0], netlist_lines[1:]
    if header[0].lower() != ".subckt" or header[1].lower() != subckt.lower():
        raise ngspice.SimulationError(f"the first line is not .subckt {subckt}")
    ports = [word.lower() for word in header[2:] if "=" not in word]
    body = [list(words) for words in body]
    sources = []
    for label, (net, instance) in CUTS.items():
        moved = cut_net(label)
        if instance is None:
            if net not in ports:
                raise ngspice.SimulationError(f"{subckt} has no port {net}")
            hits = [(row, column) for row, words in enumerate(body) for column, word in enumerate(words[1:], 1)
                    if word.lower() == net and "=" not in word]
            if not hits:
                raise ngspice.SimulationError(f"nothing in {subckt} sits on {net}")
        else:
            rows = [row for row, words in enumerate(body) if words[0].lower() == instance]
            if len(rows) != 1:
                raise ngspice.SimulationError(f"{subckt} has {len(rows)} instances named {instance}")
            words = body[rows[0]]
            hits = [(rows[0], column) for column, word in enumerate(words[1:], 1) if word.lower() == net]
            if len(hits) != 1:
                raise ngspice.SimulationError(f"{instance} has {len(hits)} pins on {net}, not one")
        for row, column in hits:
            body[row][column] = moved
        sources.append(f"{source(label)} {moved} {net} dc 0 ac 0")
    lines = [" ".join([".subckt", name, *header[2:]])]
    lines += [" ".join(words) for words in body] + ["* cuts"] + sources + ["* injections"] + injection_sources()
    lines += [f".ends {name}"]
    return "\n".join(lines)


def far_net(label, prefix):
    """The net on the far side of a cut. A port's is the fixture's net of the same name."""
    net, instance = CUTS[label]
    return net if instance is None else f"{prefix}.{net}"


def probes(prefix):
    """The vectors that one cut run writes: each cut's pin and far voltage and its source current."""
    names = []
    for label in CUTS:
        names += [f"v({prefix}.{cut_net(label)})", f"v({far_net(label, prefix)})", f"i(v.{prefix}.{source(label)})"]
    return names


def read_run(values, prefix):
    """One run's table as {label: (pin voltage, far voltage, current into the pin's block)}."""
    found = {}
    for label in CUTS:
        pin = complex(values[f"v({prefix}.{cut_net(label)})"][0])
        far = complex(values[f"v({far_net(label, prefix)})"][0])
        # the source's current runs from the pin through it, out of the block
        current = -complex(values[f"i(v.{prefix}.{source(label)})"][0])
        found[label] = (pin, far, current)
    return found


def check_drive(run, driven):
    """The driven cut must show a 1 V jump and every other cut none, so that a run stored under the wrong name fails."""
    for label, (pin, far, _) in run.items():
        jump = pin - far
        expected = 1.0 if label == driven else 0.0
        if abs(jump - expected) > JUMP_TOLERANCE:
            raise ValueError(f"the run of cut {driven} has a jump of {abs(jump):.3g} V at cut {label}, not {expected:g} V")


def admittance(voltages, currents):
    """Y of an N-port from N runs: voltages[k][i] and currents[k][i] are port i's in run k.

    The runs must be independent drives; a singular set fails.
    """
    voltages = numpy.asarray(voltages, dtype=complex).T
    currents = numpy.asarray(currents, dtype=complex).T
    if voltages.ndim != 2 or voltages.shape[0] != voltages.shape[1] or currents.shape != voltages.shape:
        raise ValueError(f"an N-port needs N runs of N voltages and currents, not {voltages.shape} and {currents.shape}")
    if not numpy.all(numpy.isfinite(voltages)) or not numpy.all(numpy.isfinite(currents)):
        raise ValueError("a port voltage or current is not finite")
    if numpy.linalg.cond(voltages) > 1e9:
        raise ValueError("the runs do not drive the ports independently")
    return currents @ numpy.linalg.inv(voltages)


def block_admittances(runs):
    """Y of every block, from the runs of all cuts ({label: run}), each solved from its own cuts' runs."""
    missing = [label for label in CUTS if label not in runs]
    if missing:
        raise ValueError(f"no run of cuts {missing}")
    for label, run in runs.items():
        check_drive(run, label)
    found = {}
    for block, ports in BLOCKS.items():
        voltages = [[runs[driven][port][0] for port in ports] for driven in ports]
        currents = [[runs[driven][port][2] for port in ports] for driven in ports]
        found[block] = admittance(voltages, currents)
    if (share := leak(runs, found)) > LEAK_LIMIT:
        raise ValueError(f"a block's admittance misses {100 * share:.1f} % of the currents of another cut's run")
    return found


def leak(runs, admittances):
    """The largest pin current, in any run, that a block's admittance does not give, over the block's largest current.

    What the cuts leave out (the supply and bias lines that every block shares) shows up here; a
    run stored under the wrong name or a block cut wrongly shows up as a large share.
    """
    worst = 0.0
    for block, ports in BLOCKS.items():
        errors, scale = [], 1e-15
        for run in runs.values():
            volts = numpy.array([run[port][0] for port in ports])
            amps = numpy.array([run[port][2] for port in ports])
            errors.append(numpy.abs(admittances[block] @ volts - amps).max())
            scale = max(scale, numpy.abs(amps).max())
        worst = max(worst, float(max(errors) / scale))
    return worst


def one_port(runs, label):
    """Admittance of the far side of a cut, from the run that drives it."""
    _, far, current = runs[label][label]
    if abs(far) == 0:
        raise ValueError(f"the far side of cut {label} does not move")
    return -current / far


# the nodes at which a current is injected, each in a run of its own, for the whole circuit's admittance
NODES = ("tx", "na", "nb", "rx", "ant", "rb")
PORT_NODES = ("tx", "ant", "rx")
UNPLACED_LIMIT = 0.01


def injection(node):
    return f"iinject_{node}"


def injection_sources():
    return [f"{injection(node)} 0 {node} dc 0 ac 0" for node in NODES]


def node_probes(prefix):
    """Each node's voltage; the ports' are the fixture's nets of the same name."""
    return [f"v({node})" if node in PORT_NODES else f"v({prefix}.{node})" for node in NODES]


def nodal_admittance(voltages, port_ohms=50.0):
    """The circuit's admittance at NODES, without the ports' terminations, from one run a node.

    voltages[k][i] is node i's voltage while 1 A goes into node k.
    """
    impedance = numpy.asarray(voltages, dtype=complex).T
    if impedance.shape != (len(NODES), len(NODES)) or not numpy.all(numpy.isfinite(impedance)):
        raise ValueError(f"the injections give a {impedance.shape} table, not one run a node")
    total = numpy.linalg.inv(impedance)
    for node in PORT_NODES:
        total[NODES.index(node), NODES.index(node)] -= 1 / port_ohms
    return total


PINS = {"divider": ("tx", "na", "nb"), "combiner": ("na", "nb", "rx"), "lnet_a": ("ant", "na"), "lnet_b": ("rb", "nb")}


def reconcile(admittances, rbal_admittance, total):
    """Blocks whose sum is the whole circuit's admittance at NODES.

    An entry that one block alone holds is taken from the total, which no path outside the cuts
    (supply, bias lines, the core's own coupling) can miss. The shared NA and NB admittance is
    split as the cut runs found it, and what the cut runs missed there goes to the combiner's input.
    rbal keeps its cut-run value and the dummy network's outer shunt takes the rest of its node.
    Entries of the total that no block holds must be negligible.
    """
    index = {node: NODES.index(node) for node in NODES}
    found = {name: numpy.array(matrix, dtype=complex) for name, matrix in admittances.items()}
    holders = numpy.zeros(total.shape, dtype=bool)
    for block, pins in PINS.items():
        place = [index[pin] for pin in pins]
        holders[numpy.ix_(place, place)] = True
        for row, first in enumerate(pins):
            for column, second in enumerate(pins):
                # NA and NB themselves stay as the cut runs split them
                if not {first, second} <= {"na", "nb"}:
                    found[block][row, column] = total[index[first], index[second]]
    found["lnet_b"][0, 0] -= rbal_admittance
    nodes = [index["na"], index["nb"]]
    rest = total[numpy.ix_(nodes, nodes)] - found["divider"][1:, 1:]
    rest[0, 0] -= found["lnet_a"][1, 1]
    rest[1, 1] -= found["lnet_b"][1, 1]
    found["combiner"][:2, :2] = rest
    outside = numpy.abs(numpy.where(holders, 0, total)).max()
    if outside > UNPLACED_LIMIT * numpy.abs(total).max():
        raise ValueError(f"the circuit couples nodes that no block joins ({1e3 * outside:.3g} mS)")
    return found
