# Logic bench: calibration engine and model in Icarus

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from bunif import bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
DESIGN = ("rtl/bunif_cal.sv", "model/bunif_model.sv")
CASE_BENCH = ("tb/bunif_cal_tb.sv", "bunif_cal_tb")
RESET_BENCH = ("tb/bunif_cal_reset_tb.sv", "bunif_cal_reset_tb")
RESET_CASE = "tt"
TOOLS = ("iverilog", "vvp")

# Case settings that the bench takes and the model never sees
SETTINGS = {"expect", "reset_cycle", "model_seed"}

RESULT = re.compile(r"^(PASS|FAIL) (\S+): (.*)$")
COUNT = re.compile(r"^(unknown_outputs|checks) = (\d+)\s*$")


class LogicError(RuntimeError):
    pass


def read_case(path):
    """Model parameter lines, bench settings and the f0 table of one case file."""
    path = pathlib.Path(path)
    parameters, settings, f0, seen = [], {}, {}, set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise LogicError(f"{path.name}:{number}: expected 'name value', got {line!r}")
        name, value = words
        if name in seen:
            raise LogicError(f"{path.name}:{number}: {name} given twice")
        seen.add(name)
        if name in SETTINGS:
            settings[name] = value
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise LogicError(f"{path.name}:{number}: {value!r} is not a number") from None
        if not np.isfinite(number_value):
            raise LogicError(f"{path.name}:{number}: {name} is not finite")
        match = re.fullmatch(r"f0_(\d\d)", name)
        if match:
            f0[int(match.group(1))] = number_value
        parameters.append(f"{name} {value}")

    if sorted(f0) != list(range(bench.CODES)) or min(f0.values()) <= 0:
        raise LogicError(f"{path.name}: f0_00 to f0_{bench.CODES - 1} must all be given and positive")
    if settings.get("expect") not in ("error", "code"):
        raise LogicError(f"{path.name}: 'expect error' or 'expect code' is missing")
    for name in ("reset_cycle", "model_seed"):
        if not settings.get(name, "0").isdigit():
            raise LogicError(f"{path.name}: {name} must be a whole number")
    return parameters, settings, np.array([f0[code] for code in range(bench.CODES)])


def best_code(f0):
    """The code whose natural frequency is nearest the notch."""
    return int(np.argmin(np.abs(np.asarray(f0) - bench.NOTCH)))


def parse_case_log(text, name):
    """Whether the case passed, and its result line; anything but one result line raises."""
    results = [RESULT.match(line.strip()) for line in text.splitlines()]
    results = [match for match in results if match]
    if len(results) != 1:
        raise LogicError(f"case {name}: {len(results)} PASS or FAIL lines in its log")
    verdict, case, _ = results[0].groups()
    if case != name:
        raise LogicError(f"case {name}: result line names case {case}")
    return verdict == "PASS", results[0].group(0)


def parse_reset_log(text):
    """Unknown outputs counted by the reset test, and how many checks it made."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise LogicError(f"reset test printed {match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"unknown_outputs", "checks"}:
        raise LogicError("reset test printed no unknown_outputs or checks count")
    if counts["checks"] == 0:
        raise LogicError("reset test made no checks")
    return counts["unknown_outputs"], counts["checks"]


def compile_bench(folder, source, top):
    output = folder / f"{top}.vvp"
    files = [str(ROOT / path) for path in (source,) + DESIGN]
    missing = [path for path in files if not pathlib.Path(path).is_file()]
    if missing:
        raise LogicError("missing source: " + ", ".join(missing))
    print(f"compiling {top}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)] + files,
                            capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return output


def simulate(folder, program, name, plusargs):
    result = subprocess.run(["vvp", "-n", str(program)] + plusargs, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {result.returncode} (see {folder / (name + '.log')})")
    return log


def write_parameters(folder, name, parameters):
    path = folder / f"{name}.params"
    path.write_text("\n".join(parameters) + "\n")
    return path


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError("tool not found: " + ", ".join(missing))

    # Compile both benches
    case_program = compile_bench(folder, *CASE_BENCH)
    reset_program = compile_bench(folder, *RESET_BENCH)

    # Run every case
    paths = sorted(CASES.glob("*.txt"))
    if not paths:
        raise LogicError(f"no cases in {CASES.relative_to(ROOT)}")
    failures = 0
    for path in paths:
        name = path.stem
        parameters, settings, f0 = read_case(path)
        plusargs = [f"+case={name}", f"+model_params={write_parameters(folder, name, parameters)}",
                    f"+model_seed={settings.get('model_seed', '1')}",
                    f"+reset_cycle={settings.get('reset_cycle', '0')}"]
        if settings["expect"] == "error":
            plusargs.append("+expect_error=1")
        else:
            plusargs += ["+expect_error=0", f"+best_code={best_code(f0)}"]
        passed, line = parse_case_log(simulate(folder, case_program, name, plusargs), name)
        failures += not passed
        print(f"case {line}", flush=True)

    # Run the reset test on the typical case's parameters
    parameters, settings, _ = read_case(CASES / f"{RESET_CASE}.txt")
    plusargs = [f"+model_params={write_parameters(folder, 'reset', parameters)}",
                f"+model_seed={settings.get('model_seed', '1')}"]
    unknown, checks = parse_reset_log(simulate(folder, reset_program, "reset", plusargs))
    print(f"reset test: {unknown} unknown outputs in {checks} checks", flush=True)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
