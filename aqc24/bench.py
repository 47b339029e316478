"""Command benches of the whole circuit: sparam, noise and tone.

Each one searches the trim code at 27 C and 2.5 V, then measures at the corner's own supply and
temperature. Figures go to stdout as `name = value`; everything else goes to stderr.
"""

import argparse
import os
import pathlib
import sys

import numpy

from . import ngspice, noise, sparams, tone, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "aqc24.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"

SEARCH_TEMP = 27.0
SEARCH_VDD = 2.5
CENTRE = 24.125e9
BAND = (24.0e9, 24.125e9, 24.25e9)
# the code chosen at 27 C and 2.5 V is also held at the range's other ends, whatever the corner
HELD_POINTS = {"cold_low": (-20.0, 2.375), "cold_high": (-20.0, 2.625), "hot_low": (85.0, 2.375),
               "hot_high": (85.0, 2.625)}
PORTS = sparams.PORTS

TX_DBM = -6.0
ECHO_DBM = -40.0
IREF_DC = 100e-6
TONE_SAMPLES = 32
NODE_A = "xdut.na"

# collector and emitter net of every HBT, as in benches/dcop.sp; the core's are its port nets,
# which survive extraction
HBT_NETS = {
    "q1": ("xdut.c1", "xdut.e1"),
    "q2": ("xdut.na", "xdut.e2"),
    "q3": ("xdut.nb", "xdut.e3"),
    "q4": ("xdut.x4", "xdut.e4"),
    "q5": ("xdut.x5", "xdut.e5"),
    "q6": ("xdut.c6", "xdut.x4"),
    "q7": ("xdut.c7", "xdut.x5"),
    "qref": ("xdut.xbias.xbody.ref_collector", "xdut.xbias.xbody.ref_emitter"),
    "qhelper": ("xdut.xbias.xbody.helper_collector", "xdut.xbias.xbody.helper_emitter"),
    "qcopy": ("xdut.xbias.xbody.copy_collector", "xdut.xbias.xbody.copy_emitter"),
    "qrepdiv": ("xdut.xbias.xbody.repdiv_collector", "xdut.xbias.xbody.repdiv_emitter"),
    "qfollowdiv": ("xdut.xbias.xbody.followdiv_collector", "xdut.vbdiv"),
    "qrepcomb": ("xdut.xbias.xbody.repcomb_collector", "xdut.xbias.xbody.repcomb_emitter"),
    "qfollowcomb": ("xdut.xbias.xbody.followcomb_collector", "xdut.vbcomb"),
    "qcasd": ("xdut.vbcasd", "xdut.xbias.xbody.tapd"),
    "qcasc": ("xdut.vbcasc", "xdut.xbias.xbody.tapc"),
    "qptatd": ("xdut.xbias.xbody.ptat_diode", "xdut.xbias.xbody.ptat_sil"),
    "qptato": ("xdut.xbias.xbody.ptat_collector", "xdut.xbias.xbody.ptat_ppd"),
}


class Setting:
    """Where the bench runs and at what, from signoff's environment.

    The TX level (tx_dbm), the reference current (iref_dc) and the coils' spread (coil_spread) can
    be set by `signoff sim ... --at NAME=VALUE`. The fixture and spice/coil.spice give their own
    defaults after signoff's header, and the later .param wins, so the values are written again
    after the circuit (circuit_params).
    """

    def __init__(self, environment=os.environ):
        try:
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"aqc24.bench: {missing} is not set; run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.exists():
                raise SystemExit(f"aqc24.bench: {path} is missing")
        try:
            self.tx_dbm = float(environment.get("SIGNOFF_TX_DBM", TX_DBM))
            self.iref_dc = ngspice.number(environment.get("SIGNOFF_IREF_DC", IREF_DC))
            self.coil_spread = float(environment.get("SIGNOFF_COIL_SPREAD", 0))
        except ValueError as error:
            raise SystemExit(f"aqc24.bench: {error}") from None
        if self.iref_dc <= 0 or self.coil_spread < 0:
            raise SystemExit("aqc24.bench: iref_dc must be above 0 and coil_spread at least 0")

    def circuit_params(self):
        return [("iref_dc", f"{self.iref_dc:.6g}"), ("coil_spread", f"{self.coil_spread:.6g}")]


def circuit(setting, title, params=(), top=TOP):
    return "\n".join([f"* aqc24 {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                      f'.include "{top}"', f'.include "{FIXTURE}"',
                      *(f".param {name}={value}" for name, value in [*setting.circuit_params(), *params])])


def conditions(temp, vdd, code):
    """Control lines that set temperature, supply and trim code for the next analyses."""
    lines = [f"option temp={temp:g}", f"alter vsupply dc = {vdd:g}"]
    lines += [f"alter vtrim{bit} dc = {vdd * level:g}" for bit, level in enumerate(trim.bits(code))]
    return lines


def drive(port):
    return sparams.drive(port)


def port_table(path, rows):
    _, values = ngspice.read_table(path, [f"v({port})" for port in PORTS], rows=rows)
    return [values[f"v({port})"] for port in PORTS]


def search(setting, build=circuit):
    """The code of least S31 at 24.125 GHz, at 27 C and 2.5 V, and S31 (dB) of every code."""
    lines = sparams.isolation_drive()
    for code in trim.CODES:
        lines += conditions(SEARCH_TEMP, SEARCH_VDD, code)
        lines += [f"ac lin 1 {CENTRE:g} {CENTRE:g}", f"wrdata search{code}.txt v(tx) v(ant) v(rx)"]
    ngspice.run(build(setting, "trim search") + "\n" + ngspice.control(lines) + "\n.end", setting.folder, "search")
    found = {code: float(sparams.db(isolation_at(setting.folder / f"search{code}.txt"))) for code in trim.CODES}
    code = trim.best_code(found)
    print(f"trim search: code {code}, " + ", ".join(f"{key}: {value:.2f} dB" for key, value in found.items()), file=sys.stderr)
    return code, found


def isolation_at(path):
    """S31 from a one-point table written under sparams.isolation_drive."""
    return sparams.isolation(port_table(path, 1))[0]


def repeat(code):
    """Control lines that repeat the chosen code at the search's conditions."""
    return sparams.isolation_drive() + conditions(SEARCH_TEMP, SEARCH_VDD, code) + [
        f"ac lin 1 {CENTRE:g} {CENTRE:g}", "wrdata repeat.txt v(tx) v(ant) v(rx)"]


def check_repeat(setting, searched):
    repeated = float(sparams.db(isolation_at(setting.folder / "repeat.txt")))
    trim.check_repeat(searched, repeated)


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.8g}")


def measure_sparam(setting, build=circuit):
    code, found = search(setting, build)
    searched, next_code = found[code], trim.neighbour(found, code)
    lines = repeat(code) + conditions(setting.temp, setting.vdd, code)
    for port in PORTS:
        lines += drive(port)
        lines += [f"ac lin 3 {BAND[0]:g} {BAND[-1]:g}", f"wrdata band_{port}.txt v(tx) v(ant) v(rx)",
                  "ac dec 20 10meg 60g", f"wrdata wide_{port}.txt v(tx) v(ant) v(rx)"]

    # the code beside, for a part whose balance falls between the two
    lines += sparams.isolation_drive() + conditions(setting.temp, setting.vdd, next_code) + [
        f"ac lin 1 {CENTRE:g} {CENTRE:g}", "wrdata next.txt v(tx) v(ant) v(rx)"]

    # the chosen code held at the process's other supplies and temperatures
    for point, (temp, vdd) in HELD_POINTS.items():
        lines += conditions(temp, vdd, code) + [f"ac lin 1 {CENTRE:g} {CENTRE:g}", f"wrdata held_{point}.txt v(tx) v(ant) v(rx)"]
    ngspice.run(build(setting, "S-parameters") + "\n" + ngspice.control(lines) + "\n.end", setting.folder, "sparam")
    check_repeat(setting, searched)

    band = sparams.from_drives([port_table(setting.folder / f"band_{port}.txt", 3) for port in PORTS])
    wide = sparams.from_drives([port_table(setting.folder / f"wide_{port}.txt", None) for port in PORTS])
    chosen = sparams.s31(band)[BAND.index(CENTRE)]
    beside = isolation_at(setting.folder / "next.txt")
    held = {f"s31_held_{point}_db": float(sparams.db(isolation_at(setting.folder / f"held_{point}.txt")))
            for point in HELD_POINTS}
    print_figures({"code": code, **sparams.figures(band, wide, BAND.index(CENTRE)), "next_code": next_code,
                   "s31_next_db": float(sparams.db(beside)), "s31_half_step_db": trim.half_step_db(chosen, beside),
                   **held, "s31_held_db": trim.worst(list(held.values()))})


def noise_run(setting, code, searched, name, points, start, stop, build=circuit):
    """.noise of RX against the antenna's source at the chosen code, from start to stop, read back from NAME.raw.

    The spectra must be there at every point, so a cut run fails.
    """
    params = [("t0_offset", f"{noise.source_offset(setting.temp):.6g}"), ("rx_noisy", 0)]
    lines = repeat(code) + drive(None) + conditions(setting.temp, setting.vdd, code) + [
        "set filetype=ascii", f"noise v(rx) vant lin {points} {start:g} {stop:g} 1", "setplot noise1",
        f"write {name}.raw"]
    ngspice.run(build(setting, name, params) + "\n" + ngspice.control(lines) + "\n.end", setting.folder, name)
    check_repeat(setting, searched)
    columns = ngspice.read_raw(setting.folder / f"{name}.raw")
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise ngspice.SimulationError(f"the {name} run wrote no {needed}")
    if len(columns["frequency"]) != points:
        raise ngspice.SimulationError(f"the {name} run did not cover its {points} points")
    return columns


def device_noise(columns):
    """Each device's output noise density from a noise run's vectors, without the parts listed beside it."""
    return noise.device_totals({name[len("onoise_"):]: values for name, values in columns.items()
                                if name.startswith("onoise_") and name != "onoise_spectrum"})


def measure_noise(setting):
    code, found = search(setting)
    columns = noise_run(setting, code, found[code], "noise", len(BAND), BAND[0], BAND[-1])
    figure = noise.figure_db(columns["inoise_spectrum"])
    devices = device_noise(columns)
    middle = BAND.index(CENTRE)
    rbal_devices = ngspice.subckt_instances(setting.netlist, "core", ("rb", "xrbal"))
    rbal = noise.share({name: values[middle] for name, values in devices.items()}, columns["onoise_spectrum"][middle],
                       tuple(f".xcore.{instance}." for instance in rbal_devices))
    print_figures({"code": code, "nf_max_db": trim.worst(figure), "nf_centre_db": figure[middle], "rbal_noise_pct": 100 * rbal})


SWEEP = (20e9, 28e9, 81)


def measure_sweep(setting):
    """S-parameters and NF from 20 to 28 GHz at the chosen code, for the datasheet's curves."""
    code, found = search(setting)
    searched = found[code]
    lines = repeat(code) + conditions(setting.temp, setting.vdd, code)
    for port in PORTS:
        lines += drive(port) + [f"ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}", f"wrdata sweep_{port}.txt v(tx) v(ant) v(rx)"]
    ngspice.run(circuit(setting, "sweep") + "\n" + ngspice.control(lines) + "\n.end", setting.folder, "sweep")
    check_repeat(setting, searched)
    columns = noise_run(setting, code, searched, "sweep_noise", SWEEP[2], SWEEP[0], SWEEP[1])
    matrix = sparams.from_drives([port_table(setting.folder / f"sweep_{port}.txt", SWEEP[2]) for port in PORTS])
    figure = noise.figure_db(columns["inoise_spectrum"])
    band = numpy.abs(numpy.linspace(*SWEEP) - CENTRE) <= 125e6 + 1
    print_figures({"code": code, "s31_band_max_db": trim.worst(sparams.db(matrix[band, 2, 0])),
                   "nf_band_max_db": trim.worst(figure[band])})


def transient(setting, code, searched, name, params, stop, step, probes, build=circuit):
    lines = repeat(code) + conditions(setting.temp, setting.vdd, code)
    lines += [f"save {' '.join(probes)}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"linearize {' '.join(probes)}", f"wrdata {name}.txt {' '.join(probes)}"]
    ngspice.run(build(setting, name, params) + "\n" + ngspice.control(lines) + "\n.end", setting.folder, name)
    check_repeat(setting, searched)
    time, values = ngspice.read_table(setting.folder / f"{name}.txt", probes, complex_values=False)
    return time, values


def settled(time, current, start, stop):
    """The supply current's mean over the window against the same length just before it."""
    length = stop - start
    now = current[(time >= start) & (time < stop)].mean()
    before = current[(time >= start - length) & (time < start)].mean()
    if abs(now - before) > 0.005 * abs(now):
        raise ngspice.SimulationError(f"the supply current moved from {-before * 1e3:.3f} mA to {-now * 1e3:.3f} mA "
                                      "between the last two windows, so it has not settled")


def measure_tone(setting, build=circuit, pairs=HBT_NETS, q1_current=None):
    """The tone and echo transients at the chosen code.

    pairs and q1_current name the nets and the current probed for peak Vce and the conduction
    angle; by default every HBT of the circuit and Q1's collector as the netlist names it.
    """
    code, found = search(setting, build)
    searched = found[code]
    settle = 10e-9

    # TX tone alone, last 100 cycles
    nets = list(dict.fromkeys(["ant", "rx", "iref", NODE_A, *(net for pair in pairs.values() for net in pair)]))
    if q1_current is None:
        q1_current = f"@q.xdut.xcore.{ngspice.instance_path(setting.netlist, 'core', 'xdiv.xq1')}.qnpn13g2[ic]"
    probes = [*(f"v({net})" for net in nets), "i(vsupply)", q1_current]
    cycles = 100
    window = cycles / CENTRE
    step = window / (cycles * TONE_SAMPLES)
    stop = settle + window
    stop = round(stop / step) * step
    params = [("tx_peak", f"{tone.source_peak(setting.tx_dbm):.6g}")]
    time, values = transient(setting, code, searched, "tone", params, stop, step, probes, build)
    start = stop - window
    settled(time, values["i(vsupply)"], start, stop)
    inside = tone.window(time, CENTRE, start, stop)
    antenna = tone.amplitude(time, values["v(ant)"], CENTRE, start, stop)
    leak = tone.amplitude(time, values["v(rx)"], CENTRE, start, stop)
    node = tone.amplitude(time, values[f"v({NODE_A})"], CENTRE, start, stop)
    conduction = tone.conduction_degrees(time, values[q1_current], CENTRE, start, stop)
    supply = -1e3 * values["i(vsupply)"][inside].mean()
    iref_pin = values["v(iref)"][inside].mean()
    peaks = tone.peak_differences({net: values[f"v({net})"][inside] for net in nets}, pairs)

    # echo under the tone, 8 ns window (193 and 192 cycles)
    probes = ["v(rx)", "i(vsupply)"]
    window = 8e-9
    step = window / 6400
    stop = settle + window
    params += [("echo_peak", f"{tone.source_peak(ECHO_DBM):.6g}")]
    time, values = transient(setting, code, searched, "echo", params, stop, step, probes, build)
    start = stop - window
    settled(time, values["i(vsupply)"], start, stop)
    echo = tone.amplitude(time, values["v(rx)"], 24.0e9, start, stop)

    print_figures({"code": code, "ant_dbm": tone.dbm(antenna), "tx_isolation_db": tone.isolation_db(setting.tx_dbm, leak),
                   "echo_gain_db": tone.echo_gain_db(ECHO_DBM, echo), "conduction_deg": conduction,
                   "node_swing_v": abs(node), "supply_tone_ma": supply, "v_iref_v": iref_pin,
                   "vce_peak_v": trim.worst(peaks.values()), **{f"vce_peak_{name}": value for name, value in peaks.items()}})


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m aqc24.bench")
    parser.add_argument("bench", choices=["sparam", "noise", "tone", "sweep", "model", "model_loadpull",
                                          "model_two_tone", "model_residual"])
    bench = parser.parse_args(arguments).bench
    setting = Setting()
    from . import model_bench, records
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        {"sparam": measure_sparam, "noise": measure_noise, "tone": measure_tone, "sweep": measure_sweep,
         "model": model_bench.measure_model, "model_loadpull": records.measure_loadpull,
         "model_two_tone": records.measure_two_tone,
         "model_residual": lambda setting: records.measure_residual(setting, seed)}[bench](setting)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"aqc24.bench {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
