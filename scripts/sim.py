# Typical-corner modulator run with its progress

import pathlib
import subprocess
import sys
import time

CONFIG = "signoff/bunif.toml"
BENCH = "modulator"
LOG = pathlib.Path("build/signoff/bunif.sim.modulator/spec/modulator/tt/command.log")


def follow(process):
    """Print the bench's log as it grows, until signoff ends."""
    shown = 0
    while True:
        finished = process.poll() is not None
        text = LOG.read_text(errors="replace") if LOG.exists() else ""
        end = len(text) if finished else text.rfind("\n") + 1
        if end > shown:
            print(text[shown:end], end="", flush=True)
            shown = end
        if finished:
            return
        time.sleep(2)


def main():
    # Clear the last run's log, so that its lines are not shown again
    LOG.unlink(missing_ok=True)

    # Run the typical corner alone, without its mismatch samples
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0"]
    print(" ".join(command), flush=True)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    follow(process)
    print(process.stdout.read(), end="", flush=True)
    return process.wait()


if __name__ == "__main__":
    sys.exit(main())
