"""Measurements on simulated data: pure functions of arrays, no file access.

Each function raises DataError when its input cannot give a meaningful figure (no crossing
in the sweep, too few points, a dead signal); it never returns a placeholder value.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from . import DataError

HALF_POWER_DB = 20.0 * math.log10(math.sqrt(0.5))  # -3.0103 dB


def _cross_log(f_lo, f_hi, y_lo, y_hi, level):
    """Frequency where y (linear in log f between two points) reaches `level`."""
    frac = (level - y_lo) / (y_hi - y_lo)
    return 10.0 ** (math.log10(f_lo) + frac * (math.log10(f_hi) - math.log10(f_lo)))


# --- AC response: DC gain, -3 dB frequency, pole Q ----------------------------------

def dc_gain_db(h):
    """Gain at the lowest frequency of the sweep, dB."""
    return 20.0 * math.log10(abs(h[0]))


def f_3db(freq, h):
    """-3 dB (half-power) frequency relative to the gain at the lowest frequency.

    First point below the level; the crossing is interpolated linearly in dB against log f.
    """
    freq = np.asarray(freq, float)
    mag = np.abs(np.asarray(h))
    if np.any(mag <= 0):
        raise DataError("response has a zero magnitude point")
    db = 20.0 * np.log10(mag)
    level = db[0] + HALF_POWER_DB
    below = np.nonzero(db < level)[0]
    if below.size == 0:
        raise DataError(f"response never falls 3 dB below its {db[0]:.2f} dB low-frequency "
                        f"gain up to {freq[-1]:.4g} Hz")
    k = int(below[0])
    if k == 0:
        raise DataError("response falls at the first point")
    return _cross_log(freq[k - 1], freq[k], db[k - 1], db[k], level)


def f_3db_band(freq, h, f_lo, f_hi):
    """f_3db on a sweep whose first point is a low-frequency reference (at most f_lo / 100)
    and which reaches f_hi; the -3 dB point must lie in f_lo..f_hi, else DataError (a point
    outside the band is never extrapolated or taken)."""
    freq = np.asarray(freq, float)
    if freq.size < 2 or freq[0] > f_lo / 100.0:
        raise DataError(f"the sweep's first point ({freq[0]:.4g} Hz) is no low-frequency "
                        f"reference: at most {f_lo / 100.0:.4g} Hz")
    if freq[-1] < f_hi:
        raise DataError(f"the sweep ends at {freq[-1]:.4g} Hz, below the band's top "
                        f"{f_hi:.4g} Hz")
    mag = np.abs(np.asarray(h))
    if np.any(mag <= 0):
        raise DataError("response has a zero magnitude point")
    db = 20.0 * np.log10(mag)
    below = np.nonzero(db < db[0] + HALF_POWER_DB)[0]
    if below.size == 0:
        raise DataError(f"the -3 dB point lies above the band {f_lo:.4g}-{f_hi:.4g} Hz "
                        f"(no point up to {freq[-1]:.4g} Hz is 3 dB below {freq[0]:.4g} Hz's gain)")
    f0 = f_3db(freq, h)
    if not f_lo <= f0 <= f_hi:
        side = "below" if f0 < f_lo else "above"
        raise DataError(f"the -3 dB point {f0:.6g} Hz lies {side} the band "
                        f"{f_lo:.4g}-{f_hi:.4g} Hz")
    return f0


def _pair_model(p, s):
    """K / (1 + s/(w0 Q) + (s/w0)^2) / (1 + s tau w0-normalised): the pole pair with one
    real extra pole (tau may be of either sign, i.e. excess phase lag or lead)."""
    k, lw0, q, tn = p
    w0 = math.exp(lw0)
    x = s / w0
    return k / (1.0 + x / q + x * x) / (1.0 + tn * x)


def pole_fit(freq, h, f_ref, lo=0.3, hi=3.0, max_rms=0.05):
    """Fit the pole pair of a low-pass response over lo..hi times f_ref.

    Model: H = K / (1 + s/(w0 Q) + s^2/w0^2) / (1 + s tau), complex least squares on the
    relative error. The extra real pole absorbs excess phase (a far pole of the OTA), so Q
    is the pole pair's own and not the gain read at -90 degrees. Returns a dict with q,
    f0_hz (the pole frequency), fp_hz (the extra pole, inf if none), rms (relative fit error).
    """
    freq = np.asarray(freq, float)
    h = np.asarray(h, complex)
    sel = (freq >= lo * f_ref) & (freq <= hi * f_ref)
    if np.count_nonzero(sel) < 8:
        raise DataError(f"only {np.count_nonzero(sel)} points in {lo}-{hi} x {f_ref:.4g} Hz; "
                        "at least 8 needed for the pole fit")
    s = 2j * math.pi * freq[sel]
    hd = h[sel]

    def resid(p):
        e = _pair_model(p, s) / hd - 1.0
        return np.concatenate([e.real, e.imag])

    k0 = float(np.real(h[0]))
    p0 = [k0, math.log(2 * math.pi * f_ref), 0.707, 0.0]
    res = least_squares(resid, p0, method="lm", x_scale=[abs(k0) or 1.0, 1.0, 1.0, 0.01])
    k, lw0, q, tn = res.x
    rms = float(np.sqrt(np.mean(np.abs(resid(res.x)) ** 2)))
    if not res.success or not math.isfinite(q) or q <= 0:
        raise DataError(f"pole fit failed ({res.message}); q = {q}")
    if rms > max_rms:
        raise DataError(f"response is not a pole pair over {lo}-{hi} f0: "
                        f"fit error {100 * rms:.1f}% rms")
    w0 = math.exp(lw0)
    fp = math.inf if tn == 0 else w0 / tn / (2 * math.pi)
    return {"q": float(q), "f0_hz": w0 / (2 * math.pi), "fp_hz": fp, "rms": rms, "k": k}


def gain_at(freq, h, f):
    """|h| at f relative to the gain at the sweep's lowest frequency, interpolated linearly
    in dB against log f between the two points around f (f inside the sweep)."""
    freq = np.asarray(freq, float)
    mag = np.abs(np.asarray(h))
    if np.any(mag <= 0):
        raise DataError("response has a zero magnitude point")
    if not freq[0] < f <= freq[-1]:
        raise DataError(f"{f:.6g} Hz lies outside the sweep {freq[0]:.4g}-{freq[-1]:.4g} Hz")
    db = 20.0 * np.log10(mag / mag[0])
    return float(10.0 ** (np.interp(math.log10(f), np.log10(freq), db) / 20.0))


def time_mean(t, y, t_start):
    """Mean of y(t) over t_start..t[-1], weighted by time (trapezoids), whatever the steps."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t[0] <= t_start < t[-1]:
        raise DataError(f"window start {t_start:.4g} s lies outside the record "
                        f"{t[0]:.4g}-{t[-1]:.4g} s")
    k = int(np.searchsorted(t, t_start, side="right"))
    y0 = np.interp(t_start, t, y)
    tw = np.concatenate([[t_start], t[k:]])
    yw = np.concatenate([[y0], y[k:]])
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def butterworth_f0(f, gain):
    """f0 of a second-order Butterworth low-pass whose gain relative to DC at f is `gain`:
    |H(f)|^2 = 1 / (1 + (f/f0)^4). The gain must lie strictly between 0 and 1."""
    if not 0 < gain < 1:
        raise DataError(f"gain {gain:.6g} at {f:.6g} Hz is not inside 0..1: no Butterworth f0")
    return f / (1.0 / gain ** 2 - 1.0) ** 0.25


# --- Harmonic distortion -------------------------------------------------------------

def harmonics(t, v, freq, periods, nharm=3, per_period=256, min_per_period=16):
    """Amplitudes of harmonics 0..nharm over the last `periods` whole periods of v(t).

    The record may have any time steps: it is resampled uniformly (cubic spline, per_period
    points a period) over the window, then one DFT; harmonic k falls in bin k*periods.
    Returns an array A with A[0] the mean and A[k] the peak amplitude of harmonic k.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if freq <= 0 or periods < 1:
        raise DataError(f"bad frequency {freq} or period count {periods}")
    span = periods / freq
    t_end = t[-1]
    t_start = t_end - span
    if t_start < t[0] - 1e-12 * span:
        raise DataError(f"record is {t_end - t[0]:.4g} s long; {periods} periods of "
                        f"{freq:.6g} Hz need {span:.4g} s")
    inside = np.count_nonzero(t >= t_start)
    if inside < min_per_period * periods:
        raise DataError(f"only {inside} points in the last {periods} periods; "
                        f"at least {min_per_period} a period needed")
    n = per_period * periods
    tu = t_start + span * np.arange(n) / n
    i0 = max(int(np.searchsorted(t, t_start)) - 3, 0)
    vu = CubicSpline(t[i0:], v[i0:])(tu)
    spec = np.fft.rfft(vu) / n
    amps = [abs(spec[0])] + [2.0 * abs(spec[k * periods]) for k in range(1, nharm + 1)]
    if amps[1] <= 0:
        raise DataError("no fundamental")
    return np.array(amps)


def dbc(amp, fund, floor=-200.0):
    """Ratio in dBc, floored at `floor` for an exactly zero harmonic."""
    if amp <= 0:
        return floor
    return max(20.0 * math.log10(amp / fund), floor)


# --- Start-up settling (design review R1, review of the first cut F1) ---------------

def settle_time(t, y, final, start, tol=0.01):
    """Last time from `start` at which y lies outside +-tol |final| of `final`, with the
    crossing interpolated; 0 if y is inside from `start` on. The last point must be inside
    (the caller checks the final value first), else DataError."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    err = np.abs(y - final) - tol * abs(final)
    if err[-1] > 0:
        raise DataError(f"ends {y[-1]:.4g}, outside +-{tol:.3g} of {final:.4g}")
    out = np.nonzero((t >= start) & (err > 0))[0]
    if out.size == 0:
        return 0.0
    k = int(out[-1])  # last point outside; k+1 exists and is inside
    frac = err[k] / (err[k] - err[k + 1])
    return float(t[k] + frac * (t[k + 1] - t[k]) - start)


def startup_settle(t_ramp, ib_ramp, ileg_ramp, ib_on, ileg_on, ramp_end,
                   v_ramp=None, v_on=None, tol=0.01, leg_frac=1e-3, live=10e-9,
                   v_live=0.05):
    """Settling of the trimmed bias current and of node voltages after a supply ramp.

    ib: the trimmed bias current; v_ramp / v_on: {name: array} of node voltages on the same
    time points as ib (vcm and both integrators' output CM in the startup bench). Each
    signal's running value is its final value in the on-run (started in the on state). Its
    own settling time is the last time from the end of the ramp at which the ramp run lies
    outside +-tol of that value (crossing interpolated); the whole run length (ramp end to
    the run's end) if its ramp run ends off by more than tol or its running value is not
    live (|ib| < `live`, |v| < `v_live`). settle is the latest of them, or the whole run
    length if any is off, or if the start-up leg still conducts at the end of either run
    (|ileg| > leg_frac of the running ib).

    Returns a dict: settle (s), own ({'ib': s, name: s, ...}, in input order), ib_run,
    v_run ({name: V}), ileg_end (A), reason (text).
    """
    t = np.asarray(t_ramp, float)
    v_ramp = dict(v_ramp or {})
    v_on = dict(v_on or {})
    if set(v_ramp) != set(v_on):
        raise DataError(f"ramp run has voltages {sorted(v_ramp)}, on-run {sorted(v_on)}")
    sigs = [("ib", np.asarray(ib_ramp, float), float(ib_on[-1]), live, "A")]
    for name in v_ramp:
        if name == "ib":
            raise DataError("a voltage may not be named ib")
        sigs.append((name, np.asarray(v_ramp[name], float), float(v_on[name][-1]), v_live, "V"))
    for name, y, _, _, _ in sigs:
        if y.shape != t.shape:
            raise DataError(f"{name} has {y.size} points, the ramp run's time {t.size}")
    if t[-1] <= ramp_end:
        raise DataError(f"ramp run ends at {t[-1]:.4g} s, before the ramp end {ramp_end:.4g} s")
    whole = float(t[-1] - ramp_end)
    i_run = sigs[0][2]
    ileg_end = max(abs(float(ileg_ramp[-1])), abs(float(ileg_on[-1])))
    own, faults = {}, []
    for name, y, run, floor, unit in sigs:
        if abs(run) < floor:
            own[name] = whole
            faults.append(f"running {name} {run:.3g} {unit} is not live")
        elif abs(y[-1] - run) > tol * abs(run):
            own[name] = whole
            faults.append(f"{name}: ramp run ends at {y[-1]:.4g} {unit}, running value "
                          f"{run:.4g} {unit}")
        else:
            own[name] = settle_time(t, y, run, ramp_end, tol)
    if ileg_end > leg_frac * abs(i_run):
        faults.append(f"start-up leg still conducts {ileg_end:.3g} A")
    if faults:
        settle, reason = whole, "; ".join(faults)
    else:
        last = max(own, key=own.get)
        settle, reason = own[last], f"settled (last: {last})"
    return {"settle": settle, "own": own, "ib_run": i_run,
            "v_run": {name: run for name, _, run, _, _ in sigs[1:]},
            "ileg_end": ileg_end, "reason": reason}


# --- Loop gain by Tian's method (design review R3) ----------------------------------

def tian_loop_gain(v_drv, v_ctl, i_probe):
    """Loop gain T from the two AC runs of the Tian probe (see post.py for the probe).

    Run 1 (series source on, shunt source off): v_drv, v_ctl, the node voltages either side
    of the series source. Run 2 (series off, shunt 1 A into ctl): i_probe, the current
    through the series source from drv to ctl. Voltage and current return ratios
        Tv = -v_drv / v_ctl,   Ti = -i_probe / (1 + i_probe)
    combine as T = (Tv Ti - 1) / (Tv + Ti + 2), the loop gain with both sides' loading,
    positive (0 deg) at low frequency for negative feedback.
    """
    v_drv = np.asarray(v_drv, complex)
    v_ctl = np.asarray(v_ctl, complex)
    i_probe = np.asarray(i_probe, complex)
    if np.any(v_ctl == 0) or np.any(1.0 + i_probe == 0):
        raise DataError("probe data has a zero denominator (probe not in the loop?)")
    tv = -v_drv / v_ctl
    ti = -i_probe / (1.0 + i_probe)
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise DataError("loop gain undefined (Tv + Ti = -2)")
    return (tv * ti - 1.0) / den


def phase_margin(freq, t):
    """Phase margin and unity-gain frequency of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop sits
    near 0 deg; the margin is 180 deg plus the phase at the last downward crossing of
    |T| = 1 (interpolated in log f). A negative margin is returned as it is.
    """
    freq = np.asarray(freq, float)
    t = np.asarray(t, complex)
    mag = np.abs(t)
    if np.any(mag <= 0):
        raise DataError("loop gain has a zero point")
    db = 20.0 * np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if db[0] <= 0:
        raise DataError(f"loop gain is {db[0]:.1f} dB at the lowest frequency: no loop")
    if abs(ph[0]) > 90.0:
        raise DataError(f"loop gain phase is {ph[0]:.0f} deg at the lowest frequency: "
                        "positive feedback (probe or loop sign reversed)")
    down = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if down.size == 0:
        raise DataError(f"loop gain stays above 0 dB up to {freq[-1]:.4g} Hz")
    k = int(down[-1])
    ugf = _cross_log(freq[k], freq[k + 1], db[k], db[k + 1], 0.0)
    frac = (math.log10(ugf) - math.log10(freq[k])) / (math.log10(freq[k + 1]) - math.log10(freq[k]))
    ph_u = ph[k] + frac * (ph[k + 1] - ph[k])
    return 180.0 + ph_u, ugf
