"""Stepped-tone back end of the trim procedure: python3 -m redbiq.stepped (a command bench).

The production trim procedure (redbiq/trim.py) searches the code on the -3 dB frequency f0.
On transistors it reads f0 from AC sweeps; on the model and at the tester it reads it from a
stepped tone. This module is that back end: SteppedTone turns amplitude reads into f0, and
its measure(code, temp_c, vdd) has the AC back end's signature, so trim.search(SteppedTone(...))
runs the same five decisions and the same end on it.

Rule (second review of the plan, case 1, doc/design_review.rst): the tone is at most 50 mVpp
differential. At 1 MHz each OTA1 pair sees |1 - H| = 1.22 times the input; a full-scale tone
compresses gm1 and reads f0 low. A larger level is refused.

Procedure of SteppedTone.measure(code, temp_c, vdd), all tones at level_vpp:
  1. reference: the differential output amplitude a_ref of a passband tone at f_ref (10 kHz;
     for a Q ~0.7 low-pass at 1 MHz the gain there is within 4 ppm of DC);
     the -3 dB level is a_ref / sqrt(2) (|H| = |H(0)|/sqrt(2), half power);
  2. tones stepped up from f_start by the ratio `step` (never past f_max) until one reads
     below that level; the last tone at or above it (the reference if none) and that tone
     bracket f0;
  3. the bracket halved in log f until f_hi / f_lo <= 1 + resolution; f0 is then where the
     gain in dB, linear in log f between the two ends, meets the level (as measure.f_3db does
     on an AC sweep), so it lies inside a bracket of the stated resolution.
  At most max_tones tones in all (reference included). An amplitude that is missing,
  non-finite or not positive, a read that fails, no crossing up to f_max, or more tones than
  max_tones raises trim.TrimError. With the defaults (0.5 MHz start, steps of 2^(1/4),
  0.1% resolution) an f0 near 1 MHz takes 1 + 5 or 6 + 8 = 14 or 15 tones.

Back ends of the amplitude, amplitude(code, f_hz, temp_c, vdd) -> differential output
amplitude for a differential input tone of level_vpp at f_hz (any one unit):
  - the model: |H(j 2 pi f)| times level_vpp / 2 from the model's H at (code, T, vdd);
  - the tester (below): Tester.set_trim, then Tester.read_amplitude;
  - transistors: TranAmplitude, one ngspice transient per tone (the `stepped_tone` bench).

Tester interface. The tester implements two calls (class Tester):
    set_trim(code)                  drive trim[4:0] with code (static CMOS levels)
    read_amplitude(f_hz, level_vpp) apply a sine of level_vpp differential (<= 50 mVpp) at
                                    f_hz on the input pins, CM on the part's vcm pin through
                                    the source's own resistance; after settling, read outp -
                                    outn with the ADC over whole periods and return the
                                    tone's amplitude (single-bin DFT: tone_amplitude)
and gets a back end whose measure(code) -> f0 at 27 C and 1.80 V, the tester's conditions:

    from redbiq import stepped, trim
    backend = stepped.for_tester(my_tester)         # SteppedTone at 50 mVpp
    code, f0 = trim.search(backend)                 # five decisions, then c and c+1
    f0_now = backend.measure(code)                  # one measurement, f0 in Hz

Transistor run (`make stepped-tone`, bench stepped_tone in benches/extra.toml): main() reads
$SIGNOFF_HEADER and $SIGNOFF_NETLIST like redbiq.trim, measures the code $SIGNOFF_CODE (default
12, the nominal code) at the header's own temperature and supply with SteppedTone on
TranAmplitude, then f0 of the same netlist, code and conditions by trim's AC back end
(benches/trim_ac.tmpl, measure.f_3db), and prints stepped_f0_khz, ac_f0_khz, diff_pct
(stepped against AC, %), tones, code and level_mvpp. The tone is 50 mVpp differential unless
$SIGNOFF_LEVEL (Vpp, `--at level=0.025`) asks for less. Any failed run exits non-zero.

TranAmplitude: one ngspice process per tone in its own cleared folder (as trim.AcBackend);
deck = the sign-off header (.temp and .param vdd set to the measurement's) + .include of
$SIGNOFF_NETLIST and spice/redbiq.spice + benches/stepped_tone.tmpl with CODE, AMP (per-side
peak: level_vpp / 4), FREQ, TSTOP, TSTEP and TMAX filled in. The run starts from the
operating point, settles for settle_s, then runs a whole number of periods covering at least
window_s; the time step is bounded by one period / points_per_period. Temperature and
supply are checked in ngspice's log (trim.check_log); the amplitude is tone_amplitude over
those periods. Timing from the filter's time constant Q/(pi f0): 0.225 us at 1.00 MHz,
0.41 us at 0.55 MHz (below the slowest untrimmed f0 at code 0); settle_s = 4 us is 10 of the
latter, so the start transient has decayed below 5e-5 of the tone.
"""
from __future__ import annotations

import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

from . import DataError, measure, trim, wrdata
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
        log = trim.run_deck(run, self.deck(code, f_hz, temp_c, vdd), self.root, self.ngspice,
                            self.timeout_s)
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
                        templates["trim_ac.tmpl"], workdir / "ac", root=root)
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
