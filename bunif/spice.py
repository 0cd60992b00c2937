# Ngspice runs for command benches

import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Log lines that void a run. A failed operating point that falls back to a
# transient one is caught too, because it leaves latches metastable. A failed
# gmin stepping alone is not, because ngspice then goes on to source stepping,
# which either completes the operating point or reports its own failure.
FATAL = re.compile(
    r"(^|\s)error|timestep too small|simulation\(s\) aborted"
    r"|source stepping failed|transient op started|no such vector|not available or has zero length",
    re.IGNORECASE,
)


# A finished transient operating point is kept where it only seeds later
# operating points, which must then converge by Newton alone.
TRANSIENT_OP = re.compile(r"source stepping failed|transient op started", re.IGNORECASE)


def fatal_lines(log, accept_transient_op=False):
    """Log lines that void a run.

    With accept_transient_op a finished transient operating point is kept.
    """
    lines = [line for line in log.splitlines() if FATAL.search(line)]
    if accept_transient_op and any("transient op finished successfully" in line.lower() for line in log.splitlines()):
        lines = [line for line in lines if not TRANSIENT_OP.search(line)]
    return lines


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner context that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    context = {name[8:].lower(): os.environ[name] for name in names}
    context["vdd"] = float(context["vdd"])
    context["temp"] = float(context["temp"])
    context["seed"] = os.environ.get("SIGNOFF_SEED", "")
    context["dir"] = pathlib.Path(context["dir"])
    return context


def write_spiceinit(folder, reference_values=False):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if not reference_values:
        lines.append("set norefvalue")
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_cells(names):
    """The kit's standard-cell subcircuits of the given names, as netlist text."""
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = path.read_text()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if match.group(1) in names:
            found[match.group(1)] = match.group(0)
    missing = set(names) - set(found)
    if missing:
        raise SimulationError("kit cells not found: " + ", ".join(sorted(missing)))
    return "\n".join(found[name] for name in sorted(found))


def deck(title, context, body, includes=()):
    """A deck on the corner's header and the signed-off cells, plus parent levels.

    Kit cells that only the testbench uses are added, because the cell
    netlist holds just those that the signed-off cells instantiate.
    """
    netlist = pathlib.Path(context["netlist"]).read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE))
    sources = [body] + [(ROOT / path).read_text() for path in includes]
    used = {name for text in sources for name in re.findall(r"\b(sg13g2_\w+)\s*(?:[;$].*)?$", text, re.MULTILINE)}
    lines = [f"* {title}", f".include {context['header']}", f".include {context['netlist']}"]
    lines += [f".include {ROOT / path}" for path in includes]
    extra = sorted(used - defined)
    if extra:
        lines.append(kit_cells(extra))
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(text, name, folder, accept_transient_op=False, progress=None):
    """Run one deck and return its log; any ngspice error raises.

    With progress = (period, cycles) the transient's cycles are printed as
    they pass.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, reference_values=progress is not None)
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {name} in {folder.name}", flush=True)
    if progress is None:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        returncode, log = result.returncode, result.stdout + result.stderr
    else:
        returncode, log = run_with_progress(path, name, *progress)
    (folder / f"{name}.log").write_text(log)
    bad = fatal_lines(log, accept_transient_op)
    if returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return log


REFERENCE = re.compile(r"\s*Reference value\s*:\s*(\S+)\s*")


def run_with_progress(path, name, period, cycles, reports=20):
    """Run a transient deck and print its cycles as they pass.

    ngspice prints its reference value (the transient's time) only outside
    batch mode, so the deck runs as a script on an empty standard input, and
    its log is judged as in batch mode.
    """
    process = subprocess.Popen(["ngspice", path.name], cwd=path.parent, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    step = max(1, cycles // reports)
    shown = 0
    kept = []
    pending = b""
    while True:
        chunk = process.stdout.read1(65536)
        if not chunk:
            break
        pending += chunk
        *pieces, pending = re.split(rb"[\r\n]", pending)
        for piece in pieces:
            line = piece.decode(errors="replace")
            match = REFERENCE.fullmatch(line)
            if not match:
                kept.append(line)
                continue
            try:
                cycle = int(float(match.group(1)) / period)
            except ValueError:
                kept.append(line)
                continue
            if cycle >= shown + step:
                shown = cycle - cycle % step
                print(f"{name}: cycle {shown} of {cycles}", flush=True)
    kept.append(pending.decode(errors="replace"))
    returncode = process.wait()
    return returncode, "\n".join(kept)


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real data) by lower-case name."""
    data = pathlib.Path(path).read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise SimulationError(f"{path}: no data section")
    header = data[:cut].decode()
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.MULTILINE))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: garbled header") from error
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: complex data is not read here")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:")[-1], re.MULTILINE)
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    body = data[cut + len(marker):]
    if marker == b"Binary:\n":
        values = np.frombuffer(body[: 8 * count * points], dtype="<f8")
    else:
        tokens = body.decode().split()
        values = np.array([float(token) for index, token in enumerate(tokens) if index % (count + 1)])
    if values.size != count * points or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: expected {count} x {points} finite values")
    table = values.reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}
