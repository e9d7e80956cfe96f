"""The production trim procedure: python3 -m redbiq.trim (a sign-off command bench).

Procedure (design review R6, R8; review of the first cut, F2):
  1. at the tester's conditions, 27 C and 1.80 V, five binary decisions on the -3 dB
     frequency f0 (f0 rises with the code) give c, the highest code whose f0 is not above
     1.00 MHz (0 if none); codes c and c+1 (c+1 only below code 31) are then measured again
     and the one nearer 1.00 MHz kept (on a tie, c). The search runs at 1.80 V whatever
     the supply of the row that asked for it: the product is trimmed once, at the tester;
  2. the part keeps that code on 1.62-1.98 V and -40..85 C, so f0 is then measured with it
     at the row's own supply (the sign-off header's vdd) at 27 C, -40 C and 85 C;
  3. prints, against 1.00 MHz: f0_error_pct (27 C, row supply), cold_error_pct (-40 C, row
     supply), hot_error_pct (85 C, row supply), search_error_pct (27 C, 1.80 V: what the
     tester saw), and code.
So row f0_trimmed at 1.62 V reads the 1.80 V code's f0 at 1.62 V, which is what a part
trimmed at the tester does in the product; it is not a re-trim at 1.62 V.

A back end is anything with measure(code, temp_c, vdd) -> f0 in Hz. Here:
  AcBackend     AC sweep on transistors: one ngspice process per measurement, in its own
                folder with the project root on ngspice's sourcepath; deck = the
                sign-off header (its .temp line replaced for -40 and 85 C, its .param vdd
                for the 1.80 V search) + .include of
                $SIGNOFF_NETLIST and spice/redbiq.spice (which includes redbiq_core) + the
                bench body benches/trim_ac.tmpl with the code filled in (the bench fixture
                drives the trim pins from it). The temperature and the supply are
                read back from ngspice's own log (temp_c, a B-source V=temper; vdd_v, the
                supply source's node) and a mismatch fails; the run folder is cleared before each run, so no value is
                ever reused; f0 comes from the deck's ac.dat through measure.f_3db.
  TablePlant    a synthetic monotone plant (f0 by code, scaled by temperature and supply)
                for tests.
  SteppedTone   (redbiq/stepped.py) the stepped-tone back end for the model and the tester,
                with its tester interface and its transistor run (`make stepped-tone`). Its
                rule, from the second review of the plan, case 1 (doc/design_review.rst): the
                tone is at most 50 mVpp differential, since at 1 MHz each OTA1 pair sees 1.22
                times the input and a full-scale tone compresses gm1 and reads f0 low; and on
                transistors a transient stepped tone at that level reads the AC sweep's -3 dB
                frequency within 0.5% (docs/stepped_tone.md).

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (work folder), SIGNOFF_TEMP (must
be 27), SIGNOFF_VDD (must match the header's .param vdd: the row's supply), SIGNOFF_CORNER
(logged). The project root is the current folder; ngspice's sourcepath is set with `setcs`
(review of the first cut, F7: `set` lowercases it, which breaks under a path with capitals). Any failed or missing measurement stops the procedure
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
V_TRIM = 1.80          # the tester's supply: the search always runs here


class TrimError(DataError):
    """The trim procedure cannot go on."""


SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


def _log(msg):
    print(f"# trim: {msg}", file=sys.stderr, flush=True)


# --- the search ----------------------------------------------------------------------

def _checked(f0, code, temp, vdd):
    if not isinstance(f0, (int, float)) or not math.isfinite(f0) or f0 <= 0:
        raise TrimError(f"measurement of code {code} at {temp:g} C, {vdd:g} V gave {f0!r}")
    return float(f0)


def search(backend, target=TARGET_HZ, temp=T_TRIM, vdd=V_TRIM):
    """Five binary decisions, then the nearer of c and c+1, all at (temp, vdd).
    Returns (code, f0)."""
    def meas(code):
        return _checked(backend.measure(code, temp, vdd), code, temp, vdd)

    c = 0
    for bit in reversed(range(NBITS)):
        trial = c | (1 << bit)
        f = meas(trial)
        _log(f"decision: code {trial:2d} f0 {f:.6g} Hz -> {'keep' if f <= target else 'drop'}")
        if f <= target:
            c = trial
    fc = meas(c)
    _log(f"end: code {c:2d} f0 {fc:.6g} Hz")
    if c == CODE_MAX:
        return c, fc
    f1 = meas(c + 1)
    _log(f"end: code {c + 1:2d} f0 {f1:.6g} Hz")
    if f1 < fc:
        raise TrimError(f"f0 falls from code {c} ({fc:.6g} Hz) to {c + 1} ({f1:.6g} Hz): "
                        "trim is not monotonic")
    if abs(f1 - target) < abs(fc - target):
        return c + 1, f1
    return c, fc


def procedure(backend, vdd, target=TARGET_HZ):
    """The whole procedure for a row at supply `vdd`: the search at 27 C and 1.80 V, then
    that code measured at `vdd` at 27, -40 and 85 C. Returns the printed figures as a list
    of (name, value)."""
    code, f_search = search(backend, target, T_TRIM, V_TRIM)

    def at(temp):
        if temp == T_TRIM and abs(vdd - V_TRIM) < 1e-9:
            return f_search  # the same measurement: the row's supply is the tester's
        return _checked(backend.measure(code, temp, vdd), code, temp, vdd)

    f27, cold, hot = at(T_TRIM), at(T_COLD), at(T_HOT)

    def err(f):
        return 100.0 * (f / target - 1.0)

    return [("f0_error_pct", err(f27)), ("cold_error_pct", err(cold)),
            ("hot_error_pct", err(hot)), ("search_error_pct", err(f_search)),
            ("code", code)]


# --- synthetic back end (tests) ------------------------------------------------------

class TablePlant:
    """f0(code, T, vdd) = table[code] * temp_gain(T) * vdd_gain(vdd); records every
    measurement in `calls` as (code, T, vdd)."""

    def __init__(self, table, temp_gain=None, vdd_gain=None):
        if len(table) != CODE_MAX + 1:
            raise ValueError("table needs one f0 per code")
        self.table = list(table)
        self.temp_gain = temp_gain or (lambda t: 1.0)
        self.vdd_gain = vdd_gain or (lambda v: 1.0)
        self.calls = []

    def measure(self, code, temp_c, vdd):
        if not 0 <= code <= CODE_MAX:
            raise TrimError(f"code {code} out of range")
        self.calls.append((code, temp_c, vdd))
        return self.table[code] * self.temp_gain(temp_c) * self.vdd_gain(vdd)


# --- AC back end on transistors ------------------------------------------------------

_TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.I | re.M)
_VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*([^\s]+)\s*$", re.I | re.M)
_TEMP_LOG = re.compile(r"^\s*temp_c\s*=\s*(.*?)\s*$", re.M)
_VDD_LOG = re.compile(r"^\s*vdd_v\s*=\s*(.*?)\s*$", re.M)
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


def set_vdd(text, vdd):
    """The header with its .param vdd line set to `vdd`."""
    header_vdd(text)
    return _VDD_PARAM.sub(f".param vdd={vdd:g}", text)


def fill_body(template, code):
    """The bench body with its one {CODE} tag replaced by the code under test; the bench
    fixture turns the code into the five trim pin levels (trim0 = LSB)."""
    if not 0 <= code <= CODE_MAX:
        raise TrimError(f"code {code} out of range")
    n = template.count("{CODE}")
    if n != 1:
        raise TrimError(f"bench template has {n} {{CODE}} tags, expected one")
    return template.replace("{CODE}", str(int(code)))


def logged(log, name):
    """The number printed once in an ngspice log as `name = number`."""
    return _logged(log, re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.M), name, name)


def _logged(log, pattern, name, what):
    found = pattern.findall(log)
    if len(found) != 1:
        raise TrimError(f"ngspice log has {len(found)} '{name} =' lines, expected one")
    try:
        x = float(found[0])
    except ValueError:
        raise TrimError(f"ngspice log: garbled {what} {found[0]!r}") from None
    if not math.isfinite(x):
        raise TrimError(f"ngspice log: {what} {x}")
    return x


def check_log(log, expected_temp, expected_vdd=None):
    """Fail unless ngspice's log reports exactly one temp_c equal to the expected one (and,
    when expected_vdd is given, exactly one vdd_v equal to it within 1 uV) and no error
    line. Returns the logged temperature."""
    bad = _LOG_FAIL.search(log)
    if bad:
        raise TrimError(f"ngspice log: {bad.group(0).strip()}")
    t = _logged(log, _TEMP_LOG, "temp_c", "temperature")
    if abs(t - expected_temp) > 1e-6:
        raise TrimError(f"ngspice ran at {t:g} C, expected {expected_temp:g} C")
    if expected_vdd is not None:
        v = _logged(log, _VDD_LOG, "vdd_v", "supply")
        if abs(v - expected_vdd) > 1e-6:
            raise TrimError(f"ngspice ran at {v:g} V, expected {expected_vdd:g} V")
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

    def deck(self, code, temp, vdd):
        lines = [f"* Redbiq trim measurement: code {code}, {temp:g} C, {vdd:g} V "
                 "(written by redbiq.trim)",
                 set_vdd(set_temp(self.header, temp), vdd).rstrip(),
                 *[f".include {p}" for p in self.includes],
                 fill_body(self.template, code).rstrip(),
                 ".end", ""]
        return "\n".join(lines)

    def measure(self, code, temp_c, vdd):
        run = self.workdir / f"trim_T{temp_c:g}_V{vdd:g}_c{code:02d}"
        log = run_deck(run, self.deck(code, temp_c, vdd), self.root, self.ngspice,
                       self.timeout_s)
        try:
            check_log(log, temp_c, vdd)
            cols = wrdata.read(run / "ac.dat", ["frequency", "hre", "him"], min_rows=20)
            f0 = measure.f_3db(cols["frequency"], cols["hre"] + 1j * cols["him"])
        except DataError as exc:
            raise TrimError(f"{run}: {exc}") from None
        _log(f"measured code {code:2d} at {temp_c:g} C, {vdd:g} V: f0 {f0:.6g} Hz")
        return f0


def run_deck(run, deck_text, root, ngspice="ngspice", timeout_s=1800, error=TrimError):
    """Run one deck in ngspice, in the folder `run` (cleared first, so no value is ever
    reused); returns the log, also written to run/run.log. ngspice runs in that folder;
    relative .include lines in the project's SPICE files resolve against the project root
    through sourcepath, as under signoff, and with the sign-off tool's own simulator
    settings (hsa: multi-finger devices are modelled as the kit means; without it they run
    ~6% off). `setcs`: `set` would lowercase the path, which breaks under a folder with
    capitals (review of the first cut, F7). A missing ngspice, a time-out or a non-zero exit
    raises `error`."""
    run = Path(run)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( {root} )\n")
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
        bad = _LOG_FAIL.search(log)
        why = f": {bad.group(0).strip()}" if bad else ""
        raise error(f"ngspice exit {proc.returncode} in {run}{why} (see run.log)")
    return log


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


def signoff_inputs():
    """What the sign-off tool gives a command bench: (header path, its text, the netlist,
    the work folder) from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR (default: here)."""
    header_path = Path(_env("SIGNOFF_HEADER"))
    netlist = Path(_env("SIGNOFF_NETLIST"))
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        header = header_path.read_text()
    except OSError as exc:
        raise TrimError(f"{header_path}: {exc}") from None
    return header_path, header, netlist, workdir


def backend_from_env(root=None):
    root = Path(root or Path.cwd())
    header_path, header, netlist, workdir = signoff_inputs()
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
    _log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, row vdd {vdd:g} V, search at "
         f"{V_TRIM:g} V, header {header_path}")
    includes = [netlist, root / "spice" / "redbiq.spice"]  # redbiq.spice includes redbiq_core
    return AcBackend(header, includes, template, workdir, root=root), vdd


def main(argv=None):
    try:
        backend, vdd = backend_from_env()
        figures = procedure(backend, vdd)
    except DataError as exc:
        print(f"redbiq.trim: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
