import re
import subprocess
from pathlib import Path

from .parameters import ModelError

# Gmin stepping that fails before source stepping succeeds is no failure, so only the outcomes count.
TROUBLE = re.compile(r"error|source stepping failed|no convergence|iteration limit|too small|aborted|not available|"
                     r"cannot open|is not a valid|interrupted", re.IGNORECASE)


class Run:
    """One ngspice deck running in its own folder, with its log beside it."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in self.folder.glob("*.dat"):
            old.unlink()
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.error_path = self.folder / f"{name}.err"
        self.process = None

    def start(self):
        # Notes on stderr land inside printed numbers when both streams share a file.
        self.log = open(self.log_path, "w")
        self.errors = open(self.error_path, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.folder, stdout=self.log,
                                            stderr=self.errors)
        except OSError as error:
            self.close()
            raise ModelError(f"ngspice cannot be started ({error})") from None
        return self

    def close(self):
        self.log.close()
        self.errors.close()

    def finish(self):
        """Waits for the run, and raises ModelError if ngspice failed or complained."""
        self.process.wait()
        self.close()
        text = "\n".join(path.read_text(errors="replace") for path in (self.log_path, self.error_path))
        trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
        if self.process.returncode != 0 or trouble:
            complaint = " / ".join(trouble[:3]) or f"ngspice exited with code {self.process.returncode}"
            raise ModelError(f"{self.deck.stem}: ngspice failed ({complaint}), see {self.log_path}")

    def stop(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
            self.close()


def run_all(runs, parallel):
    """Runs the decks, at most parallel at once. Every run is waited for before the first failure is raised."""
    waiting = list(runs)
    running = []
    failures = []
    while waiting or running:
        while waiting and len(running) < parallel:
            running.append(waiting.pop(0).start())
        try:
            running.pop(0).finish()
        except ModelError as error:
            failures.append(str(error))
    if failures:
        raise ModelError("; ".join(failures))


def header_lines(header, netlist, *more):
    return [f".include {Path(path).resolve()}" for path in (header, netlist, *more)]
