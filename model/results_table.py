"""Writes the README's table of results from the sign-off tables of a run:
python -m model.results_table PROJECT_FOLDER_OF_THE_RUN README.md"""

import sys
from pathlib import Path

CONFIGS = ("outifa", "outifa_preamp_array")
HEADER = "| Row | Limit | Worst | Unit | Where | Status |"


def rows(run):
    """Row, limit, worst, unit, where and status of every row of each configuration's table."""
    found = []
    for config in CONFIGS:
        lines = (Path(run) / "build" / "signoff" / config / "spec" / "table.md").read_text().splitlines()
        for line in lines[2:]:
            if line.startswith("|"):
                cells = [cell.strip() for cell in line.strip("|").split(" | ")]
                found.append("| " + " | ".join(cells[:5] + [cells[7]]) + " |")
    return found


def main(run, readme):
    table = "\n".join([HEADER, "|---|---|---|---|---|---|", *rows(run)])
    text = Path(readme).read_text()
    start = text.index(HEADER)
    end = text.index("\n\n", start)
    Path(readme).write_text(text[:start] + table + text[end:])


if __name__ == "__main__":
    main(*sys.argv[1:])
