"""Stepped-tone back end of the trim (docs/trim.md)."""
from __future__ import annotations

import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

from . import DataError, measure, runner, trim, wrdata
from .trim import TrimError

LEVEL_MAX_VPP = 0.05      # second review of the plan, case 1
F_REF_HZ = 10e3
F_START_HZ = 0.5e6
STEP = 2.0 ** 0.25
F_MAX_HZ = 4.0e6
RESOLUTION = 1e-3
MAX_TONES = 24
NOMINAL_CODE = 12


def _log(msg):
    print(f"# stepped: {msg}", file=sys.stderr, flush=True)


# --- the procedure ---------------------------------------------------------------------

class SteppedTone:
    """Stepped-tone f0 reader; measure(code, temp_c, vdd) -> f0 in Hz (trim back end).

    After each measure, `tones` holds its (f_hz, amplitude) reads in order and `level` the
    -3 dB amplitude it searched for."""

    def __init__(self, amplitude, level_vpp=LEVEL_MAX_VPP, f_ref=F_REF_HZ, f_start=F_START_HZ,
                 step=STEP, f_max=F_MAX_HZ, resolution=RESOLUTION, max_tones=MAX_TONES):
        if not (isinstance(level_vpp, numbers.Real) and 0 < level_vpp <= LEVEL_MAX_VPP):
            raise TrimError(f"tone level {level_vpp!r} Vpp: the stepped tone is at most "
                            f"{LEVEL_MAX_VPP * 1e3:g} mVpp differential (a larger tone "
                            "compresses OTA1 and reads f0 low)")
        if not 0 < f_ref < f_start < f_max:
            raise TrimError(f"tone plan needs 0 < f_ref < f_start < f_max "
                            f"({f_ref:g}, {f_start:g}, {f_max:g} Hz)")
        if not step > 1 + resolution or not resolution > 0:
            raise TrimError(f"step {step:g} must exceed 1 + resolution {resolution:g} > 1")
        if max_tones < 3:
            raise TrimError(f"max_tones {max_tones} leaves no room for a bracket")
        self.amplitude = amplitude
        self.level_vpp = float(level_vpp)
        self.f_ref, self.f_start, self.f_max = float(f_ref), float(f_start), float(f_max)
        self.step, self.resolution, self.max_tones = float(step), float(resolution), max_tones
        self.tones = []
        self.level = None

    def _tone(self, code, f, temp_c, vdd):
        if len(self.tones) >= self.max_tones:
            raise TrimError(f"code {code}: {self.max_tones} tones used and f0 not yet within "
                            f"{100 * self.resolution:g}% (tones so far: "
                            + ", ".join(f"{t[0]:.6g}" for t in self.tones) + " Hz)")
        try:
            a = self.amplitude(code, f, temp_c, vdd)
        except DataError as exc:
            raise TrimError(f"code {code}, tone {f:.6g} Hz: {exc}") from None
        if (a is None or isinstance(a, bool) or not isinstance(a, numbers.Real)
                or not math.isfinite(a) or a <= 0):
            raise TrimError(f"code {code}, tone {f:.6g} Hz at {temp_c:g} C, {vdd:g} V: "
                            f"amplitude {a!r} (expected a finite positive number)")
        a = float(a)
        self.tones.append((f, a))
        _log(f"code {code:2d} tone {f:.7g} Hz: amplitude {a:.6g}"
             + (f" ({20 * math.log10(a / self.tones[0][1]):+.4f} dB)" if len(self.tones) > 1
                else " (reference)"))
        return a

    def measure(self, code, temp_c=trim.T_TRIM, vdd=trim.V_TRIM):
        self.tones = []
        # 1. the passband reference and the -3 dB level
        a_ref = self._tone(code, self.f_ref, temp_c, vdd)
        level = a_ref / math.sqrt(2.0)
        self.level = level
        # 2. step up until a tone reads below the level
        lo, a_lo = self.f_ref, a_ref
        f = self.f_start
        while True:
            a = self._tone(code, f, temp_c, vdd)
            if a < level:
                hi, a_hi = f, a
                break
            lo, a_lo = f, a
            if f >= self.f_max:
                raise TrimError(f"code {code} at {temp_c:g} C, {vdd:g} V: the gain does not "
                                f"fall 3 dB below the {self.f_ref:.6g} Hz reference up to "
                                f"{self.f_max:.6g} Hz ({20 * math.log10(a / a_ref):+.2f} dB "
                                "there)")
            f = min(f * self.step, self.f_max)
        # 3. halve the bracket in log f to the resolution
        while hi / lo > 1.0 + self.resolution:
            mid = math.sqrt(lo * hi)
            a = self._tone(code, mid, temp_c, vdd)
            if a < level:
                hi, a_hi = mid, a
            else:
                lo, a_lo = mid, a
        f0 = measure._cross_log(lo, hi, 20 * math.log10(a_lo), 20 * math.log10(a_hi),
                                20 * math.log10(level))
        _log(f"code {code:2d} at {temp_c:g} C, {vdd:g} V: f0 {f0:.7g} Hz "
             f"(bracket {lo:.7g}-{hi:.7g} Hz, {len(self.tones)} tones)")
        return f0


# --- the tester ------------------------------------------------------------------------

class Tester:
    """What a tester implements for the stepped tone (see the module text)."""

    def set_trim(self, code):
        raise NotImplementedError

    def read_amplitude(self, f_hz, level_vpp):
        raise NotImplementedError


class TesterAmplitude:
    """amplitude(code, f, temp_c, vdd) from a Tester, at the tester's 27 C and 1.80 V."""

    def __init__(self, tester, level_vpp):
        self.tester = tester
        self.level_vpp = level_vpp
        self.code = None

    def __call__(self, code, f_hz, temp_c, vdd):
        if abs(temp_c - trim.T_TRIM) > 1e-9 or abs(vdd - trim.V_TRIM) > 1e-9:
            raise TrimError(f"the tester measures at {trim.T_TRIM:g} C and {trim.V_TRIM:g} V, "
                            f"not {temp_c:g} C, {vdd:g} V")
        if not 0 <= code <= trim.CODE_MAX:
            raise TrimError(f"code {code} out of range")
        if code != self.code:
            self.tester.set_trim(code)
            self.code = code
        return self.tester.read_amplitude(f_hz, self.level_vpp)


def for_tester(tester, level_vpp=LEVEL_MAX_VPP, **plan):
    """The stepped-tone back end on a Tester."""
    return SteppedTone(TesterAmplitude(tester, level_vpp), level_vpp, **plan)


# --- the tone's amplitude from a record ------------------------------------------------

def tone_amplitude(t, v, f_hz, periods, per_period=256, min_per_period=16):
    """Peak amplitude of the f_hz component of v(t) over the last `periods` whole periods.

    The record may have any rising time steps; the window is resampled uniformly (cubic
    spline, per_period points a period) and one DFT bin taken, so DC and harmonics fall in
    other bins and drop out. DataError on a garbled record (lengths, non-finite values,
    time not rising), a record shorter than the window, or fewer than min_per_period points
    a period inside it, or no tone at all."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise DataError(f"time has {t.size} points, the signal {v.size}")
    if not (math.isfinite(f_hz) and f_hz > 0) or int(periods) != periods or periods < 1:
        raise DataError(f"bad tone frequency {f_hz!r} or period count {periods!r}")
    periods = int(periods)
    if t.size < 4 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DataError("record is too short or holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise DataError("record time does not rise strictly")
    # the window resampled and one DFT, as for the hd3 bench (a dead output fails there)
    return float(measure.harmonics(t, v, f_hz, periods, nharm=1, per_period=per_period,
                                   min_per_period=min_per_period)[1])


# --- the transistor amplitude reader ---------------------------------------------------

TAGS = ("AMP", "FREQ", "TSTOP", "TSTEP", "TMAX")


def fill_tone(template, code, amp, freq, tstop, tmax):
    """The bench body with CODE (trim.fill_body) and each of AMP, FREQ, TSTOP, TSTEP and
    TMAX (one tag each; TSTEP = TMAX) filled in."""
    body = trim.fill_body(template, code)
    for tag, value in zip(TAGS, (amp, freq, tstop, tmax, tmax)):
        n = body.count("{" + tag + "}")
        if n != 1:
            raise TrimError(f"bench template has {n} {{{tag}}} tags, expected one")
        body = body.replace("{" + tag + "}", f"{value:.10g}")
    return body


class TranAmplitude:
    """amplitude(code, f_hz, temp_c, vdd) by one ngspice transient of the whole filter."""

    def __init__(self, header_text, includes, template, workdir, root=None,
                 level_vpp=LEVEL_MAX_VPP, settle_s=4e-6, window_s=2e-6, points_per_period=200,
                 ngspice="ngspice", timeout_s=1800):
        if not 0 < level_vpp <= LEVEL_MAX_VPP:
            raise TrimError(f"tone level {level_vpp!r} Vpp: at most "
                            f"{LEVEL_MAX_VPP * 1e3:g} mVpp differential")
        trim.header_temp(header_text)
        trim.header_vdd(header_text)
        self.header = header_text
        self.root = Path(root or Path.cwd()).resolve()
        self.includes = [Path(p).resolve() for p in includes]
        self.template = template
        self.workdir = Path(workdir).resolve()
        self.level_vpp = level_vpp
        self.settle_s, self.window_s = settle_s, window_s
        self.points_per_period = points_per_period
        self.ngspice, self.timeout_s = ngspice, timeout_s
        self.runs = 0
        for p in self.includes:
            if not p.is_file():
                raise TrimError(f"{p}: missing")

    def plan(self, f_hz):
        """(periods, tstop, tmax) for a tone: settle, then whole periods >= window_s."""
        periods = max(1, math.ceil(self.window_s * f_hz - 1e-9))
        tstop = self.settle_s + periods / f_hz
        tmax = 1.0 / (f_hz * self.points_per_period)
        return periods, tstop, tmax

    def deck(self, code, f_hz, temp_c, vdd):
        _, tstop, tmax = self.plan(f_hz)
        lines = [f"* Redbiq stepped tone: code {code}, {f_hz:.10g} Hz, {temp_c:g} C, {vdd:g} V "
                 "(written by redbiq.stepped)",
                 trim.set_vdd(trim.set_temp(self.header, temp_c), vdd).rstrip(),
                 *[f".include {p}" for p in self.includes],
                 fill_tone(self.template, code, self.level_vpp / 4.0, f_hz, tstop, tmax).rstrip(),
                 ".end", ""]
        return "\n".join(lines)

    def __call__(self, code, f_hz, temp_c, vdd):
        periods, _, _ = self.plan(f_hz)
        self.runs += 1
        run = self.workdir / f"tone_T{temp_c:g}_V{vdd:g}_c{code:02d}_n{self.runs:02d}"
        log = runner.run_deck(run, self.deck(code, f_hz, temp_c, vdd), self.root,
                              self.ngspice, self.timeout_s, error=TrimError)
        try:
            trim.check_log(log, temp_c, vdd)
            cols = wrdata.read(run / "tone.dat", ["time", "vod"], min_rows=20)
            return tone_amplitude(cols["time"], cols["vod"], f_hz, periods)
        except DataError as exc:
            raise TrimError(f"{run}: {exc}") from None


# --- the command bench -----------------------------------------------------------------

def run_from_env(root=None):
    """The transistor comparison at the header's conditions; returns the printed figures."""
    root = Path(root or Path.cwd())
    header_path, header, netlist, workdir = trim.signoff_inputs()
    temp, vdd = trim.header_temp(header), trim.header_vdd(header)
    for name, value in (("SIGNOFF_TEMP", temp), ("SIGNOFF_VDD", vdd)):
        v = os.environ.get(name)
        if v is not None and abs(trim._number(v, name) - value) > 1e-9:
            raise TrimError(f"{name} {v} and the header's {value:g} differ")
    c = os.environ.get("SIGNOFF_CODE")
    code = NOMINAL_CODE if c is None else trim._number(c, "SIGNOFF_CODE")
    if code != int(code) or not 0 <= code <= trim.CODE_MAX:
        raise TrimError(f"code {c!r} is not one of 0..{trim.CODE_MAX}")
    code = int(code)
    lv = os.environ.get("SIGNOFF_LEVEL")
    level = LEVEL_MAX_VPP if lv is None else trim._number(lv, "SIGNOFF_LEVEL")
    templates = {}
    for name in ("stepped_tone.tmpl", "trim_ac.tmpl"):
        p = root / "benches" / name
        try:
            templates[name] = p.read_text()
        except OSError as exc:
            raise TrimError(f"{p}: {exc}") from None
    includes = [netlist, root / "spice" / "redbiq.spice"]  # redbiq.spice includes redbiq_core
    _log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, code {code}, {temp:g} C, "
         f"{vdd:g} V, tone {1e3 * level:g} mVpp, header {header_path}")
    reader = TranAmplitude(header, includes, templates["stepped_tone.tmpl"],
                           workdir / "tone", root=root, level_vpp=level)
    tone = SteppedTone(reader, level_vpp=level)
    f_tone = tone.measure(code, temp, vdd)
    # the AC back end takes a 27 C header and sets each measurement's own .temp and vdd
    ac = trim.AcBackend(trim.set_temp(header, trim.T_TRIM), includes,
                        templates["trim_ac.tmpl"], workdir / "ac", root=root, session=False)
    f_ac = ac.measure(code, temp, vdd)
    return [("stepped_f0_khz", f_tone / 1e3), ("ac_f0_khz", f_ac / 1e3),
            ("diff_pct", 100.0 * (f_tone / f_ac - 1.0)), ("tones", len(tone.tones)),
            ("code", code), ("level_mvpp", 1e3 * level)]


def main(argv=None):
    try:
        figures = run_from_env()
    except DataError as exc:
        print(f"redbiq.stepped: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
