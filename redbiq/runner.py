"""ngspice runner: one batch deck, or one interactive session."""
from __future__ import annotations

import queue
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import DataError


class RunError(DataError):
    """ngspice could not run, ran over its time, or stopped."""


# The sign-off tool's own simulator settings (hsa: multi-finger devices are modelled as the kit
# means; without it they run ~6% off). The sourcepath is set with `setcs`: `set` lowercases
# it, which breaks under a folder with capitals.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

LOG_FAIL = re.compile(r"^\s*(error|fatal)\b.*$|^.*simulation\(s\) aborted.*$"
                      r"|^.*could not find a valid modelname.*$", re.I | re.M)


def _fresh(run, root, extra=""):
    run = Path(run)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text(SPICEINIT + extra + f"setcs sourcepath = ( {root} )\n")
    return run


def run_deck(run, deck_text, root, ngspice="ngspice", timeout_s=1800, error=RunError):
    """Run one deck in batch mode in the folder `run` (cleared first: no value is reused);
    returns the log, also written to run/run.log. A missing ngspice, a time-out or a non-zero
    exit raises `error`."""
    run = _fresh(run, root)
    (run / "deck.cir").write_text(deck_text)
    try:
        proc = subprocess.run([ngspice, "-b", "deck.cir"], cwd=run,
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise error(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran over {timeout_s} s in {run}") from None
    log = proc.stdout + proc.stderr
    (run / "run.log").write_text(log)
    if proc.returncode != 0:
        bad = LOG_FAIL.search(log)
        why = f": {bad.group(0).strip()}" if bad else ""
        raise error(f"ngspice exit {proc.returncode} in {run}{why} (see run.log)")
    return log


class Session:
    """One ngspice process in pipe mode (`ngspice -p deck.cir`) in the folder `run` (cleared
    first). command(lines) sends control lines and returns what ngspice printed for them; the
    whole transcript goes to run/session.log. The deck is read once; `alterparam` and `reset`
    change it between analyses. A load that prints an error, a time-out, or ngspice stopping
    raises `error`."""

    def __init__(self, run, deck_text, root, ngspice="ngspice", timeout_s=1800, error=RunError):
        self.run = _fresh(run, root, "set noaskquit\n")
        self.error = error
        self.timeout_s = timeout_s
        self.count = 0
        (self.run / "deck.cir").write_text(deck_text)
        self._log = open(self.run / "session.log", "w")
        try:
            self.proc = subprocess.Popen([ngspice, "-p", "deck.cir"], cwd=self.run,
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, bufsize=0)
        except FileNotFoundError:
            self._log.close()
            raise error(f"{ngspice}: not found") from None
        self._lines = queue.Queue()
        self._reader = threading.Thread(target=self._read, daemon=True)
        self._reader.start()
        try:
            load = self.command([])
            bad = LOG_FAIL.search(load)
            if bad:
                raise error(f"ngspice in {self.run}: {bad.group(0).strip()} (see session.log)")
        except BaseException:
            self.close()
            raise

    def _read(self):
        for raw in iter(self.proc.stdout.readline, b""):
            self._lines.put(raw.decode(errors="replace"))
        self._lines.put(None)

    def command(self, lines):
        """Send `lines`, then an echo of a mark; return the text printed up to the mark."""
        self.count += 1
        mark = f"@@redbiq-end-{self.count}@@"
        try:
            self.proc.stdin.write(("\n".join([*lines, f"echo {mark}"]) + "\n").encode())
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise self._stopped() from None
        out = []
        while True:
            try:
                line = self._lines.get(timeout=self.timeout_s)
            except queue.Empty:
                self.close()
                raise self.error(f"ngspice ran over {self.timeout_s} s in {self.run}") from None
            if line is None:
                self._log.write("".join(out))
                raise self._stopped()
            if line.strip().endswith(mark) and "echo" not in line:
                break
            out.append(line)
        text = "".join(out)
        self._log.write(text)
        self._log.flush()
        return text

    def _stopped(self):
        try:
            rc = self.proc.wait(timeout=10)
        except subprocess.TimeoutExpired:
            rc = None
        self.close()
        return self.error(f"ngspice stopped (exit {rc}) in {self.run} (see session.log)")

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write(b"quit\n")
                self.proc.stdin.close()
                self.proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        if not self._log.closed:
            self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
