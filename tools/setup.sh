#!/usr/bin/env bash
# make setup: install what ARLEQ uses on a Debian machine, check what Debian does not serve.
# Every step is a no-op once done, so it runs before every CI run (.ci/run) and by hand.
#   1. Debian packages (apt-get update, then install): the tools the tests call that Debian
#      serves. PATH decides which build runs: on a `chip` machine the newer ones in
#      /usr/local/bin come first; the Debian ones are what a machine without them gets.
#   2. Rust: rustup's cargo keeps its toolchains under $HOME and does not run where HOME is
#      new and empty; then Debian's cargo and rustc are installed and used. The Makefile picks
#      the cargo (CARGO, passed in here); Cargo.toml states rust-version, the build is --locked.
#   3. Python: the packages in requirements.txt, for the interpreter the Makefiles call
#      (`python3` on PATH, PY in the sub-Makefiles), with pip's cache under build/.
#   4. What Debian does not serve (Magic, Netgen, OpenROAD with OpenSTA, OpenROAD-flow-scripts,
#      sky130A): checked, one line each naming what is missing and where it was looked for.
# Needs root (or sudo) for apt-get. Prints what runs, with its version, last.
set -euo pipefail
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
CARGO=${CARGO:?run as make setup, whose CARGO is the cargo that runs (rustup or Debian)}
say() { echo "setup: $*"; }
# a registry that fails once (a dropped connection) gets two more tries; a 'no' fails all three
retry() { local i; for i in 1 2 3; do "$@" && return 0; say "try $i failed: $*"; sleep 5; done; return 1; }

if [ "$(id -u)" = 0 ]; then SUDO=; elif command -v sudo >/dev/null; then SUDO=sudo; else
  say "apt-get needs root: run as root or install sudo"; exit 1; fi

# 1. Debian packages
debs=(make diffutils gawk coreutils util-linux ca-certificates   # make, diff/cmp, awk, taskset
      python3 python3-pip                                            # a python3 where PATH has none
      ngspice xschem iverilog yosys klayout)                         # the tools Debian serves
[ "$CARGO" = cargo ] || debs+=(cargo rustc)
say "apt-get install ${debs[*]}"
export DEBIAN_FRONTEND=noninteractive
retry $SUDO apt-get update -qq
retry $SUDO apt-get install -y -qq --no-install-recommends "${debs[@]}" >/dev/null

# 3. Python packages for python3 on PATH. Debian's own python3 refuses pip (PEP 668): there
#    the same packages come from Debian.
PY=$(command -v python3)
export PIP_CACHE_DIR=$PWD/build/cache/pip PIP_DISABLE_PIP_VERSION_CHECK=1
if "$PY" -m pip --version >/dev/null 2>&1 && ! "$PY" -c 'import sys, sysconfig, os; sys.exit(not os.path.exists(os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED")))'; then
  say "$PY -m pip install -r requirements.txt"
  retry "$PY" -m pip install -q --root-user-action=ignore -r requirements.txt
else
  say "$PY is Debian's: apt-get install python3-yaml"
  retry $SUDO apt-get install -y -qq --no-install-recommends python3-yaml >/dev/null
fi
"$PY" -c 'import yaml' || { say "$PY still lacks PyYAML (requirements.txt)"; exit 1; }

# 4. What Debian does not serve: checked, one line each
miss=0
need() { say "MISSING: $1"; miss=1; }
for t in magic netgen openroad sta; do command -v $t >/dev/null || need "$t not on PATH ($PATH)"; done
for t in ngspice xschem iverilog vvp yosys klayout; do
  command -v $t >/dev/null || need "$t not on PATH after apt-get ($PATH)"; done
[ -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ] ||
  need "sky130A: no $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc (set PDK_ROOT)"
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] ||
  need "sky130A ngspice models: no $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/sky130hs" ] ||
  need "OpenROAD-flow-scripts with sky130hs: no $FLOW_HOME/Makefile or platforms/sky130hs (set FLOW_HOME)"
$CARGO --version >/dev/null 2>&1 || need "cargo: $CARGO does not run"
[ $miss = 0 ] || exit 1

say "python3 = $PY ($("$PY" --version 2>&1), PyYAML $("$PY" -c 'import yaml; print(yaml.__version__)'))"
say "rust    = $($CARGO --version) ($CARGO)"
for t in magic netgen ngspice xschem iverilog yosys klayout openroad; do
  printf 'setup: %-8s= %s\n' "$t" "$(command -v $t)"; done
say "PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME"
