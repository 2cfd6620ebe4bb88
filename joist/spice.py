# ------------------------------------------------------------------
# spice.py : ngspice runs of block decks
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+(?:targ|trig|at|from|to|with)=\s*\S+)*)\s*$")
FAILED_MEASURE = re.compile(r"^\s*(?:Error:\s*measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!)", re.IGNORECASE)
ERROR = re.compile(r"^\s*(?:error\b|fatal\b)|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"could not find|cannot open|unknown subckt|undefined parameter|too (?:few|many) parameters",
                   re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------
# log parsing
# ------------------------------------------------------------------

def parse_log(text, figures=(), may_fail=()):
    allowed = {name.lower() for name in may_fail}
    values, failed = {}, []

    for number, line in enumerate(text.splitlines(), 1):
        measure = FAILED_MEASURE.match(line)
        if measure:
            name = (measure[1] or measure[2]).lower()
            if name not in allowed and name not in failed:
                failed.append(name)
            continue

        if ERROR.search(line):
            raise SpiceError(f"ngspice error on log line {number}: {line.strip()}")

        figure = FIGURE.match(line)
        if not figure:
            continue
        name, word = figure[1].lower(), figure[2]
        if word.lower() == "failed":
            if name not in allowed and name not in failed:
                failed.append(name)
            continue
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"garbled figure on log line {number}: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is not finite on log line {number}")
        values[name] = value

    if failed:
        raise SpiceError(f"measure failed: {', '.join(failed)}")

    missing = [name for name in figures if name.lower() not in values]
    if missing:
        raise SpiceError(f"figure not printed: {', '.join(missing)}")
    return values


# ------------------------------------------------------------------
# deck assembly
# ------------------------------------------------------------------

def compose(body, header, netlist, levels=(), root=ROOT):
    lines = body.replace("$ROOT", str(root)).splitlines()
    if not lines:
        raise SpiceError("the body deck is empty")

    title, rest = lines[0], lines[1:]
    ends = [number for number, line in enumerate(rest) if line.strip().lower() == ".end"]
    if ends:
        rest = rest[:ends[0]]

    # A level that the body already includes is left out, since a second
    # definition of the same subcircuit is an ngspice error.
    included = " ".join(line for line in rest if line.lower().startswith(".inc"))
    levels = [path for path in levels if Path(path).name not in included]

    # The corner header goes after the body because the last .param wins, so a
    # default vdd that a body keeps for hand runs is overridden.
    includes = [f'.include "{Path(path).resolve()}"' for path in (header, netlist, *levels)]
    return "\n".join([title, *rest, *includes, ".end", ""])


def without_subcircuits(text, names):
    """The netlist with the named subcircuits taken out, for a deck that
    defines its own stand-ins under those names."""
    wanted = {name.lower() for name in names}
    kept, skipping, found = [], None, set()
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            skipping = words[1].lower()
            found.add(skipping)
            continue
        if skipping is not None:
            if keyword == ".ends":
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise SpiceError(f"subcircuit {skipping} has no .ends")
    missing = sorted(wanted - found)
    if missing:
        raise SpiceError(f"subcircuit not in the netlist: {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def subcircuits(text):
    """Ports and instances of every subcircuit in a netlist text."""
    found, current = {}, None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[current]["instances"].append((keyword, nodes[-1].lower()))
    return found


def metered(text, supply="vdd"):
    """Every subcircuit of a leaf netlist behind a 0 V meter in its supply
    port, so a deck can read each leaf's supply current in place."""
    cells = subcircuits(text)
    if not cells:
        raise SpiceError("the netlist holds no subcircuit")
    renamed = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1].lower() in cells:
            line = " ".join([words[0], words[1] + "_core", *words[2:]])
        renamed.append(line)
    for name, cell in cells.items():
        if supply not in cell["ports"]:
            raise SpiceError(f"subcircuit {name} has no port {supply}")
        inner = ["vdd_core" if port == supply else port for port in cell["ports"]]
        renamed += [f".subckt {name} {' '.join(cell['ports'])}",
                    f"vsupply {supply} vdd_core 0",
                    f"xcore {' '.join(inner)} {name}_core",
                    f".ends {name}"]
    return "\n".join(renamed) + "\n"


def leaf_paths(top, texts, leaves):
    """Instance paths from the subcircuit top down to every leaf, each with
    the subcircuits it passes through."""
    cells = {}
    for text in texts:
        cells |= subcircuits(text)
    leaves = {name.lower() for name in leaves}
    if top.lower() not in cells:
        raise SpiceError(f"subcircuit {top} is not defined")

    paths = []

    def walk(name, path, chain):
        for instance, child in cells[name]["instances"]:
            if child in leaves:
                paths.append((".".join([*path, instance]), [*chain, child]))
            elif child in cells:
                walk(child, [*path, instance], [*chain, child])
            elif not child.startswith("sky130_fd_pr__"):
                raise SpiceError(f"subcircuit {child} in {name} is not defined")

    walk(top.lower(), [], [])
    return paths


def run_counted(command, folder, environment):
    """Output, exit status and CPU seconds of one child, its own rusage
    taken as it is reaped, so decks that run side by side are told apart."""
    process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    with process.stdout:
        output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return output, process.returncode, usage.ru_utime + usage.ru_stime


def run_deck(body_path, run_dir, figures=(), header=None, netlist=None, levels=(), may_fail=()):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    for label, path in (("header", header), ("netlist", netlist), ("body", body_path), *(("level", level) for level in levels)):
        if not path or not Path(path).is_file():
            raise SpiceError(f"{label} file missing: {path}")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = Path(body_path).stem
    deck = run_dir / f"{stem}.cir"
    log = run_dir / f"{stem}.log"
    deck.write_text(compose(Path(body_path).read_text(), header, netlist, levels))
    (run_dir / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir.resolve()), OMP_NUM_THREADS="1")
    output, returncode, cpu_s = run_counted(["ngspice", "-b", deck.name], run_dir, environment)
    log.write_text(output + f"* ngspice CPU {cpu_s:.1f} s\n")
    print(f"* {run_dir.name}/{stem}: {cpu_s:.1f} s of ngspice CPU", flush=True)

    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {deck} (log {log})")
    try:
        return parse_log(output, figures, may_fail)
    except SpiceError as error:
        raise SpiceError(f"{error} (log {log})") from None
