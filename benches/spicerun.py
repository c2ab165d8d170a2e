# ----------------------------------------------------------------------------
# spicerun.py   ngspice runs of the command benches
# ----------------------------------------------------------------------------
"""Runs a deck that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in a run
folder, with the kit's compiled models, and refuses a run that fails."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class BenchError(RuntimeError):
    pass


def spice(work, deck, pdk_root):
    """Copies DECK into WORK with the signoff paths filled in and runs it;
    returns the path of its log."""
    name = os.path.basename(deck)
    text = open(deck).read()
    for key, value in (("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"]),
                       ("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"]),
                       ("$PDK_ROOT", pdk_root), ("$ROOT", ROOT)):
        text = text.replace(key, value)
    with open(os.path.join(work, name), "w") as out:
        out.write(text)
    log = os.path.join(work, name.replace(".sp", ".log"))
    # the libraries that the deck includes name $ROOT too, which ngspice
    # reads from the environment
    environment = dict(os.environ, ROOT=ROOT, PDK_ROOT=pdk_root)
    with open(log, "w") as output:
        status = subprocess.call(["ngspice", "-b", name], cwd=work, stdout=output,
                                 stderr=subprocess.STDOUT, env=environment)
    if status != 0:
        raise BenchError(f"ngspice {name} exited {status} (see {log})")
    errors = [line for line in open(log) if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice {name}: {errors[0].strip()}")
    return log


def spiceinit(work, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as out:
        out.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for name in OSDI:
            out.write(f"osdi {os.path.join(osdi, name + '.osdi')}\n")
