import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "outifa_encoder.vvp"
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
CORNER_SECTION = re.compile(r"^(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_(tt|ss|ff|sf|fs))\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed=\d+", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)|\berror\b.*:|time ?step too small|singular matrix|"
                   r"quit with errors|doanalyses: .*fail", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set, so the command is not running under signoff")
    return value


def defined_cells(netlist):
    names = set()
    for line in Path(netlist).read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def flatten(path, seen=frozenset()):
    """Lines of a deck with its .include files inlined, relative to the file that names them."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    return inline(path.read_text().splitlines(), path.parent, seen | {path})


def inline(lines, folder, seen=frozenset()):
    inlined = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            inlined += flatten(Path(folder) / match.group(1), seen)
        else:
            inlined.append(line)
    return inlined


def without_cells(lines, cells):
    """Drops the subcircuits that the sign-off netlist already defines."""
    kept = []
    skipping = False
    for line in lines:
        match = SUBCIRCUIT.match(line)
        if match and match.group(1).lower() in cells:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and ENDS.match(line):
            skipping = False
    return kept


def header(mismatch_seed=None):
    """The corner's header, with the kit's mismatch sections and a seed of its own if one is given."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if mismatch_seed is None:
        return text
    lines = []
    found = 0
    for line in text.splitlines():
        match = CORNER_SECTION.match(line)
        if match:
            line = match.group(1) + "_mismatch"
            found += 1
        if SEED.search(line):
            line = SEED.sub(f"seed={mismatch_seed}", line)
            found += 1
        lines.append(line)
    if found < 3:
        raise SimulationError("the corner header has no MOS corner sections or seed to set for mismatch")
    return "\n".join(lines) + "\n"


def compose(title, body, mismatch_seed=None):
    """A whole deck: title, corner header, the sign-off's cells, then the body without its own copies."""
    netlist = environment("SIGNOFF_NETLIST")
    cells = defined_cells(netlist)
    body = without_cells(body, cells)
    corner = header(mismatch_seed)
    # the corner's parameters come again last, so that they override the deck's own defaults (vdd)
    parameters = [line for line in corner.splitlines() if line.lower().startswith(".param")]
    return "\n".join([title, corner, f".include {netlist}", *body, *parameters, ".end", ""])


def spiceinit():
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def run(folder, name, deck, minutes=150):
    """Runs ngspice on the deck in its own folder and returns the log, or raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    if "d_cosim" in deck:
        # ngspice lowers the case of a quoted path, so the encoder goes beside the deck
        if not VVP.exists():
            raise SimulationError(f"{VVP} is missing; run make rtl")
        shutil.copy(VVP, folder / "encoder.vvp")
        deck = deck.replace('"$ROOT/build/rtl/outifa_encoder.vvp"', '"./encoder.vvp"')
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran longer than {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {folder / name}.log)")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{name}: {errors[0].strip()}")
    return log


def figure(log, name):
    """The last value printed as 'name = number' in a log; a missing figure is an error."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not values:
        raise SimulationError(f"{name} was not printed")
    try:
        return float(values[-1])
    except ValueError:
        raise SimulationError(f"{name} = {values[-1]} is not a number") from None
