"""Print the results table from the logs of `signoff sim` at one corner.

usage: scripts/results_table.py LOG [LOG ...]
"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(?P<kind>(?:stretch )?row) (?P<name>\w+), (?P<verdict>met|missed) on the "
                 r"(?P<source>[\w ]+?): (?P<value>\S+) (?P<unit>[^(]*?)\s*\((?P<limit>[^)]*)\) "
                 r"at (?P<corner>\S+)")
UNMEASURED = re.compile(r"^(?:stretch )?row (\w+), not measured: (.*)$")
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*=.*)$")


def read_log(path):
    """Return the rows, the unmeasured rows and the trim code of one log."""
    text = Path(path).read_text()
    bench = Path(path).suffixes[-2].lstrip(".") if len(Path(path).suffixes) > 1 else Path(path).stem
    trim = None
    rows, unmeasured = [], []
    for line in text.splitlines():
        figures = FIGURES.match(line)
        if figures:
            code = re.search(r"trim_code=(\d+)", figures.group("figures"))
            if code:
                trim = int(code.group(1))
        row = ROW.match(line)
        if row:
            rows.append(row.groupdict())
            continue
        missing = UNMEASURED.match(line)
        if missing:
            unmeasured.append((missing.group(1), missing.group(2)))
    if trim is None:
        raise SystemExit(f"results_table: {path} has no trim_code")
    for row in rows:
        row["trim"] = trim
        row["run"] = f"signoff sim {bench} --corner {row['corner']}"
    return rows, unmeasured


def main(paths):
    if not paths:
        raise SystemExit(__doc__.strip())
    rows, unmeasured = [], []
    for path in paths:
        if not Path(path).is_file():
            raise SystemExit(f"results_table: no log {path}")
        found, missing = read_log(path)
        rows += found
        unmeasured += missing
    if not rows:
        raise SystemExit("results_table: the logs hold no row")

    header = ("row", "value", "limit", "corner", "trim", "source", "verdict", "run")
    table = [header] + [
        (("stretch " if row["kind"].startswith("stretch") else "") + row["name"],
         f"{row['value']} {row['unit']}".strip(), row["limit"], row["corner"], str(row["trim"]),
         row["source"], row["verdict"], row["run"])
        for row in rows
    ]
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    for name, reason in unmeasured:
        print(f"{name}: not measured: {reason}")
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
