#!/usr/bin/env bash
# Print the one list of unmet figures (reports/unmet.md) with its row count: the last thing
# `make test` says. Rows are the table's body lines; no release is cut while there is one.
set -euo pipefail
f=${1:-reports/unmet.md}
[ -f "$f" ] || { echo "unmet: $f missing (the list of unmet figures must exist, even empty)"; exit 1; }
rows=$(awk '/^\|/ { n++ } END { print (n > 2 ? n - 2 : 0) }' "$f")
echo
echo "==================== $f: $rows unmet figure(s) ===================="
cat "$f"
echo "==================== $rows unmet figure(s): no release while any remain ===================="
