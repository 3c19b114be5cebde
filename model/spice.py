#------------------------------------------------------------------------------
# spice.py   deck filling and ngspice runs for the model bench
#------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")


class SpiceError(Exception):
    pass


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def fill(template, values):
    """Deck text with every @NAME@ replaced; a marker left over is an error."""
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise SpiceError(f"deck markers without a value: {' '.join(left)}")
    return text


def deck_text(name, values):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        return fill(handle.read(), values)


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

class Job:
    def __init__(self, name, text, folder, after=()):
        self.name = name
        self.text = text
        self.folder = folder
        self.after = tuple(after)
        self.process = None
        self.started = None
        self.seconds = None

    @property
    def log(self):
        return os.path.join(self.folder, "run.log")

    def start(self):
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, "run.sp"), "w") as handle:
            handle.write(self.text)
        shutil.copy(os.path.join(ROOT, ".spiceinit"), os.path.join(self.folder, ".spiceinit"))
        self.started = time.monotonic()
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(
                ["ngspice", "-b", "run.sp"], cwd=self.folder,
                stdout=log, stderr=subprocess.STDOUT)

    def finish(self):
        self.seconds = time.monotonic() - self.started
        code = self.process.returncode
        with open(self.log, errors="replace") as handle:
            text = handle.read()
        if code != 0:
            raise SpiceError(f"{self.name}: ngspice exited with {code}; see {self.log}")
        check_log(self.name, text, self.log)
        return text


# A stop breakpoint of the deck's own pauses the transient, and ngspice then
# reports the pause on the next line as a doAnalyses message whose text can
# be left over from the operating point. The deck checks the time reached.
STOP = re.compile(r"^\d+\s*: condition met: stop\b")


def check_log(name, text, path="run.log"):
    """Refuse a log with an ngspice error or a failed measurement."""
    previous = ""
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        paused = STOP.match(previous) and stripped.startswith("doAnalyses:")
        previous = stripped
        if paused:
            continue
        if stripped.startswith("Error") or re.search(r"\bmeas\w*\b.*\bfailed", stripped.lower()):
            raise SpiceError(f"{name}: {stripped} (see {path})")
        if stripped.startswith("doAnalyses:") or "timestep too small" in stripped:
            raise SpiceError(f"{name}: {stripped} (see {path})")


def run_jobs(jobs, parallel=2, on_done=None):
    """Run jobs at most parallel at a time, each once its predecessors are done.

    on_done(job, log_text) is called as each finishes and may add jobs to
    jobs (a list). Every log text is returned by name.
    """
    results = {}
    running = []
    waiting = list(jobs)
    try:
        while waiting or running:
            for job in list(waiting):
                if len(running) >= parallel:
                    break
                if all(name in results for name in job.after):
                    waiting.remove(job)
                    job.start()
                    running.append(job)
            if not running and waiting:
                names = " ".join(job.name for job in waiting)
                raise SpiceError(f"jobs wait on runs that never come: {names}")
            time.sleep(0.2)
            for job in list(running):
                if job.process.poll() is None:
                    continue
                running.remove(job)
                results[job.name] = job.finish()
                if on_done is not None:
                    for extra in on_done(job, results[job.name]) or ():
                        waiting.append(extra)
    finally:
        for job in running:
            if job.process.poll() is None:
                job.process.kill()
                job.process.wait()
    return results


#------------------------------------------------------------------------------
# Log lines
#------------------------------------------------------------------------------

def tagged_rows(text, tag, width):
    """Numbers of every log line that starts with tag, width of them a line."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SpiceError(f"line '{line.strip()}' has {len(fields) - 1} values, not {width}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SpiceError(f"unreadable line '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise SpiceError(f"line '{line.strip()}' holds a value that is not a number")
        rows.append(values)
    return np.array(rows).reshape(-1, width)


def named_value(text, name):
    """The number of the last 'name = number' line."""
    found = None
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found = float(match.group(1))
            except ValueError:
                raise SpiceError(f"unreadable value in '{line.strip()}'") from None
    if found is None or not np.isfinite(found):
        raise SpiceError(f"no value for {name}")
    return found


def read_columns(path, count):
    """Columns of a wrdata file with one header line."""
    if not os.path.isfile(path):
        raise SpiceError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != count:
            raise SpiceError(f"{path}: header has {len(header)} names, not {count}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"{path}: unreadable line: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data
