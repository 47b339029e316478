"""Writes the generated tables of README.md and doc/datasheet.rst from a sign-off run and the records."""

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from aqc24 import records

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = "signoff run signoff/aqc24.toml"

# label, the rows whose figures share the line, decimals, also in the datasheet
ROWS = [
    ("S31 at 24.125 GHz, own code", ["s31"], 1, True),
    ("S31 across 24.0 to 24.25 GHz", ["s31_band"], 1, True),
    ("S31, worst of 20 mismatch samples, each at its own code", ["s31_mismatch"], 1, True),
    ("S31 with the code held at -20 and 85 °C, each at 2.375 and 2.625 V", ["s31_held"], 1, True),
    ("S32, least across the band", ["s32"], 1, True),
    ("S32, least of 20 mismatch samples", ["s32_mismatch"], 1, True),
    ("S22, worst across the band", ["s22"], 1, True),
    ("µ, every pair, third port on 50 Ω, 10 MHz to 60 GHz", ["mu"], 3, True),
    ("µ, third port on 73 sampled reflections", ["mu_passive"], 3, False),
    ("Largest \\|S11\\|, \\|S22\\|, \\|S33\\|, 10 MHz to 60 GHz", ["s11_wide", "s22_wide", "s33_wide"], 3, False),
    ("NF, worst across the band (an estimate from .noise)", ["nf"], 1, True),
    ("Antenna power from a -6 dBm TX tone", ["tx_power"], 1, True),
    ("TX tone at RX, below the available TX power", ["tx_isolation"], 1, True),
    ("Echo gain, -40 dBm echo under the TX tone", ["duplex"], 1, True),
    ("Echo gain, least of 20 mismatch samples", ["duplex_mismatch"], 1, True),
    ("Q1 conduction angle at the TX tone", ["class_ab"], 0, False),
    ("Largest peak HBT Vce under the TX tone", ["vce_tone"], 2, False),
    ("DC power", ["pdc"], 1, True),
    ("Largest DC HBT Vce at 2.625 V", ["vce"], 2, True),
    ("Least DC HBT Vce", ["vce_min"], 2, False),
    ("Supply current overshoot, +10 % IREF step", ["bias_stability"], 2, True),
    ("Phase margin of the bias loops (Q1's and the pair's replicas, switch gate level)", ["loop_phase_margin"], 0, False),
    ("Switch Ron at the held gate level against rppd, -20 to 85 °C, 2.375 and 2.625 V, highest and lowest",
     ["ron_hold_high", "ron_hold_low"], 2, True),
    ("Supply less the held gate level", ["level_headroom"], 2, False),
    ("Trim gates more than 10 mV off the level or ground, every code", ["gate_decode"], 0, False),
    ("Least Re Z at vbcasc, vbdiv and vbcomb, 0 to 100 pH in the bypass, tracks at 20 and 40 pH, to 200 GHz",
     ["vbcasc_node", "vbdiv_node", "vbcomb_node"], 2, False),
    ("Combiner cascode base branch through its stopper, to 200 GHz", ["vbcasc_branch"], 1, False),
    ("Least Re Z at vbc, 0 to 100 pH in the bypass, track at 20 and 40 pH, to 200 GHz", ["vbc_node"], 2, False),
    ("Divider cascode base branch through its stopper, to 200 GHz", ["vbc_branch"], 1, False),
    ("Power-up, settling after a 1 µs ramp of supply and IREF", ["powerup_settling"], 1, False),
    ("Power-up, largest current error 3 µs after the ramp", ["powerup_end"], 7, False),
    ("Divider branch difference in the model, \\|gA - gB\\| over their mean", ["model_branch_balance"], 0, False),
    ("Model S31 against the transistors at the chosen code", ["model_s31"], 3, True),
]

# rows of the configuration that no line shows, with the reason
LEFT_OUT = {
    "duplex_tt": "the duplex row holds the same figure at tt and at every other corner",
}

UNITS = {"deg": "°", "ohm": " Ω", "": ""}
TYPICAL = "tt"


class Missing(Exception):
    pass


# sign-off run

def read_configuration(path):
    """The corners and the rows of a configuration, its included files followed; the locked rows marked."""
    corners, rows = [], {}

    def read(name, locked):
        file = ROOT / name
        if not file.exists():
            raise Missing(f"{file} is missing")
        text = tomllib.loads(file.read_text())
        includes = text.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included, included.endswith(".limits.toml"))
        corners.extend(corner["name"] for corner in text.get("corner", []))
        for spec in text.get("spec", []):
            rows[spec["name"]] = {**spec, "locked": locked}

    read(path, False)
    return corners, rows


def read_values(path):
    """values.csv as {row: [(value, corner, where, unit)]}."""
    path = pathlib.Path(path)
    if not path.exists():
        raise Missing(f"{path} is missing; run {RUN} first")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise Missing(f"{path} does not start with signoff's header")
    values = {}
    for line in table[1:]:
        if len(line) != 5:
            raise Missing(f"{path}: a line of {len(line)} fields: {line}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise Missing(f"{path}: {row} at {where} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise Missing(f"{path}: {row} at {where} is {text}")
        if netlist not in ("schematic", "layout"):
            raise Missing(f"{path}: {row} at {where} ran on a {netlist} netlist")
        values.setdefault(row, []).append((value, where.split()[0], where, unit))
    return values


def shown(unit):
    return UNITS.get(unit, " " + unit)


def figure(value, unit, decimals):
    return f"{value:.{decimals}f}{shown(unit)}"


def limit(spec):
    unit = shown(spec.get("unit", ""))
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    return f"≤ {spec['max']:g}{unit}" if "max" in spec else f"≥ {spec['min']:g}{unit}"


def checked(name, spec, entries, corners):
    """The row's entries, after every corner it runs at, and every sample there, is found."""
    if not entries:
        raise Missing(f"row {name} has no figure in values.csv")
    for corner in spec.get("corners", corners):
        found = {where for _, at, where, _ in entries if at == corner}
        if not found:
            raise Missing(f"row {name} has no figure at {corner}")
        if spec.get("samples") and len(found) != spec["samples"]:
            raise Missing(f"row {name} has {len(found)} samples at {corner}, not {spec['samples']}")
    return entries


def extremes(spec, entries):
    """The worst entry, or the least and the greatest where the row has two limits."""
    least = min(entries, key=lambda entry: entry[0])
    greatest = max(entries, key=lambda entry: entry[0])
    if "min" in spec and "max" in spec:
        return [least, greatest]
    return [greatest] if "max" in spec else [least]


def missed(spec, value):
    return ("max" in spec and value > spec["max"]) or ("min" in spec and value < spec["min"])


def result_rows(configuration, values, datasheet, rows=ROWS):
    corners, specs = configuration
    listed = {name for _, names, _, _ in rows for name in names}
    for name, spec in specs.items():
        if name not in listed and name not in LEFT_OUT and not spec.get("stretch"):
            raise Missing(f"row {name} of the configuration is on no line of the table; add it to ROWS")
    lines = []
    for label, names, decimals, in_datasheet in rows:
        if datasheet and not in_datasheet:
            continue
        for name in names:
            if name not in specs:
                raise Missing(f"row {name} is not in the configuration")
        rows = [(specs[name], checked(name, specs[name], values.get(name, []), corners)) for name in names]
        typical, worst, unmet = [], [], False
        for spec, entries in rows:
            unit = entries[0][3]
            at_typical = [entry for entry in entries if entry[1] == TYPICAL]
            others = sorted({entry[1] for entry in entries})
            if at_typical:
                figures = dict.fromkeys(figure(entry[0], unit, decimals) for entry in extremes(spec, at_typical))
                typical.append(" to ".join(figures))
            else:
                typical.append(f"({', '.join(others)} only)")
            if others == [TYPICAL]:
                worst.append("(typical only)")
            else:
                worst.append(" to ".join(f"{figure(entry[0], unit, decimals)} ({entry[1]})"
                                         for entry in extremes(spec, entries)))
            unmet |= any(missed(spec, entry[0]) for entry in entries)
        own = [] if all(spec["locked"] for spec, _ in rows) else ["own row" + "s" * (len(rows) > 1)]
        note = ", ".join(own + ["unmet"] * unmet)
        if note:
            label = f"{label[:-1]}, {note})" if label.endswith(")") else f"{label} ({note})"
        lines.append([label, limit(rows[0][0]), ", ".join(typical), ", ".join(worst)])
    return lines


def printed(path):
    """The figures that a command bench printed, from its run's log."""
    if not path.exists():
        raise Missing(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, found, value = line.partition(" = ")
        if found and re.fullmatch(r"\w+", name):
            figures[name] = value
    return figures


MODEL_FIGURES = ["s31_model_db", "s31_db", "s21_model_db", "s21_db", "s32_model_db", "s32_db", "nf_model_db", "nf_db"]


def model_rows(run, corners):
    """The model bench's figures at each corner of the run, from its log."""
    lines = []
    for corner in corners:
        path = run / "model" / corner / "command.log"
        fields = printed(path)
        lines.append([corner, *(f"{number(fields, name, path):.2f} dB" for name in MODEL_FIGURES)])
    return lines


# records

RECORD_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")


def read_record(path, bench, corners):
    """The command that made a record, and {corner: {name: text}} of its lines for bench, every corner required."""
    if not path.exists():
        raise Missing(f"{path} is missing")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith("# made by "):
        raise Missing(f"{path} does not name the command that made it")
    found = {}
    for line in text[1:]:
        if (match := RECORD_LINE.match(line)) and match[1] == bench:
            found[match[2]] = dict(pair.split("=", 1) for pair in match[3].split(", "))
    for corner in corners:
        if corner not in found:
            raise Missing(f"{path} has no {bench} line at {corner}")
    return text[0][len("# made by "):], found


def number(fields, name, path):
    try:
        value = float(fields[name])
    except (KeyError, ValueError):
        raise Missing(f"{path}: {name} is missing or not a number") from None
    if not math.isfinite(value):
        raise Missing(f"{path}: {name} is {fields[name]}")
    return value


def spread(fields, name, path):
    """Least, greatest and sigma of a sampled figure written as least..greatest(sigma s)."""
    text = fields.get(name, "")
    match = re.fullmatch(r"(\S+)\.\.(\S+)\(sigma (\S+)\)", text)
    try:
        values = tuple(float(part) for part in match.groups()) if match else (float(text), float(text), 0.0)
    except ValueError:
        raise Missing(f"{path}: {name} is {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise Missing(f"{path}: {name} is {text}")
    return values


def loadpull_rows(folder, corners):
    path = folder / "model_loadpull.txt"
    made, found = read_record(path, "model_loadpull", corners)
    lines = []
    for corner in corners:
        fields = found[corner]
        value = {name: number(fields, name, path) for name in (
            "s31_50ohm_db", "s31_circle_best_db", "s31_circle_worst_db", "worst_angle_deg", "check_model_db",
            "check_transistors_db")}
        lines.append([corner, f"{value['s31_50ohm_db']:.1f} dB",
                      f"{value['s31_circle_best_db']:+.1f} to {value['s31_circle_worst_db']:+.1f} dB",
                      f"{value['worst_angle_deg']:.0f}°, {value['check_model_db']:+.2f} / {value['check_transistors_db']:+.2f} dB"])
    return path, made, lines


def linearity_rows(folder, corners):
    path = folder / "model_two_tone.txt"
    made, found = read_record(path, "model_two_tone", corners)
    lines = []
    for corner in corners:
        value = {name: number(found[corner], name, path) for name in (
            "tx_input_p1db_dbm", "tx_output_p1db_dbm", "tx_iip3_dbm", "rx_iip3_dbm", "check_model_ant_dbm",
            "check_transistors_ant_dbm")}
        lines.append([corner, f"{value['tx_input_p1db_dbm']:.1f} dBm", f"{value['tx_output_p1db_dbm']:.1f} dBm",
                      f"{value['tx_iip3_dbm']:+.1f} dBm", f"{value['rx_iip3_dbm']:+.1f} dBm",
                      f"{value['check_model_ant_dbm']:.2f} / {value['check_transistors_ant_dbm']:.2f} dBm"])
    return path, made, lines


COIL_PERCENT = f"{100 * records.COIL_SPREAD:g}"
RESIDUAL_CASES = [
    ("none (the code step alone)", "s31_nominal_db"),
    ("HBT mismatch alone", "s31_hbt_db"),
    ("rbal against the antenna (rbal's resistors and switches)", "s31_rbal_db"),
    (f"coils alone, {COIL_PERCENT} %", "s31_coil_db"),
    ("every library's mismatch (the specification's row)", "s31_kit_db"),
    ("every library's mismatch and the coils", "s31_together_db"),
    ("the transistors, every library's mismatch", "s31_transistors_db"),
]


def residual_rows(folder):
    path = folder / "model_residual.txt"
    made, found = read_record(path, "model_residual", [TYPICAL])
    lines = []
    for label, name in RESIDUAL_CASES:
        least, greatest, sigma = spread(found[TYPICAL], name, path)
        lines.append([label, f"{greatest:.1f} dB", f"{least:.1f} dB", f"{sigma:.1f} dB"])
    return path, made, lines


# writing

def markdown(header, lines):
    return "\n".join(["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
                      *("| " + " | ".join(line) + " |" for line in lines)])


def restructured(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    row = lambda cells: " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, row(header), rule, *(row(line) for line in lines), rule])


def replace(text, name, body, markdown_file):
    begin, end = (f"<!-- begin generated {name} -->", f"<!-- end generated {name} -->") if markdown_file else (
        f".. begin generated {name}", f".. end generated {name}")
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise Missing(f"the markers of the {name} table are missing or out of order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise Missing(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def record_commit(path):
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT, capture_output=True, text=True)
    return f"committed in {done.stdout.strip()}" if done.stdout.strip() else "not yet committed"


def write(values_path, configuration_path, records_folder, readme, datasheet, rows=ROWS):
    configuration = read_configuration(configuration_path)
    values = read_values(values_path)
    stamp = commit()
    header = ["Figure", "Limit", "tt", "Worst of five corners"]
    source = (f"Written by `make tables` (doc/tables.py) from the values of `{RUN}` on commit {stamp}. Every "
              "figure is from the extracted core, with the bias block from its schematic.")
    readme_text = replace(readme.read_text(), "results",
                          source + "\n\n" + markdown(header, result_rows(configuration, values, False, rows)), True)

    corners = configuration[0]
    model_text = (f"Written by ``make tables`` (doc/tables.py) from the model bench's figures in ``{RUN}`` on commit "
                  f"{stamp}, at 24.125 GHz and each corner's code. The transistors' columns are the extracted core "
                  "with the bias block from its schematic.")
    model_columns = ["Corner", "S31 model", "S31 trans.", "S21 model", "S21 trans.", "S32 model", "S32 trans.",
                     "NF model", "NF trans."]
    datasheet_text = replace(datasheet.read_text(), "model", model_text + "\n\n" +
                             restructured(model_columns, model_rows(values_path.parent, corners)), False)
    datasheet_text = replace(datasheet_text, "characteristics",
                             source.replace("`", "``") + "\n\n" +
                             restructured(["Figure", "Limit", "Typical", "Worst corner"],
                                          result_rows(configuration, values, True, rows)), False)
    for name, (path, made, lines), columns in (
            ("loadpull", loadpull_rows(records_folder, corners), ["Corner", "S31 at 50 Ω", "Circle", "Worst angle, model / transistors"]),
            ("linearity", linearity_rows(records_folder, corners), ["Corner", "TX input P1dB", "Antenna P1dB", "TX to ANT IIP3",
                                                    "RX path IIP3", "Check at the TX input P1dB, model / transistors"]),
            ("residual", residual_rows(records_folder), ["Spread", "Worst", "Best", "Sigma"])):
        shown_path = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        text = (f"Written by ``make tables`` (doc/tables.py) from ``{shown_path}``, made by ``{made}``, "
                f"{record_commit(path)}. The model is the one that the model bench of that commit built on the "
                "extracted core, with the bias block from its schematic.")
        datasheet_text = replace(datasheet_text, name, text + "\n\n" + restructured(columns, lines), False)
    readme.write_text(readme_text)
    datasheet.write_text(datasheet_text)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/tables.py")
    parser.add_argument("--values", default="build/signoff/aqc24/spec/values.csv")
    parser.add_argument("--configuration", default="signoff/aqc24.toml")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    options = parser.parse_args(arguments)
    try:
        write(ROOT / options.values, options.configuration, ROOT / options.records, ROOT / options.readme,
              ROOT / options.datasheet)
    except Missing as error:
        print(f"doc/tables.py: {error}; no table written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
