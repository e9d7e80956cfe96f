"""The production trim procedure: python3 -m redbiq.trim (a sign-off command bench).

Procedure (design review R6, R8):
  1. at 27 C, five binary decisions on the -3 dB frequency f0 (f0 rises with the code)
     give c, the highest code whose f0 is not above 1.00 MHz (0 if none); codes c and c+1
     (c+1 only below code 31) are then measured again and the one nearer 1.00 MHz kept
     (on a tie, c);
  2. that code is kept and f0 measured at -40 C and at 85 C;
  3. prints f0_error_pct (27 C), cold_error_pct, hot_error_pct against 1.00 MHz, and code.

A back end is anything with measure(code, temp_c) -> f0 in Hz. Here:
  AcBackend     AC sweep on transistors: one ngspice process per measurement, in its own
                folder with the project root on ngspice's sourcepath; deck = the
                sign-off header (its .temp line replaced for -40 and 85 C) + .include of
                $SIGNOFF_NETLIST and spice/redbiq.spice (which includes redbiq_core) + the
                bench body benches/trim_ac.tmpl with the code filled in (the bench fixture
                drives the trim pins from it). The temperature is
                read back from ngspice's own log (temp_c, a B-source V=temper) and a
                mismatch fails; the run folder is cleared before each run, so no value is
                ever reused; f0 comes from the deck's ac.dat through measure.f_3db.
  TablePlant    a synthetic monotone plant (f0 by code, scaled by temperature) for tests.
(The stepped-tone back end for the model and the tester is not written yet. Its rule, from
the second review of the plan, case 1 (doc/design_review.rst): the tone is at most 50 mVpp
differential, since at 1 MHz each OTA1 pair sees 1.22 times the input and a full-scale tone
compresses gm1 and reads f0 low; and on transistors a transient stepped tone at that level
must read the AC sweep's -3 dB frequency within 0.5%.)

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (work folder), SIGNOFF_TEMP (must
be 27), SIGNOFF_VDD (must match the header's .param vdd), SIGNOFF_CORNER (logged). The
project root is the current folder. Any failed or missing measurement stops the procedure
with a message and a non-zero exit.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import DataError, measure, wrdata

TARGET_HZ = 1.0e6
NBITS = 5
CODE_MAX = (1 << NBITS) - 1
T_TRIM, T_COLD, T_HOT = 27.0, -40.0, 85.0


class TrimError(DataError):
    """The trim procedure cannot go on."""


SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


def _log(msg):
    print(f"# trim: {msg}", file=sys.stderr, flush=True)


# --- the search ----------------------------------------------------------------------

def _checked(f0, code, temp):
    if not isinstance(f0, (int, float)) or not math.isfinite(f0) or f0 <= 0:
        raise TrimError(f"measurement of code {code} at {temp:g} C gave {f0!r}")
    return float(f0)


def search(backend, target=TARGET_HZ, temp=T_TRIM):
    """Five binary decisions, then the nearer of c and c+1. Returns (code, f0)."""
    c = 0
    for bit in reversed(range(NBITS)):
        trial = c | (1 << bit)
        f = _checked(backend.measure(trial, temp), trial, temp)
        _log(f"decision: code {trial:2d} f0 {f:.6g} Hz -> {'keep' if f <= target else 'drop'}")
        if f <= target:
            c = trial
    fc = _checked(backend.measure(c, temp), c, temp)
    _log(f"end: code {c:2d} f0 {fc:.6g} Hz")
    if c == CODE_MAX:
        return c, fc
    f1 = _checked(backend.measure(c + 1, temp), c + 1, temp)
    _log(f"end: code {c + 1:2d} f0 {f1:.6g} Hz")
    if f1 < fc:
        raise TrimError(f"f0 falls from code {c} ({fc:.6g} Hz) to {c + 1} ({f1:.6g} Hz): "
                        "trim is not monotonic")
    if abs(f1 - target) < abs(fc - target):
        return c + 1, f1
    return c, fc


def procedure(backend, target=TARGET_HZ):
    """The whole procedure; returns the printed figures as a list of (name, value)."""
    code, f27 = search(backend, target, T_TRIM)
    cold = _checked(backend.measure(code, T_COLD), code, T_COLD)
    hot = _checked(backend.measure(code, T_HOT), code, T_HOT)

    def err(f):
        return 100.0 * (f / target - 1.0)

    return [("f0_error_pct", err(f27)), ("cold_error_pct", err(cold)),
            ("hot_error_pct", err(hot)), ("code", code)]


# --- synthetic back end (tests) ------------------------------------------------------

class TablePlant:
    """f0(code, T) = table[code] * temp_gain(T); records every measurement in `calls`."""

    def __init__(self, table, temp_gain=None):
        if len(table) != CODE_MAX + 1:
            raise ValueError("table needs one f0 per code")
        self.table = list(table)
        self.temp_gain = temp_gain or (lambda t: 1.0)
        self.calls = []

    def measure(self, code, temp_c):
        if not 0 <= code <= CODE_MAX:
            raise TrimError(f"code {code} out of range")
        self.calls.append((code, temp_c))
        return self.table[code] * self.temp_gain(temp_c)


# --- AC back end on transistors ------------------------------------------------------

_TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.I | re.M)
_VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*([^\s]+)\s*$", re.I | re.M)
_TEMP_LOG = re.compile(r"^\s*temp_c\s*=\s*(.*?)\s*$", re.M)
_LOG_FAIL = re.compile(r"^\s*(error|fatal)\b.*$|^.*simulation\(s\) aborted.*$"
                       r"|^.*could not find a valid modelname.*$", re.I | re.M)


def header_temp(text):
    """The temperature of a header's single .temp line."""
    found = _TEMP_LINE.findall(text)
    if len(found) != 1:
        raise TrimError(f"header has {len(found)} .temp lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise TrimError(f"header .temp {found[0]!r} is not a number") from None


def header_vdd(text):
    found = _VDD_PARAM.findall(text)
    if len(found) != 1:
        raise TrimError(f"header has {len(found)} '.param vdd=' lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise TrimError(f"header vdd {found[0]!r} is not a number") from None


def set_temp(text, temp):
    """The header with its .temp line set to `temp`."""
    header_temp(text)
    return _TEMP_LINE.sub(f".temp {temp:g}", text)


def fill_body(template, code):
    """The bench body with its one {CODE} tag replaced by the code under test; the bench
    fixture turns the code into the five trim pin levels (trim0 = LSB)."""
    if not 0 <= code <= CODE_MAX:
        raise TrimError(f"code {code} out of range")
    n = template.count("{CODE}")
    if n != 1:
        raise TrimError(f"bench template has {n} {{CODE}} tags, expected one")
    return template.replace("{CODE}", str(int(code)))


def check_log(log, expected_temp):
    """Fail unless ngspice's log reports exactly one temp_c equal to the expected one and
    no error line. Returns the logged temperature."""
    bad = _LOG_FAIL.search(log)
    if bad:
        raise TrimError(f"ngspice log: {bad.group(0).strip()}")
    found = _TEMP_LOG.findall(log)
    if len(found) != 1:
        raise TrimError(f"ngspice log has {len(found)} 'temp_c =' lines, expected one")
    try:
        t = float(found[0])
    except ValueError:
        raise TrimError(f"ngspice log: garbled temperature {found[0]!r}") from None
    if not math.isfinite(t):
        raise TrimError(f"ngspice log: temperature {t}")
    if abs(t - expected_temp) > 1e-6:
        raise TrimError(f"ngspice ran at {t:g} C, expected {expected_temp:g} C")
    return t


class AcBackend:
    """f0 by an AC sweep of the whole filter in ngspice, one process per measurement."""

    def __init__(self, header_text, includes, template, workdir, root=None,
                 ngspice="ngspice", timeout_s=1800):
        self.header = header_text
        self.root = Path(root or Path.cwd()).resolve()
        self.includes = [Path(p).resolve() for p in includes]
        self.template = template
        self.workdir = Path(workdir).resolve()
        self.ngspice = ngspice
        self.timeout_s = timeout_s
        if header_temp(header_text) != T_TRIM:
            raise TrimError(f"header temperature is {header_temp(header_text):g} C; "
                            f"the trim runs at {T_TRIM:g} C")
        for p in self.includes:
            if not p.is_file():
                raise TrimError(f"{p}: missing")

    def deck(self, code, temp):
        lines = [f"* Redbiq trim measurement: code {code}, {temp:g} C (written by redbiq.trim)",
                 set_temp(self.header, temp).rstrip(),
                 *[f".include {p}" for p in self.includes],
                 fill_body(self.template, code).rstrip(),
                 ".end", ""]
        return "\n".join(lines)

    def measure(self, code, temp_c):
        run = self.workdir / f"trim_T{temp_c:g}_c{code:02d}"
        if run.exists():
            shutil.rmtree(run)  # clear any previous result before measuring
        run.mkdir(parents=True)
        # ngspice runs in the run folder; relative .include lines in the project's SPICE
        # files resolve against the project root through sourcepath, as under signoff
        # and with the sign-off tool's own simulator settings (hsa: multi-finger devices
        # are modelled as the kit means; without it they run ~6% off)
        (run / ".spiceinit").write_text(SPICEINIT + f"set sourcepath = ( {self.root} )\n")
        (run / "deck.cir").write_text(self.deck(code, temp_c))
        try:
            proc = subprocess.run([self.ngspice, "-b", "deck.cir"], cwd=run,
                                  capture_output=True, text=True, timeout=self.timeout_s)
        except FileNotFoundError:
            raise TrimError(f"{self.ngspice}: not found") from None
        except subprocess.TimeoutExpired:
            raise TrimError(f"ngspice ran over {self.timeout_s} s in {run}") from None
        log = proc.stdout + proc.stderr
        (run / "run.log").write_text(log)
        if proc.returncode != 0:
            bad = _LOG_FAIL.search(log)
            why = f": {bad.group(0).strip()}" if bad else ""
            raise TrimError(f"ngspice exit {proc.returncode} in {run}{why} (see run.log)")
        try:
            check_log(log, temp_c)
            cols = wrdata.read(run / "ac.dat", ["frequency", "hre", "him"], min_rows=20)
            f0 = measure.f_3db(cols["frequency"], cols["hre"] + 1j * cols["him"])
        except DataError as exc:
            raise TrimError(f"{run}: {exc}") from None
        _log(f"measured code {code:2d} at {temp_c:g} C: f0 {f0:.6g} Hz")
        return f0


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise TrimError(f"${name} is not set")
    return v


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"{what} {text!r} is not a number") from None


def backend_from_env(root=None):
    root = Path(root or Path.cwd())
    header_path = Path(_env("SIGNOFF_HEADER"))
    netlist = Path(_env("SIGNOFF_NETLIST"))
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        header = header_path.read_text()
    except OSError as exc:
        raise TrimError(f"{header_path}: {exc}") from None
    t = os.environ.get("SIGNOFF_TEMP")
    if t is not None and _number(t, "SIGNOFF_TEMP") != T_TRIM:
        raise TrimError(f"SIGNOFF_TEMP is {t}; the trim runs at {T_TRIM:g} C")
    vdd = header_vdd(header)
    v = os.environ.get("SIGNOFF_VDD")
    if v is not None and abs(_number(v, "SIGNOFF_VDD") - vdd) > 1e-9:
        raise TrimError(f"SIGNOFF_VDD {v} and the header's vdd {vdd:g} differ")
    tmpl = root / "benches" / "trim_ac.tmpl"
    try:
        template = tmpl.read_text()
    except OSError as exc:
        raise TrimError(f"{tmpl}: {exc}") from None
    _log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd:g} V, header {header_path}")
    includes = [netlist, root / "spice" / "redbiq.spice"]  # redbiq.spice includes redbiq_core
    return AcBackend(header, includes, template, workdir, root=root)


def main(argv=None):
    try:
        figures = procedure(backend_from_env())
    except DataError as exc:
        print(f"redbiq.trim: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
