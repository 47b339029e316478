"""Block admittances from runs of the whole circuit with every block cut apart at each of its pins,
and the network that the blocks make on the model's six nodes."""

import numpy

from . import ngspice

GROUND = ("0", "gnd")

# the model's nodes, its blocks by the nodes that each joins, and the model block of every pin on a node
NODES = ("tx", "na", "nb", "rx", "ant", "rb")
PORT_NODES = ("tx", "ant", "rx")
MODEL_PINS = {"divider": ("tx", "na", "nb"), "combiner": ("na", "nb", "rx"), "lnet_a": ("ant", "na"),
              "lnet_b": ("rb", "nb"), "rbal": ("rb",)}
OWNERS = {
    ("xdivider", "tx"): "divider", ("xdivider", "na"): "divider", ("xdivider", "nb"): "divider",
    ("xbleedtx", "tx"): "divider",
    ("xcore", "na"): "divider", ("xcore", "nb"): "divider", ("xcore", "rb"): "rbal",
    ("xcombiner", "na"): "combiner", ("xcombiner", "nb"): "combiner", ("xcombiner", "rx"): "combiner",
    ("xlneta", "ant"): "lnet_a", ("xlneta", "na"): "lnet_a", ("xbleedant", "ant"): "lnet_a",
    ("xlnetb", "rb"): "lnet_b", ("xlnetb", "nb"): "lnet_b", ("xbleedrb", "rb"): "rbal",
}

# Each cascode base track reaches its MIM plate through a track coil alone, which floats, so the
# core's own runs never move the two pins together. A current into the plate's net does.
INJECTED = ("vbcmim", "vbcascmim")

# 6.6 micro-ohm at 24 GHz
HOLD = 1e-6

PORT_OHMS = 50.0
JUMP_TOLERANCE = 1e-6
LEAK_LIMIT = 1e-4
UNPLACED_LIMIT = 1e-3


def cut_net(instance, net):
    return f"{net}_{instance}"


def source(instance, net):
    return f"vcut_{instance}_{net}"


def injection(net):
    return f"iinject_{net}"


def instance_pins(words):
    """The columns of an instance line that hold its pins: every word of an X line between its name and
    its subcircuit, the two nodes of R, C and L."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [column for column, word in enumerate(words) if "=" not in word]
        return plain[1:-1]
    if kind in "rcl":
        return [1, 2]
    raise ngspice.SimulationError(f"the top level holds {words[0]}, which is neither a subcircuit nor R, C or L")


def split_subckt(netlist_lines, subckt):
    header, body = netlist_lines[0], netlist_lines[1:]
    if header[0].lower() != ".subckt" or header[1].lower() != subckt.lower():
        raise ngspice.SimulationError(f"the first line is not .subckt {subckt}")
    ports = [word.lower() for word in header[2:] if "=" not in word]
    body = [list(words) for words in body if not words[0].startswith("*")]
    names = [words[0].lower() for words in body]
    if len(set(names)) != len(names):
        raise ngspice.SimulationError(f"{subckt} names an instance twice")
    return header, ports, body


def joining(ports, body):
    """The nets that join an instance to another or to a port, ground left out, in order.

    A net that one instance alone holds is inside that instance's block.
    """
    holders = {}
    for words in body:
        for column in instance_pins(words):
            holders.setdefault(words[column].lower(), set()).add(words[0].lower())
    return [net for net, names in holders.items() if net not in GROUND and (len(names) > 1 or net in ports)]


def cut_subckt(netlist_lines, subckt, name):
    """The subcircuit `subckt` renamed `name`, with every pin of every instance on a joining net moved onto a
    net of its own behind a 0 V source, whose AC value drives that pin against its net.

    netlist_lines are the words of the subcircuit (ngspice.subckt_lines with its header). Returns the
    text and the cuts, each (instance, net), in order. An instance that holds one net on two pins has
    one cut there.
    """
    header, ports, body = split_subckt(netlist_lines, subckt)
    nets = joining(ports, body)
    cuts = []
    for words in body:
        instance = words[0].lower()
        for column in instance_pins(words):
            net = words[column].lower()
            if net in nets:
                words[column] = cut_net(instance, net)
                if (instance, net) not in cuts:
                    cuts.append((instance, net))
    sources = [f"{source(*cut)} {cut_net(*cut)} {cut[1]} dc 0 ac 0" for cut in cuts]
    injections = [f"{injection(net)} 0 {net} dc 0 ac 0" for net in INJECTED if net in nets]
    lines = [" ".join([".subckt", name, *header[2:]])]
    lines += [" ".join(words) for words in body] + ["* cuts"] + sources + ["* injections"] + injections
    return "\n".join(lines + [f".ends {name}"]), cuts


def hold(net):
    return f"chold_{net}"


def hold_subckt(netlist_lines, subckt, name, weights, frequency):
    """The subcircuit renamed, with every joining net held at AC ground through HOLD farads into a 0 V
    source, and a noiseless output net noise_out that sums the held currents, each times its complex
    weight at `frequency` (exact there only).

    With every joining net held, each device's noise leaves its own block as that block's short-circuit
    currents at its pins, which the sources read. weights maps each joining net to its weight (V per A).
    """
    header, ports, body = split_subckt(netlist_lines, subckt)
    nets = joining(ports, body)
    if sorted(weights) != sorted(nets):
        raise ValueError(f"the weights cover {sorted(weights)}, not the joining nets {sorted(nets)}")
    omega = 2 * numpy.pi * frequency
    # the imaginary parts go through a 1 pF capacitor, whose current is j w C times its voltage
    quadrature = 1e-12
    lines = [" ".join([".subckt", name, *header[2:]])] + [" ".join(words) for words in body] + ["* holds"]
    for net in nets:
        lines += [f"{hold(net)} {net} hold_{net} {HOLD:g}", f"vhold_{net} hold_{net} 0 dc 0 ac 0"]
    real = " + ".join(f"({complex(weights[net]).real:.12g})*i(vhold_{net})" for net in nets)
    imaginary = " + ".join(f"({complex(weights[net]).imag:.12g})*i(vhold_{net})" for net in nets)
    lines += ["* weighted sum", f"bnoise_re noise_re 0 v = {real}", f"bnoise_im noise_im 0 v = {imaginary}",
              f"cnoise_j noise_im noise_j {quadrature:g}", "vnoise_j noise_j 0 dc 0",
              f"bnoise_out noise_out 0 v = v(noise_re) + i(vnoise_j)/{omega * quadrature:.12g}", f".ends {name}"]
    return "\n".join(lines)


def far_net(cut, prefix, ports):
    """The net on the far side of a cut. A port's is the fixture's net of the same name."""
    net = cut[1]
    return net if net in ports else f"{prefix}.{net}"


def probes(cuts, prefix, ports):
    """The vectors that one cut run writes: each cut's pin and far voltage and its source current."""
    names = []
    for cut in cuts:
        names += [f"v({prefix}.{cut_net(*cut)})", f"v({far_net(cut, prefix, ports)})", f"i(v.{prefix}.{source(*cut)})"]
    return names


def read_run(values, cuts, prefix, ports):
    """One run's table as {cut: (pin voltage, far voltage, current into the pin's block)}."""
    found = {}
    for cut in cuts:
        pin = complex(values[f"v({prefix}.{cut_net(*cut)})"][0])
        far = complex(values[f"v({far_net(cut, prefix, ports)})"][0])
        # the source's current runs from the pin through it, out of the block
        current = -complex(values[f"i(v.{prefix}.{source(*cut)})"][0])
        found[cut] = (pin, far, current)
    return found


def check_drive(run, driven):
    """The driven cut must show a 1 V jump and every other cut none, so that a run stored under the wrong name
    fails. An injection run (driven None) has no jump at all."""
    for cut, (pin, far, _) in run.items():
        jump = pin - far
        expected = 1.0 if cut == driven else 0.0
        if abs(jump - expected) > JUMP_TOLERANCE:
            raise ValueError(f"the run of cut {driven} has a jump of {abs(jump):.3g} V at cut {cut}, not {expected:g} V")


def admittance(voltages, currents):
    """Y of an N-port from N or more runs: voltages[k][i] and currents[k][i] are port i's in run k.

    The runs must drive the ports independently; a singular set fails. More runs than ports are
    solved by least squares.
    """
    voltages = numpy.asarray(voltages, dtype=complex)
    currents = numpy.asarray(currents, dtype=complex)
    if voltages.ndim != 2 or voltages.shape[0] < voltages.shape[1] or currents.shape != voltages.shape:
        raise ValueError(f"an N-port needs N runs of N voltages and currents, not {voltages.shape} and {currents.shape}")
    if not numpy.all(numpy.isfinite(voltages)) or not numpy.all(numpy.isfinite(currents)):
        raise ValueError("a port voltage or current is not finite")
    if numpy.linalg.cond(voltages) > 1e9:
        raise ValueError("the runs do not drive the ports independently")
    return numpy.linalg.lstsq(voltages, currents, rcond=None)[0].T


def block_cuts(cuts):
    found = {}
    for cut in cuts:
        found.setdefault(cut[0], []).append(cut)
    return found


def block_admittances(runs, cuts, injected=None):
    """Each block's nets and Y on them ({instance: (nets, Y)}), solved from the runs of its own cuts and the
    injection runs alone.

    runs maps every cut to the run that drives it, injected every injected net to its run. Every
    block's Y must then give its pin currents in every other run too, which fails where a block has a
    path to the rest that no cut carries.
    """
    injected = injected or {}
    missing = [cut for cut in cuts if cut not in runs]
    if missing:
        raise ValueError(f"no run of cuts {missing}")
    for driven, run in runs.items():
        check_drive(run, driven)
    for run in injected.values():
        check_drive(run, None)
    found = {}
    for block, own in block_cuts(cuts).items():
        solving = [runs[driven] for driven in own] + list(injected.values())
        voltages = [[run[pin][0] for pin in own] for run in solving]
        currents = [[run[pin][2] for pin in own] for run in solving]
        found[block] = (tuple(net for _, net in own), admittance(voltages, currents))
    if (share := leak([*runs.values(), *injected.values()], found)) > LEAK_LIMIT:
        raise ValueError(f"a block's admittance misses {100 * share:.3g} % of its pin currents in another cut's run")
    return found


def leak(runs, admittances):
    """The largest pin current, in any of the runs, that a block's admittance does not give, over the block's
    largest current."""
    worst = 0.0
    for block, (nets, matrix) in admittances.items():
        errors, scale = [], 1e-15
        for run in runs:
            volts = numpy.array([run[(block, net)][0] for net in nets])
            amps = numpy.array([run[(block, net)][2] for net in nets])
            errors.append(numpy.abs(matrix @ volts - amps).max())
            scale = max(scale, numpy.abs(amps).max())
        worst = max(worst, float(max(errors) / scale))
    return worst


def fixture(runs, cuts, ports):
    """The admittance from each port net of the subcircuit into what lies outside it, from every run (a list).

    What leaves the blocks at a port net goes into the fixture, so each run gives one current and one
    voltage. The fixture must act as one-ports to ground: a port whose current another port moves fails.
    """
    found = {}
    for net in ports:
        if net in GROUND:
            continue
        pins = [cut for cut in cuts if cut[1] == net]
        if not pins:
            raise ValueError(f"no block sits on port {net}")
        volts = numpy.array([run[pins[0]][1] for run in runs])
        amps = numpy.array([-sum(run[pin][2] for pin in pins) for run in runs])
        value = numpy.vdot(volts, amps) / numpy.vdot(volts, volts).real
        if numpy.abs(amps - value * volts).max() > LEAK_LIMIT * max(numpy.abs(amps).max(), 1e-15):
            raise ValueError(f"the fixture at port {net} is not a one-port to ground")
        found[net] = complex(value)
    return found


def pin_admittance(admittances, cut, run):
    """One pin's own admittance from a run that drives it, the block's other entries in that pin's row kept.

    This follows a pin whose own admittance alone has changed since the block was solved (rbal's pin
    of the core at another code).
    """
    instance, net = cut
    pins, matrix = admittances[instance]
    row = matrix[pins.index(net), :]
    volts = numpy.array([run[(instance, other)][0] for other in pins])
    others = sum(value * volt for other, value, volt in zip(pins, row, volts) if other != net)
    if abs(volts[pins.index(net)]) == 0:
        raise ValueError(f"the run of cut {cut} does not move its pin")
    return complex((run[cut][2] - others) / volts[pins.index(net)])


class Network:
    """The circuit at every net, assembled from its blocks' admittances and the fixture's one-ports.

    The fixture at the three ports is left out: the model has 50 ohm ports of its own. Every other net
    is reduced onto the model's six nodes.
    """

    def __init__(self, admittances, fixture_admittances):
        self.admittances = admittances
        nets = [net for nets, _ in admittances.values() for net in nets]
        self.nets = list(dict.fromkeys([*NODES, *nets]))
        missing = [node for node in NODES if node not in nets]
        if missing:
            raise ValueError(f"no block sits on {missing}")
        index = {net: position for position, net in enumerate(self.nets)}
        self.full = numpy.zeros((len(self.nets), len(self.nets)), dtype=complex)
        for pins, matrix in admittances.values():
            place = [index[net] for net in pins]
            self.full[numpy.ix_(place, place)] += matrix
        for net, value in fixture_admittances.items():
            if net not in PORT_NODES:
                self.full[index[net], index[net]] += value
        inner = slice(len(NODES), None)
        outer = slice(0, len(NODES))
        # V(inner) = -Y_ii^-1 Y_io V(outer)
        self.spread = numpy.vstack([numpy.eye(len(NODES)),
                                    -numpy.linalg.solve(self.full[inner, inner], self.full[inner, outer])])
        self.total = self.full[outer, :] @ self.spread

    def pin_row(self, instance, net):
        """The current into one pin of a block as a row over the six nodes' voltages."""
        pins, matrix = self.admittances[instance]
        place = [self.nets.index(other) for other in pins]
        return matrix[pins.index(net), :] @ self.spread[place, :]

    def model_blocks(self):
        """The model's blocks on the six nodes, rbal's admittance, and what no block of the model holds.

        Each node's row is the sum of its pins' rows. A pin's entry goes to the pin's own model block
        where that block joins the entry's two nodes, otherwise to the first model block that does; an
        entry that no model block joins is left unplaced.
        """
        index = {node: position for position, node in enumerate(NODES)}
        found = {name: numpy.zeros((len(pins), len(pins)), dtype=complex) for name, pins in MODEL_PINS.items()}
        unplaced = numpy.zeros((len(NODES), len(NODES)), dtype=complex)
        for instance, (pins, _) in self.admittances.items():
            for net in pins:
                if net not in NODES:
                    continue
                owner = OWNERS.get((instance, net))
                if owner is None:
                    raise ValueError(f"pin {net} of {instance} belongs to no block of the model")
                for column, value in zip(NODES, self.pin_row(instance, net)):
                    holders = [name for name, joined in MODEL_PINS.items() if net in joined and column in joined]
                    target = owner if owner in holders else (holders[0] if holders else None)
                    if target is None:
                        unplaced[index[net], index[column]] += value
                    else:
                        pins_of = MODEL_PINS[target]
                        found[target][pins_of.index(net), pins_of.index(column)] += value
        if (outside := numpy.abs(unplaced).max()) > UNPLACED_LIMIT * numpy.abs(self.total).max():
            row, column = numpy.unravel_index(numpy.abs(unplaced).argmax(), unplaced.shape)
            raise ValueError(f"the circuit couples {NODES[row]} to {NODES[column]} by {1e3 * outside:.3g} mS, "
                             "which no block of the model joins")
        rbal = complex(found.pop("rbal")[0, 0])
        return found, rbal, unplaced

    def transfer(self, node, port_ohms=PORT_OHMS):
        """The voltage at one of the six nodes per ampere into each net, with the three ports on port_ohms."""
        loaded = self.full.copy()
        for port in PORT_NODES:
            loaded[self.nets.index(port), self.nets.index(port)] += 1 / port_ohms
        row = numpy.linalg.inv(loaded)[self.nets.index(node), :]
        return dict(zip(self.nets, row))
