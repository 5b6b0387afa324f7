"""Paused ngspice transients"""

import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import spice


class Session:
    """One transient in ngspice's pipe mode, paused at chosen times so that sources can be moved.

    A pause stops at the first time point past the requested time. While paused, the vectors so far
    can be read and a source's parameters altered; the transient then resumes where it stopped, so
    nothing before the pause is simulated twice.
    """

    def __init__(self, deck, folder, name, minutes=60):
        self.folder = Path(folder).resolve()
        self.name = name
        self.deadline = time.monotonic() + minutes * 60
        self.minutes = minutes
        self.started = False
        self.count = 0
        self.log = []
        deck, found = re.subn(r"(?im)^\.end\s*$", ".end", deck, count=1)
        if not found:
            raise spice.SimulationError(f"{name}.sp has no .end line")
        (self.folder / f"{name}.sp").write_text(deck)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(spice._init_dir(self.folder, name)),
                                    "OMP_NUM_THREADS": "1"}
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command("set filetype=binary", f"source {name}.sp")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Send commands and wait until ngspice has done them; return what they printed."""
        self.count += 1
        marker = f"session-mark-{self.count}"
        for text in (*commands, f"echo {marker}"):
            self.process.stdin.write(text + "\n")
        self.process.stdin.flush()
        printed = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.1))
            except queue.Empty:
                self.close()
                raise spice.SimulationError(f"{self.name} ran out of time after {self.minutes} minutes") from None
            if line is None:
                self._save()
                raise spice.SimulationError(f"{self.name}: ngspice ended early: "
                                            + "".join(printed[-5:]).strip())
            if line.strip() == marker:
                break
            printed.append(line)
        text = "".join(printed)
        self.log.append(text)
        found = spice.ERROR.search(text)
        if found:
            self._save()
            self.close()
            line = text[found.start():].split("\n", 1)[0]
            raise spice.SimulationError(f"{self.folder / self.name}.sp: {line.strip()}")
        return text

    def run_to(self, moment):
        """Run on to the first time point past moment (s) and pause there."""
        # Clear the last stop only once running
        # "delete all" also drops the deck's .save lines, and before the first run that would
        # make ngspice keep every node and device vector.
        if self.started:
            text = self.command("delete all", f"stop when time > {moment:.6e}", "resume")
        else:
            text = self.command(f"stop when time > {moment:.6e}", "run")
        self.started = True
        if "condition met" not in text:
            self._save()
            raise spice.SimulationError(f"{self.name}: the transient ended before {moment * 1e9:.4f} ns")
        return text

    def alter(self, target, values):
        """Set a source's parameter, for example alter("@vref[pulse]", [...]) or alter("@vpre[dc]", 0.3)."""
        if isinstance(values, (int, float)):
            self.command(f"alter {target} = {values:.6e}")
            return
        listed = " ".join(f"{value:.6e}" for value in values)
        self.command(f"alter {target} = [ {listed} ]")

    def vectors(self):
        """The saved vectors up to the pause."""
        raw = self.folder / f"{self.name}.raw"
        if raw.exists():
            raw.unlink()
        self.command(f"write {raw.name}")
        if not raw.exists():
            raise spice.SimulationError(f"{self.name}: no raw file was written")
        return spice.read_raw(raw)

    def cpu_seconds(self):
        """CPU time that ngspice has used so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return float("nan")
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def steps(self):
        """Time points so far."""
        found = re.search(r"=\s*([-+0-9.eE]+)", self.command("print length(time)"))
        if not found:
            raise spice.SimulationError(f"{self.name}: no time point count")
        return int(float(found[1]))

    def _save(self):
        (self.folder / f"{self.name}.log").write_text("".join(self.log))

    def close(self):
        self._save()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=20)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
