import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""(?im)^(\s*\.include\s+)['"]?([^'"\s]+)['"]?""")


def flatten(path, seen=()):
    """The deck's text with the project's .include files read in, as signoff reads a deck."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute() and (path.parent / match[2]).exists():
            included = (path.parent / match[2]).resolve()
            if included not in seen:
                lines += flatten(included, (*seen, path))
        else:
            lines.append(line)
    return lines


def link_cosim(text, folder):
    """ngspice lowers the case of a sim_args path, so the compiled RTL is linked into the run folder."""

    def link(match):
        place = folder / f"cosim{len(list(folder.glob('cosim*')))}.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f'{match[1]}./{place.name}"'

    return re.sub(r'(?im)^(\.model.*sim_args\s*=\s*\[\s*")([^"]+)"', link, text)


def without_cells(lines, names):
    """The lines less the definitions of the cells that signoff's netlist supplies."""
    kept, inside = [], None
    for line in lines:
        words = line.split()
        if inside is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            inside = words[1].lower()
        if inside is None:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            inside = None
    return kept


def assemble(deck, folder, header, netlist, params=()):
    """The deck as signoff would run it: the corner's header, the cells' netlist, then the deck less its title.

    params, as name=value, come after the corner's own and so override them.
    """
    cells = {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    body = [line for line in without_cells(flatten(deck)[1:], cells) if line.strip().lower() != ".end"]
    header_text = header.read_text()
    corner = [line for line in header_text.splitlines() if line.startswith(".param")]
    # The corner's parameters come last, after the deck's own defaults, as in signoff's own runs.
    return [f"* {deck.name} at {os.environ.get('SIGNOFF_CORNER', 'no corner')}", header_text,
            f'.include "{netlist}"', *body, *corner, *(f".param {param}" for param in params)]


def simulate(lines, name, folder, echo=True):
    """Runs one deck in the run folder; False, with the reason on stderr, where ngspice failed.

    echo prints ngspice's log, whose echoed figures a bench then reports as its own.
    """
    run_deck = folder / f"{name}.sp"
    run_deck.write_text(link_cosim("\n".join([*lines, ".end", ""]), folder))
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if echo:
        print(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        print(f"error: {name}.sp failed at {os.environ.get('SIGNOFF_CORNER')}; see {folder / (name + '.log')}", file=sys.stderr)
        return False
    return True


def split(lines):
    """The circuit's lines less its nodesets, and the lines of its .control blocks."""
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower().split(" ")[0]
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
        elif word != ".nodeset":
            circuit.append(line)
        if word == ".endc":
            inside = False
    return circuit, control


def settled_nodesets(lines, name, folder, settle_us, presets):
    """Every node's voltage after the circuit has run from rest for settle_us, as nodesets.

    Newton from a handful of nodesets lost the operating point of the macro at some
    corners and crossings, and ngspice then fell back on a transient that leaves the
    coupling capacitor charging. A transient from rest with the capacitor preset
    settles every node instead, and Newton starts from there.
    """
    control = [f".ic {presets}" if presets else "", ".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 10n {settle_us}u {0.99 * settle_us}u uic", "wrdata settle.txt all", ".endc"]
    if not simulate([*split(lines)[0], *control], f"{name}_settle", folder):
        return None
    nodesets = nodesets_from(folder / "settle.txt")
    if nodesets is None:
        print(f"error: {name}_settle wrote no readable final row", file=sys.stderr)
    return nodesets


def nodesets_from(table):
    """Nodesets from the last row of a wrdata table: node voltages only, not time, currents or device values."""
    if not table.is_file():
        return None
    rows = [row.split() for row in table.read_text().splitlines() if row.strip()]
    if len(rows) < 2 or len(rows[0]) != len(rows[-1]):
        return None
    try:
        values = [float(value) for value in rows[-1]]
    except ValueError:
        return None
    return [f".nodeset v({vector})={value:.6g}" for vector, value in zip(rows[0], values)
            if vector != "time" and not re.search(r"[#@\[(]", vector)]


def run(deck, folder, header, netlist, settle_us=None, presets="", params=(), tag=""):
    name = f"{deck.stem}_{tag}" if tag else deck.stem
    lines = assemble(deck, folder, header, netlist, params)
    if settle_us:
        nodesets = settled_nodesets(lines, name, folder, settle_us, presets)
        if nodesets is None:
            return False
        circuit, control = split(lines)
        lines = [*circuit, *nodesets, *control]
    return simulate(lines, name, folder)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 benches/run_decks.py")
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--settle-us", type=float, help="run from rest for this many microseconds first and start Newton there")
    parser.add_argument("--preset", default="", help="initial conditions of that run, e.g. 'v(out)=1.5 v(load)=0'")
    parser.add_argument("--param", action="append", default=[], help="name=value after the corner's parameters")
    parser.add_argument("--tag", default="", help="suffix of the run's deck and log names")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for deck in args.decks:
        if not run(deck.resolve(), folder, header, netlist, args.settle_us, args.preset, args.param, args.tag):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
