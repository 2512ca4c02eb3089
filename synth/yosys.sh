#!/bin/sh
# yosys in a fresh, short TMPDIR under /tmp, removed afterwards; TASKSET (e.g. "taskset -c 4,5")
# pins it. Short: Yosys's abc hangs with a long TMPDIR (flow/Makefile). Fresh: Yosys caches each
# Liberty as ABC's .scl in $TMPDIR/yosys-liberty-scl-cache-<uid>, keyed on the Liberty's path and
# reused while not older than the file (mtime, whole seconds), so a shared /tmp cache can hand ABC
# an old library after a Liberty is rewritten at the same path (or restored with an older mtime).
t=$(mktemp -d /tmp/arleq-synth.XXXXXX) || exit 2
TMPDIR=$t ${TASKSET} yosys "$@"
rc=$?
rm -rf "$t"
exit $rc
