"""Which netlist of the core each run of a signoff report simulated.

signoff labels a row "on the schematic" when its bench also simulates blocks that have
no layout (bias, cmbuf, level_shift), even when the core in that run is Magic's
extraction. This reads every run folder under REPORT/spec, finds the core's
subcircuit in the netlists that signoff wrote there, and prints for each bench how
many runs held the extracted core and how many the schematic one. It exits non-zero
when no run holds the core at all, when a run holds the core's schematic, or when the
folder is missing.

    python3 benches/extracted_runs.py build/signoff/mikora
"""

import argparse
import sys
from pathlib import Path

EXTRACTED_MARK = "extracted by Magic"


def core_source(netlist: Path, cell: str) -> str | None:
    """'extracted', 'schematic', or None when the netlist does not define the cell."""
    previous = ""
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return "extracted" if EXTRACTED_MARK in previous else "schematic"
        if line.strip():
            previous = line
    return None


def survey(report: Path, cell: str) -> dict[str, dict[str, int]]:
    """For each bench, the number of runs whose netlists held the cell as each source."""
    spec = report / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} is not a folder")
    counts: dict[str, dict[str, int]] = {}
    for run in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        sources = {core_source(f, cell) for f in sorted(run.glob("*.spice"))} - {None}
        if not sources:
            continue
        bench = run.parent.name
        for source in sources:
            counts.setdefault(bench, {"extracted": 0, "schematic": 0})[source] += 1
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report", type=Path, help="signoff's folder of one configuration")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)
    try:
        counts = survey(args.report, args.cell.lower())
    except FileNotFoundError as error:
        print(f"extracted_runs: {error}", file=sys.stderr)
        return 1
    if not counts:
        print(f"extracted_runs: no run under {args.report} holds {args.cell}", file=sys.stderr)
        return 1
    for bench, by_source in counts.items():
        print(f"{bench}: {args.cell} extracted in {by_source['extracted']} runs, "
              f"schematic in {by_source['schematic']}")
    schematic = sum(c["schematic"] for c in counts.values())
    if schematic:
        print(f"extracted_runs: {schematic} runs simulated the schematic of {args.cell}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
