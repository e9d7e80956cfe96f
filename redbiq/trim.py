"""Production trim procedure (command bench trim; docs/trim.md)."""
from __future__ import annotations

import math
import os
import re
import sys
import time
from pathlib import Path

from . import DataError, measure, wrdata
from .runner import LOG_FAIL, Session, run_deck

TARGET_HZ = 1.0e6
NBITS = 5
CODE_MAX = (1 << NBITS) - 1
T_TRIM, T_COLD, T_HOT = 27.0, -40.0, 85.0
V_TRIM = 1.80          # the tester's supply: the search always runs here
BAND_HZ = (0.5 * TARGET_HZ, 2.0 * TARGET_HZ)   # where a measured -3 dB point must lie


class TrimError(DataError):
    """The trim procedure cannot go on."""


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
    bad = LOG_FAIL.search(log)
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


_CONTROL = re.compile(r"^\.control[ \t]*\n(.*?)^\.endc[ \t]*\n?", re.I | re.M | re.S)


def split_body(template):
    """(netlist, commands) of a bench body: the text outside its one .control block, and the
    block's command lines (comments and blank lines dropped) - one measurement."""
    blocks = _CONTROL.findall(template)
    if len(blocks) != 1:
        raise TrimError(f"bench template has {len(blocks)} .control blocks, expected one")
    commands = [ln.strip() for ln in blocks[0].splitlines()
                if ln.strip() and not ln.lstrip().startswith("*")]
    return _CONTROL.sub("", template), commands


def check_pins(log, code, vdd):
    """Fail unless the five trim pins printed in the log (pin0_v .. pin4_v, pin0 the LSB) are
    each within 5% of the supply of 0 or vdd and read `code`."""
    read = 0
    for k in range(NBITS):
        v = logged(log, f"pin{k}_v")
        if abs(v) <= 0.05 * vdd:
            continue
        if abs(v - vdd) <= 0.05 * vdd:
            read |= 1 << k
            continue
        raise TrimError(f"trim pin {k} at {v:g} V is neither low nor high ({vdd:g} V supply)")
    if read != code:
        raise TrimError(f"the trim pins read code {read}, expected {code}")
    return read


class AcBackend:
    """f0 by an AC sweep of the whole filter in ngspice. With session=True (the procedure's
    way) one ngspice session per temperature and supply: the deck is loaded once, and each
    code is set by `alterparam code=N` and `reset` before the bench's measurement commands.
    With session=False each measurement is one batch run of the whole deck."""

    def __init__(self, header_text, includes, template, workdir, root=None,
                 ngspice="ngspice", timeout_s=1800, session=True):
        self.header = header_text
        self.root = Path(root or Path.cwd()).resolve()
        self.includes = [Path(p).resolve() for p in includes]
        self.template = template
        self.workdir = Path(workdir).resolve()
        self.ngspice = ngspice
        self.timeout_s = timeout_s
        self.use_session = session
        self.session = None       # the open session and its (temp, vdd)
        self.session_key = None
        self.sessions = []        # folders of every session started
        self.measurements = 0
        if header_temp(header_text) != T_TRIM:
            raise TrimError(f"header temperature is {header_temp(header_text):g} C; "
                            f"the trim runs at {T_TRIM:g} C")
        for p in self.includes:
            if not p.is_file():
                raise TrimError(f"{p}: missing")
        self.netlist, self.commands = split_body(template)

    def deck(self, code, temp, vdd, control=True):
        body = fill_body(self.template if control else self.netlist, code)
        what = f"code {code}" if control else f"session loaded with code {code}"
        lines = [f"* Redbiq trim measurement: {what}, {temp:g} C, {vdd:g} V "
                 "(written by redbiq.trim)",
                 set_vdd(set_temp(self.header, temp), vdd).rstrip(),
                 *[f".include {p}" for p in self.includes],
                 body.rstrip(), ".end", ""]
        return "\n".join(lines)

    def _open(self, code, temp_c, vdd):
        """The session at (temp_c, vdd), loaded with `code`; any other one is closed first
        (one ngspice process at a time)."""
        self.close()
        name = f"trim_T{temp_c:g}_V{vdd:g}"
        n = sum(1 for s in self.sessions if s.name.startswith(name + "_") or s.name == name)
        run = self.workdir / (name if n == 0 else f"{name}_{n + 1}")
        self.sessions.append(run)
        self.session = Session(run, self.deck(code, temp_c, vdd, control=False), self.root,
                               self.ngspice, self.timeout_s, error=TrimError)
        self.session_key = (temp_c, vdd)
        _log(f"session {run.name}: deck loaded")

    def _in_session(self, code, temp_c, vdd):
        if self.session is None or self.session_key != (temp_c, vdd):
            self._open(code, temp_c, vdd)
            lines = list(self.commands)
        else:
            lines = [f"alterparam code={code}", "reset", *self.commands]
        s = self.session
        dat = s.run / "ac.dat"
        if dat.exists():
            raise TrimError(f"{dat}: left from an earlier measurement")
        log = s.command(lines)
        self.measurements += 1
        tag = f"m{s.count - 1:02d}_c{code:02d}"
        (s.run / f"{tag}.log").write_text(log)
        kept = s.run / f"{tag}.dat"
        if dat.exists():
            dat.rename(kept)
        return log, kept, s.run

    def _batch(self, code, temp_c, vdd):
        run = self.workdir / f"trim_T{temp_c:g}_V{vdd:g}_c{code:02d}"
        self.sessions.append(run)
        log = run_deck(run, self.deck(code, temp_c, vdd), self.root, self.ngspice,
                       self.timeout_s, error=TrimError)
        self.measurements += 1
        return log, run / "ac.dat", run

    def measure(self, code, temp_c, vdd):
        if not 0 <= code <= CODE_MAX:
            raise TrimError(f"code {code} out of range")
        try:
            log, dat, run = (self._in_session if self.use_session else self._batch)(
                code, temp_c, vdd)
        except BaseException:
            self.close()
            raise
        try:
            bad = LOG_FAIL.search(log)
            if bad:
                raise TrimError(f"ngspice log: {bad.group(0).strip()}")
            check_log(log, temp_c, vdd)
            check_pins(log, code, vdd)
            cols = wrdata.read(dat, ["frequency", "hre", "him"], min_rows=20)
            f0 = measure.f_3db_band(cols["frequency"], cols["hre"] + 1j * cols["him"], *BAND_HZ)
        except DataError as exc:
            self.close()
            raise TrimError(f"{run}, code {code}: {exc}") from None
        _log(f"measured code {code:2d} at {temp_c:g} C, {vdd:g} V: f0 {f0:.6g} Hz")
        return f0

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None
            self.session_key = None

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


def backend_from_env(root=None, session=True):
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
    return AcBackend(header, includes, template, workdir, root=root, session=session), vdd


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args not in ([], ["--batch"]):
        print("usage: python3 -m redbiq.trim [--batch]  (--batch: one ngspice run a "
              "measurement, the cross-check of the sessions)", file=sys.stderr)
        return 2
    start = time.monotonic()
    backend = None
    try:
        backend, vdd = backend_from_env(session=not args)
        figures = procedure(backend, vdd)
    except DataError as exc:
        print(f"redbiq.trim: error: {exc}", file=sys.stderr)
        return 2
    finally:
        if backend is not None:
            backend.close()
    _log(f"{backend.measurements} measurements in {len(backend.sessions)} ngspice "
         f"{'runs' if args else 'sessions'}, {time.monotonic() - start:.1f} s")
    for name, value in figures:
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
