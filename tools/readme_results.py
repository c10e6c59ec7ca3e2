#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# readme_results.py  copies a sign-off run's spec table into README.md
# ---------------------------------------------------------------------------
"""Usage: readme_results.py OUT_FOLDER "run label"

OUT_FOLDER is a sign-off run's folder (build/signoff/hopbias), which holds
spec/table.md. The label names the run (where, when, which commit, how long).
The text between the results markers of README.md is replaced.
"""

import sys
from pathlib import Path

README = Path(__file__).resolve().parents[1] / "README.md"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    table = Path(argv[1]) / "spec" / "table.md"
    if not table.is_file():
        print(f"Error: {table} is missing", file=sys.stderr)
        return 1
    text = README.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print("Error: README.md needs one pair of results markers", file=sys.stderr)
        return 1
    body = f"Run: {argv[2]}\n\n{table.read_text().strip()}\n"
    head, rest = text.split(BEGIN)
    README.write_text(f"{head}{BEGIN}\n{body}{END}{rest.split(END, 1)[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
