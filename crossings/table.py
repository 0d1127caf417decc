#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# table.py    Crossings results table from signoff sim logs
# ---------------------------------------------------------------------------
"""Writes the reStructuredText results table of make crossings.

Command line:
    table.py --out FILE --command TEXT LOG [LOG ...]

Each LOG is what one `signoff sim` printed. Every line of the form
"BENCH CORNER[ NAME=VALUE ...]: ..." is a run: either its figures, as
comma-separated NAME=VALUE pairs, or the reason it gave none, which goes into
the table as a failure. Lines of rows and mismatch summaries are passed over.
A log without a single run is an error.
"""

import argparse
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(?P<bench>[a-z0-9_]+) (?P<corner>[a-z0-9_]+)(?P<at>( [a-z0-9_]+=[^ :]+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+)=(?P<value>[-+0-9.eE]+)$")


class LogError(ValueError):
    """A log that gives no run."""


def read_runs(text):
    """(bench, corner, at, figures or None, failure or None) for each run line."""
    runs = []
    for line in text.splitlines():
        match = RUN.match(line.strip())
        if not match or match["corner"] == "mismatch" or line.startswith("row "):
            continue
        parts = [part.strip() for part in match["rest"].split(",")]
        figures = [FIGURE.match(part) for part in parts]
        at = match["at"].strip()
        if all(figures):
            runs.append((match["bench"], match["corner"], at,
                         {f["name"]: f["value"] for f in figures}, None))
        else:
            runs.append((match["bench"], match["corner"], at, None, match["rest"]))
    return runs


def table(runs, corners):
    """Rows of bench and figure against the crossing corners."""
    cells = {}
    failures = []
    for bench, corner, at, figures, failure in runs:
        label = f"{bench} {at}".strip()
        if figures is None:
            cells[(label, "run"), corner] = "no figure"
            failures.append(f"{label} at {corner}: {failure}")
            continue
        for name, value in figures.items():
            cells[(label, name), corner] = value
    keys = sorted({key for key, _ in cells})
    header = ["Bench", "Figure"] + corners
    rows = [[label, name] + [cells.get(((label, name), c), "") for c in corners]
            for label, name in keys]
    return header, rows, failures


def render(header, rows, failures, command):
    lines = [
        "================================",
        "levelgate crossings results",
        "================================",
        "",
        "This file is written by crossings/table.py from the logs of the run",
        "below. It is not edited by hand.",
        "",
        ".. code-block:: text",
        "",
        f"   {command}",
        "",
        "The table gives every figure that each bench printed at each crossing.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    lines.append("")
    if failures:
        lines.append("The runs below gave no figure, with the reason that signoff printed.")
        lines.append("")
        lines.extend(f"- {failure}" for failure in failures)
    else:
        lines.append("Every run gave its figures.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--corners", required=True, help="comma-separated, in column order")
    parser.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)

    runs = []
    try:
        for log in arguments.logs:
            try:
                found = read_runs(Path(log).read_text(encoding="utf-8"))
            except OSError as error:
                raise LogError(f"cannot read {log}: {error.strerror}") from error
            if not found:
                raise LogError(f"{log} holds no run")
            runs.extend(found)
    except LogError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 2

    corners = arguments.corners.split(",")
    header, rows, failures = table(runs, corners)
    Path(arguments.out).write_text(render(header, rows, failures, arguments.command),
                                   encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
