"""The one writer of an ngspice run folder's `.spiceinit` (char, sim, seu and their tests call it).

ngspice reads `.spiceinit` from its working directory when it starts. Every folder an ngspice
session runs in gets the same file: the combined sky130 models' `spinit` (their code models and
options) followed by `set num_threads=1`.

    from arleqchar.spiceinit import write_spiceinit   # char/ on sys.path (seu/, sim/tools/ add it)
    write_spiceinit(rundir)
"""
import os


def combined_models():
    """$PDK_ROOT/sky130A/libs.tech/combined (PDK_ROOT defaults to /opt/pdk)."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")


def write_spiceinit(folder):
    """folder/.spiceinit = the combined models' spinit + `set num_threads=1` (folder made if
    missing); returns its path."""
    src = os.path.join(combined_models(), "spinit")
    if not os.path.isfile(src):
        raise SystemExit(f"{src} missing: the sky130A PDK is expected under $PDK_ROOT "
                         f"(PDK_ROOT={os.environ.get('PDK_ROOT', 'unset, /opt/pdk assumed')})")
    with open(src, "rb") as f:
        text = f.read()
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, ".spiceinit")
    with open(path, "wb") as f:
        f.write(text)
        # One thread per session: ngspice ignores OMP_NUM_THREADS and otherwise starts a thread per
        # core in every session, so parallel sessions (make -j, seu -j) oversubscribe the machine
        # (six seu sessions on six cores spent 8x the CPU time of one: 482 s user vs 52 s, measured).
        # The parallelism is the number of sessions, set by the caller.
        f.write(b"set num_threads=1\n")
    return path
