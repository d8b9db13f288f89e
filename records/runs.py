import re
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import RecordError

BUILD = Path("build/records")
RECORDS_CONFIG = "records/legrms.records.toml"
MAIN_CONFIG = "signoff/legrms.toml"
CORES = 3                   # ngspice runs at once, over every step
MODEL_CORES = 3             # the model bench's top run, block runs and noise runs overlap
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Step:
    bench: str
    config: str
    at: tuple = ()          # (parameter, values) swept with --at

    def points(self, corner):
        """(label as signoff prints it, run folder name) of every point."""
        if not self.at:
            return [(corner, corner)]
        name, values = self.at
        return [(f"{corner} {name}={value}", f"{corner}_{name}_{value}") for value in values]

    def out(self, corner):
        return BUILD / f"{self.bench}_{corner}"

    def log(self, corner):
        return BUILD / f"{self.bench}_{corner}.log"

    def folder(self, corner, point):
        return self.out(corner) / "spec" / self.bench / point

    @property
    def cores(self):
        if self.bench == "model":
            return MODEL_CORES
        return min(CORES, len(self.at[1]) if self.at else 1)

    def command(self, corner):
        words = ["signoff", "sim", self.config, self.bench, "--corner", corner, "--samples", "0"]
        if self.at:
            name, values = self.at
            words += ["--at", f"{name}={','.join(values)}"]
        return words + ["-j", str(self.cores), "--out", str(self.out(corner))]


CREST_NAMES = ("square", "sine", "triangle", "pulse2", "tones", "pulse3", "pulse4")
DUTIES = ("0.5", "0.7", "0.9")

# The model bench stays in the main configuration, because it is a command bench whose cell
# list and rows belong to the sign-off.
STEPS = (
    Step("sd_dc", RECORDS_CONFIG),
    Step("wake", RECORDS_CONFIG, ("ipk", ("10u", "20u", "30u"))),
    *(Step(f"crest_{name}", RECORDS_CONFIG) for name in CREST_NAMES),
    Step("unipolar", RECORDS_CONFIG, ("duty", DUTIES)),
    Step("model", MAIN_CONFIG),
)
NOMINAL_WAKE = "20u"


def step(bench):
    for one in STEPS:
        if one.bench == bench:
            return one
    raise RecordError(f"no records step {bench}")


def simulate(one, corner):
    """Run one step through signoff, keep its output in the step's log, and return the minutes it took."""
    BUILD.mkdir(parents=True, exist_ok=True)
    command = one.command(corner)
    started = time.monotonic()
    with open(one.log(corner), "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, text=True)
    minutes = (time.monotonic() - started) / 60
    with open(one.log(corner), "a") as log:
        log.write(f"exit {result.returncode} after {minutes:.2f} min\n")
    return minutes


def simulate_all(jobs, cores=CORES):
    """Run (step, corner) jobs, as many at once as their cores allow, in the order given.

    Returns the minutes of each job. A job that needs more cores than there are runs alone.
    """
    minutes = {}
    waiting = list(jobs)
    running = {}
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        while waiting or running:
            # Jobs start in order, so that one with many cores is not passed over for ever.
            busy = sum(one.cores for one, _ in running.values())
            if waiting and (busy + waiting[0][0].cores <= cores or not running):
                job = waiting.pop(0)
                print(f"records: {job[1]}: {' '.join(job[0].command(job[1]))}", flush=True)
                running[pool.submit(simulate, *job)] = job
                continue
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                minutes[job] = future.result()
                print(f"records: {job[1]}: {job[0].bench} took {minutes[job]:.1f} min", flush=True)
    return minutes


def logged_minutes(one, corner):
    """Minutes that the last run of a step took, from the end of its log, or None."""
    try:
        lines = one.log(corner).read_text().splitlines()
    except OSError:
        return None
    for line in reversed(lines):
        match = re.fullmatch(r"exit -?\d+ after (\S+) min", line)
        if match:
            return float(match.group(1))
    return None


def figures_of(path):
    """name = number lines of a post or run log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def summary(one, corner, label):
    """The line that signoff printed for one point, without its label, or None."""
    try:
        lines = one.log(corner).read_text().splitlines()
    except OSError:
        return None
    prefix = f"{one.bench} {label}: "
    for line in lines:
        if line.startswith(prefix):
            return line[len(prefix):]
    return None


def printed(one, corner, label, point):
    """Every figure that signoff printed for one point, deck and post script together.

    A point that printed none raises RecordError with the reason that signoff gave.
    """
    text = summary(one, corner, label)
    if text is None:
        try:
            lines = one.log(corner).read_text().strip().splitlines()
        except OSError:
            raise RecordError(f"{one.log(corner)} is missing, so the step was not run") from None
        said = [line for line in lines if not line.startswith(("$ ", "exit "))][-2:]
        raise RecordError(f"signoff printed no line for {one.bench} {label}: {' / '.join(said) or 'nothing'}")
    figures = {}
    for word in text.split(", "):
        name, equals, value = word.partition("=")
        try:
            if not equals or not re.fullmatch(r"\w+", name):
                raise ValueError
            figures[name] = float(value)
        except ValueError:
            raise RecordError(text) from None
    if not figures:
        raise RecordError(text)

    # The post script's own file keeps one more digit than the summary line.
    post = one.folder(corner, point) / "post.log"
    if post.is_file():
        figures.update((name, value) for name, value in figures_of(post).items() if name in figures)
    return figures


def view(one, corner):
    """extracted where signoff simulated the drawn tl_core, schematic where it did not."""
    try:
        lines = one.log(corner).read_text().splitlines()
    except OSError:
        lines = []
    for line in lines:
        match = re.match(r"Not a sign-off\. Schematic of (.*?); runs in", line)
        if match:
            return "schematic" if "tl_core" in match.group(1).split(", ") else "extracted"
        if line.startswith("Not a sign-off."):
            return "extracted"

    # Without the log, the extraction folder that signoff leaves tells the same.
    if not one.out(corner).is_dir():
        raise RecordError(f"{one.out(corner)} is missing")
    return "extracted" if (one.out(corner) / "cells" / "tl_core" / "flat.spice").is_file() else "schematic"


def data_file(one, corner, name, point=None):
    """A file that a run of the step left, such as wave.dat or parameters.json."""
    folder = one.folder(corner, point or corner)
    path = folder / name
    if not path.is_file():
        if not folder.is_dir():
            raise RecordError(f"{folder} is missing (run make records for {corner})")
        raise RecordError(f"{path} is missing")
    return path
