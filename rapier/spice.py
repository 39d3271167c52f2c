# ------------------------------------------------------------------------------
# spice.py    deck writing and ngspice runs for benches and sizing
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from rapier.raw import read_plot

ERROR_WORDS = ("error", "fatal", "abort", "failed", "timestep too small", "no convergence",
               "iteration limit")


class SimulationError(RuntimeError):
    """An ngspice run failed or left no result."""


def project_root():
    return Path(__file__).resolve().parent.parent


def core_view(netlist, core="output_stage"):
    """'extracted layout' or 'schematic', from the cell headings of a bench netlist."""
    for line in Path(netlist).read_text().splitlines():
        if line == f"* {core}":
            return "schematic"
        if line.startswith(f"* {core}, extracted"):
            return "extracted layout"
    raise ValueError(f"{netlist} does not say how {core} was netlisted")


def harness():
    """Include of the bench harness, with the signoff header's parameters after it.

    The harness sets defaults such as ciref after the header, so the header's
    own values, the corner's and those of --at, are stated again below it, as
    signoff does for a plain deck.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SimulationError("SIGNOFF_HEADER must be set")
    lines = Path(header).read_text().splitlines()
    params = [line for line in lines if line.lower().startswith(".param")]
    return "\n".join([f".include {project_root()}/benches/harness.inc"] + params)


def spiceinit(folder, osdi=()):
    """ngspice start-up file with the kit's OSDI models and OSDI, one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / model
        if not path.is_file():
            raise SimulationError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    for path in osdi:
        lines.append(f"osdi {Path(path).resolve()}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{project_root()}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, deck, outputs, osdi=()):
    """Run the deck file DECK in FOLDER and check its log and the files it must write.

    The outputs are removed first, so that a file left by an earlier run
    cannot stand in for a missing one. OSDI lists compiled models to load
    besides the kit's.
    """
    folder = Path(folder)
    deck = folder / deck
    if not deck.is_file():
        raise SimulationError(f"{deck} is missing")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    spiceinit(folder, osdi)

    log = folder / f"{deck.stem}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}, see {log}")

    # A singular-matrix warning followed by completed gmin or source stepping
    # is a converged operating point, so warning lines do not count.
    for line in log.read_text(errors="replace").lower().splitlines():
        if any(word in line for word in ERROR_WORDS) and "warning" not in line:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")

    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck} wrote no {name}")


def run(folder, name, body, circuit=True, osdi=()):
    """Write NAME.sp, run it, return its plot.

    With CIRCUIT the deck includes the signoff header and netlist.
    """
    folder = Path(folder)
    includes = ""
    if circuit:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        includes = f".include {header}\n.include {netlist}\n"
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{includes}{body}\n.end\n")
    run_deck(folder, deck.name, [f"{name}.raw"], osdi)
    return read_plot(folder / f"{name}.raw")


def compile_model(source, folder):
    """Compile a Verilog-A model with OpenVAF into FOLDER, return the OSDI path."""
    source = Path(source)
    target = Path(folder) / f"{source.stem}.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("openvaf not found on PATH") from None
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return target
