"""ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR = re.compile(r"(?im)^(?:error|fatal)\b.*$|simulation interrupted|timestep too small|singular matrix")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set in the environment, as a dict of numbers and names."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vcore": float(os.environ["SIGNOFF_VCORE"]),
            "coil_q": float(os.environ["SIGNOFF_COIL_Q"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


STOPPED = re.compile(r"(?im)^\s*\d+\s*: condition met: stop\s+when\s+(.*?)\s*$")
INTERRUPTED = re.compile(r"(?im)^(?:tran )?simulation interrupted\s*$")


def run(name, body, folder, vectors, analysis, *, includes=(), control="", timeout=10800, stop_when=None,
        cancel=None, save_only=False):
    """Run one deck and return its vectors as arrays keyed by name.

    body holds the circuit lines, analysis the analysis command of the .control block,
    vectors the names to write with wrdata (the first column of the file is the sweep).
    stop_when, an ngspice condition such as "v(done) > 1.7", ends a transient early where
    it is met; that interruption alone is not an error, and the data run up to it.
    A list or tuple of conditions instead names the stops that the analysis text sets itself
    (stop when, commands, delete all, resume), each written as ngspice prints it: every one
    must be met once and in that order, and only those interruptions are not errors.
    cancel, a threading.Event, ends the run from another thread; a cancelled run raises
    Cancelled and returns nothing.
    save_only keeps only the written vectors in ngspice's memory, which otherwise holds every
    node of a transient: a 100-cycle loop run held 4.4 GB, and four side by side ran the machine
    out of memory. The control lines and stop_when may then use those vectors alone.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    lines = [f"* {name}"]
    lines += [f".include {path}" for path in includes]
    stop = [f"stop when {stop_when}"] if isinstance(stop_when, str) and stop_when else []
    save = [f"save {' '.join(vectors)}"] if save_only else []
    lines += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              *save, *stop, analysis, control, f"wrdata {data} {' '.join(vectors)}", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    # one write a line, so that runs in threads side by side do not mix their lines
    sys.stdout.write(f"  ngspice {deck.name}\n")
    sys.stdout.flush()
    returncode, text = execute(deck, timeout, cancel)
    log.write_text(text)
    bad = ERROR.findall(stopped_as_asked(text, stop_when))
    if returncode or bad or not data.exists():
        raise SimulationError(f"{deck.name} failed (exit {returncode}): {bad[:2] or 'no data written'}; see {log}")
    return read_wrdata(data), text


class Cancelled(SimulationError):
    pass


def execute(deck, timeout, cancel=None):
    """Exit code and output (stdout, then stderr) of ngspice on one deck in its folder."""
    # Output goes to files, not pipes, so that a long log cannot stall the run while it is polled
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], stdout=out, stderr=err, text=True, cwd=deck.parent)
        started = time.monotonic()
        try:
            while True:
                try:
                    returncode = process.wait(timeout=1 if cancel is not None else timeout)
                    break
                except subprocess.TimeoutExpired:
                    pass
                if cancel is not None and cancel.is_set():
                    raise Cancelled(f"{deck.name} was cancelled")
                if time.monotonic() - started > timeout:
                    raise SimulationError(f"{deck.name} ran past {timeout} s")
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
        out.seek(0)
        err.seek(0)
        return returncode, out.read() + err.read()


def stopped_as_asked(text, stop_when):
    """The log less the interruptions that stop_when asked for, so that any other is an error."""
    if not stop_when:
        return text
    met = STOPPED.findall(text)
    if not isinstance(stop_when, str):
        asked = [" ".join(condition.split()) for condition in stop_when]
        if [" ".join(condition.split()) for condition in met] != asked:
            raise SimulationError(f"the run stopped on {met!r}, not once each on {asked!r} in turn")
        return INTERRUPTED.sub("", text, count=len(asked))
    if not met:
        return text
    if len(met) != 1 or " ".join(met[0].split()) != " ".join(stop_when.split()):
        raise SimulationError(f"the run stopped on {met!r}, not once on {stop_when!r}")
    return INTERRUPTED.sub("", text, count=1)


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector (an AC result) comes as two columns of the same name, real then
    imaginary, and is returned as one complex array.
    """
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    names = lines[0].split()
    if not names or any(NUMBER.fullmatch(name) for name in names):
        raise SimulationError(f"{path}: first line holds no vector names (set wr_vecnames)")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise SimulationError(f"{path}: expected {len(names)} columns and two rows or more")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: holds a value that is not finite")

    # pair the real and imaginary columns of complex vectors
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise SimulationError(f"{path}: vector {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def measures(text, names):
    """Values of .meas results in an ngspice log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*({NUMBER.pattern})(?![\w.])", text)
        if not match or not np.isfinite(float(match[1])):
            raise SimulationError(f"measure {name} failed or is missing")
        found[name] = float(match[1])
    return found
