"""The one list of unmet figures (reports/unmet.md): its table rows, and the print with their count
that ends `make test`. No release is cut while it holds a row.
Run: python3 tools/unmet.py [reports/unmet.md]"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNMET = os.path.join(ROOT, "reports", "unmet.md")


def rows(text):
    """Body rows of the one table (header and rule left out): lists of stripped cells."""
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    return [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in lines[2:]]


def main(path):
    if not os.path.isfile(path):
        raise SystemExit(f"unmet: {path} missing (the list of unmet figures must exist, even empty)")
    text = open(path).read()
    n = len(rows(text))
    rel = os.path.relpath(path)
    print(f"\n==================== {rel}: {n} unmet figure(s) ====================")
    print(text, end="")
    print(f"==================== {n} unmet figure(s): no release while any remain ====================")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else UNMET)
