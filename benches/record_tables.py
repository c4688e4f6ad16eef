import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"

FIGURES = re.compile(r"^(?P<bench>[a-z_]+) (?P<corner>[a-z_0-9]+)(?P<at>(?: [a-z_]+=\S+)*): (?P<rest>.*)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
JUDGED = re.compile(r"^(?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) at ")
SEE = re.compile(r"see (\S+\.log)")
# What ngspice and the benches print when a run loses its operating point or stops.
TROUBLE = re.compile(r"no figures|stepping failed|Transient op|[Tt]imestep too small|aborted|^Error", re.M)

BLOCKS = {"startup": "bias", "cmbuf": "cmbuf", "shift": "level_shift", "psrr": "core", "loop": "core", "dcpeak": "core"}
CROSSINGS = {
    "ss_cold_3v6": "ss, -40 C, 3.6 V",
    "ff_hot_3v0": "ff, 85 C, 3.0 V",
    "ss_hot_3v0": "ss, 85 C, 3.0 V",
    "ff_cold_3v6": "ff, -40 C, 3.6 V",
    "ss_low_rc": "ss MOS, bcs R and C",
    "ff_high_rc": "ff MOS, wcs R and C",
}
CROSSING_ORDER = list(CROSSINGS)
BENCH_ORDER = ["startup", "cmbuf", "shift", "psrr", "loop", "dcpeak"]


class RecordError(Exception):
    pass


# LOGS
def read_log(path):
    """The command, the figures of each run and the judged rows of one signoff sim log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    lines = path.read_text().splitlines()
    header = dict(line.split(": ", 1) for line in lines[:2] if ": " in line)
    if set(header) != {"folder", "command"} or not lines[-1].startswith("exit status: "):
        raise RecordError(f"{path}: not a record log (folder, command and exit status lines)")
    log = {"path": path, "folder": header["folder"], "command": header["command"],
           "status": int(lines[-1].split(": ")[1]), "runs": [], "rows": [], "text": "\n".join(lines[2:-1])}
    for line in lines[2:-1]:
        row = ROW.match(line)
        figures = FIGURES.match(line)
        if row:
            log["rows"].append(judged_row(row))
        elif figures and not line.startswith("Not a sign-off"):
            log["runs"].append(run_figures(figures))
    return complete(log)


def judged_row(match):
    row = {"name": match["name"], "status": match["status"], "text": match["text"]}
    judged = JUDGED.match(match["text"])
    if judged and match["status"] != "not measured":
        row.update(value=float(judged["value"]), unit=judged["unit"], limit=judged["limit"])
    return row


def run_figures(match):
    run = {"bench": match["bench"], "corner": match["corner"],
           "at": dict(pair.split("=", 1) for pair in match["at"].split()), "figures": {}, "void": None, "cut": False}
    rest = match["rest"]
    # signoff prints the first figures of a run and counts the others.
    cut = re.search(r" and \d+ more$", rest)
    if cut:
        rest, run["cut"] = rest[:cut.start()], True
    pairs = [pair.split("=", 1) for pair in rest.split(", ")]
    if all(len(pair) == 2 for pair in pairs):
        for name, value in pairs:
            # A name printed more than once shows as least..greatest; the greatest stands.
            run["figures"][name] = float(value.split("..")[-1])
    else:
        run["void"] = match["rest"]
    return run


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def printed_figures(folder):
    """Every 'name = number' of a run's logs, the last of each name, as signoff reads them."""
    figures = {}
    for name in ["run.log", "post.log", "command.log"]:
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    figures[match[1]] = float(match[2])
    return figures


def run_folder(log, run):
    words = [run["corner"]] + [f"{name}_{value}" for name, value in run["at"].items()]
    return log["path"].with_suffix("") / "spec" / run["bench"] / "_".join(words)


def complete(log):
    """Each run's figures from its own logs, since signoff's summary line stops after a few dozen."""
    for run in log["runs"]:
        if run["void"]:
            continue
        folder = run_folder(log, run)
        if folder.is_dir():
            run["figures"].update(printed_figures(folder))
        elif run["cut"]:
            raise RecordError(f"{log['path']}: the figures of {run['bench']} {run['corner']} are cut short "
                              f"and {folder} is missing")
    return log


def reason(log):
    """Why a run gave no figure, in the words of the bench or of ngspice."""
    texts = []
    for place in SEE.findall(log["text"]):
        path = Path(place) if Path(place).is_absolute() else ROOT / log["folder"] / place
        if path.is_file():
            found = [line.strip() for line in path.read_text().splitlines() if TROUBLE.search(line)]
            texts += [line for line in found if line not in texts][:2]
    for run in log["runs"]:
        if run["void"]:
            texts.append(run["void"])
    for row in log["rows"]:
        if "value" not in row:
            texts.append(row["text"])
    if not texts and log["status"] != 0:
        texts.append(f"signoff sim stopped with exit status {log['status']}")
    return "; ".join(texts)


def corner_of(log):
    """The corner as signoff's header for the run states it: models, temperature and supplies."""
    folder = log["path"].with_suffix("") / "spec"
    headers = sorted(folder.glob("*/*/header.spice")) or sorted(folder.glob("*/*/run.sp"))
    if not headers:
        return "no header found"
    text = headers[0].read_text()
    library = dict(re.findall(r"^\.lib \S*corner(MOShv|RES|CAP)\.lib \w+?_(\w+)$", text, re.M))
    temperature = re.findall(r"^\.temp (\S+)", text, re.M)
    vdd = re.findall(r"^\.param vdd=(\S+)", text, re.M)
    vddd = re.findall(r"^\.param vddd=(\S+)", text, re.M)
    if len(library) != 3 or not temperature or not vdd or not vddd:
        return "header not understood"
    return (f"{library['MOShv']}, {float(vdd[-1]):g} V, {float(temperature[-1]):g} C, res {library['RES']}, "
            f"cap {library['CAP']}, VDDD {float(vddd[-1]):g} V")


# TABLES
def cell(value, digits=3):
    if value is None:
        return "no figure"
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.0f}" if abs(value) >= 10 ** (digits - 1) else f"{value:.{digits}g}"
    return f"{value:.{digits - 1}e}"


# Benches that no row reads, with the figures that bear on a row: heading, the figures
# of which the least is the worst, and the row with its limit.
UNREAD = {
    "dcpeak": [
        ("Rf loop into 32 ohm and 200 pF, worst of idle, source and sink",
         ["pm_idle_load_deg", "pm_source_load_deg", "pm_sink_load_deg"], "deg", "pm_load, at least 50"),
        ("Rf loop into 200 pF, worst of idle, source and sink",
         ["pm_idle_cap_deg", "pm_source_cap_deg", "pm_sink_cap_deg"], "deg", "pm_cap, at least 50"),
        ("Input tail, Vds minus Vdsat, worst of idle, source and sink",
         ["xmtail_idle_margin_v", "xmtail_source_margin_v", "xmtail_sink_margin_v"], "V", "the input stage's aim of 0.1 V"),
    ],
}


def unread_parts(log, bench):
    """The worst of each group of figures, with its row's limit; signoff judges none of them."""
    parts, complete = [], True
    figures = {}
    for run in log["runs"]:
        if run["bench"] == bench and not run["void"]:
            figures.update(run["figures"])
    for heading, names, unit, row in UNREAD[bench]:
        found = [figures[name] for name in names if name in figures]
        if len(found) < len(names):
            parts.append(f"{heading}: no figure")
            complete = False
        else:
            parts.append(f"{heading}: {cell(min(found), 4)} {unit} ({row}), no row reads it")
    return parts, complete


def crossings_table(logs):
    lines = ["| Block | Bench | Crossing | As run | Rows of the specification | Command |",
             "|---|---|---|---|---|---|"]
    missing = []
    for log in logs:
        bench, crossing = log["path"].stem.split(".")
        judged = [row for row in log["rows"]]
        parts = []
        for row in judged:
            if "value" in row:
                parts.append(f"{row['name']}: {cell(row['value'], 4)} {row['unit']} ({row['limit']}), {row['status']}")
            else:
                parts.append(f"{row['name']}: no figure")
        complete = bool(judged) and all("value" in row for row in judged)
        if bench in UNREAD:
            unread, complete = unread_parts(log, bench)
            parts += unread
        elif not judged:
            parts.append("no figure")
        if not complete:
            missing.append((log, bench, crossing))
        folder = "" if log["folder"] == "." else f"in the scratch copy {log['folder']}: "
        lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | {CROSSINGS[crossing]} | {corner_of(log)} | "
                     f"{'<br>'.join(parts)} | {folder}`{log['command']}` |")
    lines.append("")
    if missing:
        lines.append("Runs that gave no figure:")
        lines.append("")
        for log, bench, crossing in missing:
            lines.append(f"- {bench} at {CROSSINGS[crossing]}: {reason(log)}")
    else:
        lines.append("Every run gave its figures.")
    return lines


# Each column: heading, figure name, and a scale for the printed unit.
SUPPLY_ORDER = [
    ("Shifter outputs nearer ON than OFF (ns)", "shift_on_ns"),
    ("Highest VDD with an output nearer ON (V)", "shift_on_vdd"),
    ("Highest OFF-low output (mV)", "shift_low_mv"),
    ("Largest drop of an OFF-high output below VDD (mV)", "shift_high_mv"),
    ("Both rails up: OFF-low, OFF-high error (mV)", ("shift_low_end_mv", "shift_high_end_mv")),
    ("Peak VDD current (uA)", "ivdd_peak_ua"),
    ("Peak VDDD current (uA)", "ivddd_peak_ua"),
    ("VDD current over the last 10 us (nA)", "ivdd_end_na"),
    ("VDDD current over the last 10 us (nA)", "ivddd_end_na"),
    ("Floating class-AB NMOS, current over the last 10 us (nA)", "ifloating_end_na"),
    ("Its gate RN over the last 10 us (V)", "rn_end"),
    ("OUT while VDD ramps, lowest and highest (mV)", ("vdd_out_low", "vdd_out_high"), 1e3),
    ("Speaker while VDD ramps (mV)", ("vdd_load_low", "vdd_load_high"), 1e3),
    ("OUT while VDDD ramps (mV)", ("vddd_out_low", "vddd_out_high"), 1e3),
    ("Speaker while VDDD ramps (mV)", ("vddd_load_low", "vddd_load_high"), 1e3),
    ("Peak speaker current (mA)", "ipeak_ma"),
]
WAKE = [
    ("Coupling capacitor before EN (V)", "couple_before_v", 1, 5),
    ("INN before EN (V)", "inn_before_v", 1, 4),
    ("Peak speaker current after EN (mA)", "ipeak_ma"),
    ("Wake-up (us)", "wake_us"),
    ("Quiescent current (mA)", "iq_ma"),
    ("Final OUT (V)", "out_final", 1, 5),
]
OFF_DRAIN = [("Current from OUT into Rf in OFF with IN at 0 V (nA)", "drain_na")]
RAIL = [
    ("OUT in the first us, lowest (V)", "out_start_min"),
    ("Time to that dip (ns)", "out_start_ns"),
    ("Speaker, lowest and highest (V)", ("load_low", "load_high")),
    ("Peak speaker current (mA)", "ipeak_ma"),
    ("Time over 0.1 V on the speaker (us)", "load_loud_us"),
    ("Current returned into the rail, peak (mA)", "isupply_returned_ma"),
    ("Output PMOS current from OUT into VDD, peak (mA)", "pmos_back_ma"),
    ("PDRV, lowest (V)", "pdrv_low"),
    ("Capacitor at the end (V)", "couple_end_v", 1, 4),
]
RAIL_CYCLE = [
    ("Speaker from 10 us to the fall (V)", ("load_start_low", "load_start_high")),
    ("Capacitor before the fall (V)", "couple_start_v", 1, 4),
    ("OUT while VDD is low, lowest (V)", "fall_out_low"),
    ("Speaker while VDD falls and is off, lowest (V)", "fall_load_low"),
    ("Peak speaker current, fall and off (mA)", "fall_ipeak_ma"),
    ("Peak speaker current, rise (mA)", "rise_ipeak_ma"),
    ("Time over 0.1 V on the speaker (us)", "load_loud_us"),
    ("Capacitor when VDD returns (V)", "couple_off_v", 1, 4),
    ("Capacitor at the end (V)", "couple_end_v", 1, 4),
]
PD_LONG = [("RUN current before EN falls (mA)", "irun_ma")] + [
    (f"{start} to {stop} us after EN falls (nA)", f"ipd_{start}us_na")
    for start, stop in [(10, 20), (20, 30), (40, 50), (90, 140), (140, 190), (210, 240)]] + [
    ("Floating class-AB NMOS, 210 to 240 us (nA)", "ifloating_210us_na"),
    ("Its gate RN, 210 to 240 us (V)", "rn_last")]


def value_text(figures, name, scale=1, digits=3):
    if isinstance(name, tuple):
        return " to ".join(value_text(figures, part, scale, digits) for part in name)
    value = figures.get(name)
    return "not printed" if value is None else cell(value * scale, digits)


def run_label(run):
    words = [run["corner"]]
    at = dict(run["at"])
    if "vdd" in at:
        words.append(f"{float(at.pop('vdd')):g} V")
    if "t_ramp" in at:
        ramp = float(at.pop("t_ramp"))
        words.append(f"ramp {ramp * 1e6:g} us" if ramp < 1e-3 else f"ramp {ramp * 1e3:g} ms")
    if "v_couple" in at:
        words.append(f"capacitor {float(at.pop('v_couple')):g} V")
    if "t_stop" in at:
        words.append(f"to {float(at.pop('t_stop')) * 1e3:g} ms")
    words += [f"{name}={value}" for name, value in at.items()]
    return ", ".join(words)


def figures_table(logs, columns, benches, runs_as_rows=False):
    """Figures of each run, a column a run (or a row a run); a run that printed nothing is named below."""
    runs, missing = [], []
    for log in [log for log in logs if log["path"].stem.split(".")[0] in benches]:
        found = [run for run in log["runs"] if run["bench"] in benches]
        if not found or log["status"] != 0 or any(run["void"] for run in found):
            missing.append(log)
        runs += [run for run in found if not run["void"]]
    if not runs:
        raise RecordError(f"no run of {', '.join(benches)} printed a figure")
    labels = [f"{run['bench']} {run_label(run)}" for run in runs]
    cells = [[value_text(run["figures"], name, *scale) for heading, name, *scale in columns] for run in runs]
    if runs_as_rows:
        lines = ["| Run | " + " | ".join(heading for heading, *rest in columns) + " |", "|---|" + "---|" * len(columns)]
        lines += [f"| {label} | " + " | ".join(row) + " |" for label, row in zip(labels, cells)]
    else:
        lines = ["| Figure | " + " | ".join(labels) + " |", "|---|" + "---|" * len(runs)]
        lines += [f"| {heading} | " + " | ".join(row[index] for row in cells) + " |"
                  for index, (heading, *rest) in enumerate(columns)]
    lines.append("")
    for log in missing:
        lines.append(f"- `{log['command']}` gave no figure or stopped: {reason(log)}")
    return lines


def command_list(logs):
    return ["Commands:", ""] + [f"- `{log['command']}`" for log in logs] + [""]


def logs_of(record, order=None):
    paths = sorted((RECORDS / record).glob("*.log"))
    if not paths:
        raise RecordError(f"{RECORDS / record}: no logs; run the make target first")
    logs = [read_log(path) for path in paths]
    if order:
        logs.sort(key=order)
    return logs


def crossing_order(log):
    bench, crossing = log["path"].stem.split(".")
    return BENCH_ORDER.index(bench), CROSSING_ORDER.index(crossing)


def corner_order(log):
    names = log["path"].stem.split(".")
    return names[0], ["typical", "slow", "fast"].index(names[1]) if names[1] in ("typical", "slow", "fast") else 3


def tables(record):
    if record == "crossings":
        return crossings_table(logs_of(record, crossing_order))
    if record == "supply_order":
        logs = logs_of(record, corner_order)
        return command_list(logs) + figures_table(logs, SUPPLY_ORDER, ["supply_vdd_first", "supply_vddd_first"])
    if record == "wake_dac_asleep":
        logs = logs_of(record, corner_order)
        return (command_list(logs) + figures_table(logs, WAKE, ["wake_asleep", "wake"], runs_as_rows=True)
                + figures_table(logs, OFF_DRAIN, ["offdrain"]))
    if record == "rail":
        logs = logs_of(record, corner_order)
        return (command_list(logs) + ["From 0 V:", ""] + figures_table(logs, RAIL, ["rail"], runs_as_rows=True)
                + ["", "Falling and returning:", ""] + figures_table(logs, RAIL_CYCLE, ["rail_cycle"], runs_as_rows=True))
    if record == "pd_long":
        logs = logs_of(record, corner_order)
        return command_list(logs) + figures_table(logs, PD_LONG, ["pd_long"])
    raise RecordError(f"no table for the record {record}")


def replace_block(text, record, lines):
    begin, end = f"<!-- begin {record}: written by benches/record_tables.py -->", f"<!-- end {record} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"the document needs one pair of lines '{begin}' and '{end}'")
    head, rest = text.split(begin)
    return head + begin + "\n" + "\n".join(lines).rstrip("\n") + "\n" + end + rest.split(end, 1)[1]


def main(argv):
    if len(argv) < 2:
        print("usage: record_tables.py DOCUMENT RECORD...", file=sys.stderr)
        return 2
    document = Path(argv[0])
    try:
        text = document.read_text()
        for record in argv[1:]:
            text = replace_block(text, record, tables(record))
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
