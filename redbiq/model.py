"""Redbiq model: the biquad's equations fed by block benches (docs/model.md)."""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import DataError, measure, runner, trim, wrdata

K_BOLTZMANN = 1.380649e-23
NOMINAL_CODE = 12
TRIM_BASE = 20                    # trim_array: I = I(P1) (20 + code) / 32
GM_CODES = (0, 12, 31)            # where the block bench reads gm
NOISE_BAND = (10e3, 2e6)          # row noise's band
R_SOURCE = 1e3                    # the bench fixture's source resistor, per side
LEVEL_VPP = 0.05                  # the stepped tone's level (at most 50 mVpp differential)

# Spread of the stretch row (1 sigma, relative), typed in from their sources:
SIGMA_R = 0.025    # res_high_po sheet: the kit's model file, "vary ..._res_high_po__var
                   # dist=gauss std=0.025", rsh x (1 + var)
SIGMA_C = 0.0283   # MIM area capacitance: the kit's montecarlo.spice, camimc's linear term
                   # 5.6625e-17 over its typical 2.00e-15 F/um2
SIGMA_M = 0.023    # f0 at a fixed code from mismatch: 20 fixed-seed samples at tt, extracted
                   # core (docs/mc.md), taken as a common factor on gm
SPREAD_SAMPLES = 100
SPREAD_SEED = 20261224


class ModelError(DataError):
    """The model cannot give its figure."""


# --- the equations ----------------------------------------------------------------------

def pole_frequency(gm1, gm2, c1, c2):
    """f0 = sqrt(gm1 gm2 / (C1 C2)) / 2 pi."""
    return math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)


def pole_q(gm1, gm2, c1, c2):
    """Q = sqrt(gm1 C2 / (gm2 C1))."""
    return math.sqrt(gm1 * c2 / (gm2 * c1))


def q_excess_phase(q, f0, fp):
    """Qa = Q / (1 - 2 Q phi), phi = f0 / fp."""
    phi = f0 / fp
    d = 1.0 - 2.0 * q * phi
    if d <= 0:
        raise ModelError(f"excess phase f0/fp = {phi:.3g} leaves no damping (Q {q:.3g})")
    return q / d


def q_finite_gain(q, a0):
    """Qa = Q / (1 + 2 Q / A0)."""
    return q / (1.0 + 2.0 * q / a0)


def lowpass(f, f0, q):
    """H(j 2 pi f) = 1 / (1 - (f/f0)^2 + j (f/f0) / Q)."""
    x = np.asarray(f, float) / f0
    return 1.0 / (1.0 - x * x + 1j * x / q)


def f_3db(f0, q):
    """-3 dB frequency of H: f0 sqrt(x + sqrt(x^2 + 1)), x = 1 - 1/(2 Q^2)."""
    x = 1.0 - 1.0 / (2.0 * q * q)
    return f0 * math.sqrt(x + math.sqrt(x * x + 1.0))


@dataclass(frozen=True)
class Biquad:
    """One filter: both OTAs' gm (S), the integrating capacitances per side (F), the OTAs'
    far pole fp (Hz) and DC gain a0 (V/V)."""
    gm1: float
    gm2: float
    c1: float
    c2: float
    fp: float = math.inf
    a0: float = math.inf

    def __post_init__(self):
        for name in ("gm1", "gm2", "c1", "c2", "fp", "a0"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and v > 0 and not math.isnan(v)):
                raise ModelError(f"{name} = {v!r}: needs a positive number")

    @property
    def f0(self):
        return pole_frequency(self.gm1, self.gm2, self.c1, self.c2)

    @property
    def q(self):
        return pole_q(self.gm1, self.gm2, self.c1, self.c2)

    @property
    def qa(self):
        q = self.q
        if math.isfinite(self.fp):
            q = q_excess_phase(q, self.f0, self.fp)
        if math.isfinite(self.a0):
            q = q_finite_gain(q, self.a0)
        return q

    def h(self, f):
        return lowpass(f, self.f0, self.qa)

    def band(self, f):
        """vout / vn2: (s / (w0 Q)) / D(s), OTA2's input noise to the output."""
        x = np.asarray(f, float) / self.f0
        return (1j * x / self.q) / (1.0 - x * x + 1j * x / self.qa)

    @property
    def f_3db(self):
        return f_3db(self.f0, self.qa)

    def noise_vrms(self, density, temp_c, band=NOISE_BAND, points=400):
        """Output noise (V rms) over `band` from density(f), the OTA's input-referred noise
        (V/rtHz), with the two source resistors."""
        f = np.geomspace(band[0], band[1], points)
        sn = np.asarray(density(f), float) ** 2
        src = 2.0 * 4.0 * K_BOLTZMANN * (temp_c + 273.15) * R_SOURCE
        s_out = np.abs(self.h(f)) ** 2 * (sn + src) + np.abs(self.band(f)) ** 2 * sn
        return math.sqrt(float(np.sum((s_out[1:] + s_out[:-1]) / 2 * np.diff(f))))


# --- the block figures -------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    """What the block benches give at one corner."""
    gm_codes: dict          # code -> gm (S) at codes 0, 12, 31
    fp: float               # Hz
    a0: float               # V/V
    c1: float               # F per side
    c2: float               # F per side
    noise_f: tuple = ()     # Hz
    noise_v: tuple = ()     # V/rtHz, input-referred (differential error)

    def __post_init__(self):
        if sorted(self.gm_codes) != list(GM_CODES):
            raise ModelError(f"gm is needed at codes {GM_CODES}, got {sorted(self.gm_codes)}")
        g = [self.gm_codes[c] for c in GM_CODES]
        if not all(v > 0 and math.isfinite(v) for v in g) or not g[0] < g[1] < g[2]:
            raise ModelError(f"gm at codes {GM_CODES} must be positive and rise: {g}")

    def gm(self, code):
        """gm at a trim code: log gm a parabola in log(20 + code) through the three codes."""
        if not 0 <= code <= trim.CODE_MAX:
            raise ModelError(f"code {code} out of range")
        x = np.log([TRIM_BASE + c for c in GM_CODES])
        y = np.log([self.gm_codes[c] for c in GM_CODES])
        return float(np.exp(np.polyval(np.polyfit(x, y, 2), math.log(TRIM_BASE + code))))

    def biquad(self, code=NOMINAL_CODE, r=1.0, c=1.0, m=1.0):
        """The filter at a code, with resistor, capacitor and mismatch factors."""
        gm = self.gm(code) * m / r
        return Biquad(gm, gm, self.c1 * c, self.c2 * c, self.fp, self.a0)

    def noise_density(self, f):
        if len(self.noise_f) < 2:
            raise ModelError("no OTA noise density from the block bench")
        lf, lv = np.log(self.noise_f), np.log(self.noise_v)
        fl = np.log(np.asarray(f, float))
        if fl.min() < lf[0] - 1e-9 or fl.max() > lf[-1] + 1e-9:
            raise ModelError("noise band lies outside the block bench's density")
        return np.exp(np.interp(fl, lf, lv))


# --- the spread and the trim on the model -----------------------------------------------

def spread_factors(n=SPREAD_SAMPLES, seed=SPREAD_SEED,
                   sigma_r=SIGMA_R, sigma_c=SIGMA_C, sigma_m=SIGMA_M):
    """n seeded samples of (r, c, m), each a Gaussian factor around 1."""
    rng = np.random.default_rng(seed)
    z = rng.standard_normal((n, 3))
    return [(1 + sigma_r * a, 1 + sigma_c * b, 1 + sigma_m * d) for a, b, d in z]


class ModelPart:
    """One sample of the spread: |H| of its filter at any code, as a tester would read it."""

    def __init__(self, blocks, r=1.0, c=1.0, m=1.0):
        self.blocks, self.r, self.c, self.m = blocks, r, c, m

    def biquad(self, code):
        return self.blocks.biquad(code, self.r, self.c, self.m)

    def amplitude(self, code, f_hz, temp_c=trim.T_TRIM, vdd=trim.V_TRIM, level_vpp=LEVEL_VPP):
        """The output amplitude (Vpp differential) for a tone of level_vpp at f_hz."""
        return level_vpp * float(abs(self.biquad(code).h(f_hz)))


def trim_on_model(blocks, factors, target=trim.TARGET_HZ):
    """The trim procedure with the stepped-tone back end on each sample; returns a list of
    (code, f0 error % of H's own -3 dB point at that code)."""
    from .stepped import SteppedTone
    out = []
    for r, c, m in factors:
        part = ModelPart(blocks, r, c, m)
        code, _ = trim.search(SteppedTone(part.amplitude, level_vpp=LEVEL_VPP), target)
        out.append((code, 100.0 * (part.biquad(code).f_3db / target - 1.0)))
    return out


def worst(values):
    """The value of largest magnitude (the first of equal ones)."""
    values = list(values)
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)


# --- running the benches -------------------------------------------------------------------

def figures(log, names):
    """{name: value} for each of `names`, printed exactly once as `name = number`."""
    return {name: trim.logged(log, name) for name in names}


class DeckRunner:
    """Runs a plain deck with the sign-off header and netlist in front, in its own folder."""

    def __init__(self, header_text, netlist, workdir, root=None, ngspice="ngspice",
                 timeout_s=1800):
        self.header = header_text
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        self.root = Path(root or Path.cwd()).resolve()
        self.ngspice = ngspice
        self.timeout_s = timeout_s
        if not self.netlist.is_file():
            raise ModelError(f"{self.netlist}: missing")

    def run(self, deck, name):
        path = self.root / deck
        try:
            body = path.read_text().splitlines()
        except OSError as exc:
            raise ModelError(f"{path}: {exc}") from None
        run = self.workdir / name
        text = [f"* {deck} at the row's corner (written by redbiq.model)", self.header.rstrip(),
                f".include {self.netlist}", *body[1:], ""]
        log = runner.run_deck(run, "\n".join(text), self.root, self.ngspice, self.timeout_s,
                              error=ModelError)
        bad = runner.LOG_FAIL.search(log)
        if bad:
            raise ModelError(f"ngspice log in {run}: {bad.group(0).strip()} (see run.log)")
        return run, log


def blocks_from_runs(ota_log, ota_noise, caps_log):
    """Blocks from the two block benches' logs and the OTA's noise file."""
    o = figures(ota_log, ["gm_us", "gm_c0_us", "gm_c31_us", "fp_mhz", "a0_db"])
    c = figures(caps_log, ["c1p_pf", "c1n_pf", "c2p_pf", "c2n_pf"])
    for k in c:
        if c[k] <= 0:
            raise ModelError(f"caps bench: {k} = {c[k]} is not a capacitance")
    if o["fp_mhz"] <= 0:
        raise ModelError(f"ota bench: fp_mhz = {o['fp_mhz']}: no excess phase lag")
    cols = wrdata.read(ota_noise, ["frequency", "vn_in"], min_rows=10)
    if np.any(cols["vn_in"] <= 0):
        raise ModelError(f"{ota_noise}: non-positive noise density")
    return Blocks(gm_codes={0: o["gm_c0_us"] * 1e-6, 12: o["gm_us"] * 1e-6,
                            31: o["gm_c31_us"] * 1e-6},
                  fp=o["fp_mhz"] * 1e6, a0=10 ** (o["a0_db"] / 20),
                  c1=(c["c1p_pf"] + c["c1n_pf"]) / 2 * 1e-12,
                  c2=(c["c2p_pf"] + c["c2n_pf"]) / 2 * 1e-12,
                  noise_f=tuple(cols["frequency"]), noise_v=tuple(cols["vn_in"]))


def main(argv=None):
    try:
        _, header, netlist, workdir = trim.signoff_inputs()
        temp_c = trim.header_temp(header)
        decks = DeckRunner(header, netlist, workdir)
        ota_dir, ota_log = decks.run("benches/block/ota.sp", "ota")
        _, caps_log = decks.run("benches/block/caps.sp", "caps")
        blocks = blocks_from_runs(ota_log, ota_dir / "ota_noise.dat", caps_log)
        ac_dir, _ = decks.run("benches/ac.sp", "ac")
        cols = wrdata.read(ac_dir / "ac.dat", ["frequency", "hre", "him"], min_rows=20)
        h = cols["hre"] + 1j * cols["him"]
        t_f0 = measure.f_3db(cols["frequency"], h)
        t_q = measure.pole_fit(cols["frequency"], h, t_f0)["q"]
        _, noise_log = decks.run("benches/noise.sp", "noise")
        t_noise = figures(noise_log, ["vn_out_uvrms"])["vn_out_uvrms"]

        bq = blocks.biquad(NOMINAL_CODE)
        m_f0 = bq.f_3db
        m_noise = bq.noise_vrms(blocks.noise_density, temp_c) * 1e6
        trims = trim_on_model(blocks, spread_factors())
    except DataError as exc:
        print(f"redbiq.model: error: {exc}", file=sys.stderr)
        return 2
    out = [("gm_us", blocks.gm(NOMINAL_CODE) * 1e6), ("fp_mhz", blocks.fp / 1e6),
           ("a0_db", 20 * math.log10(blocks.a0)), ("c1_pf", blocks.c1 * 1e12),
           ("c2_pf", blocks.c2 * 1e12), ("pole_f0_khz", bq.f0 / 1e3), ("model_q", bq.qa),
           ("transistor_q", t_q), ("q_error_pct", 100 * (bq.qa / t_q - 1)),
           ("model_f0_khz", m_f0 / 1e3), ("transistor_f0_khz", t_f0 / 1e3),
           ("f0_error_pct", 100 * (m_f0 / t_f0 - 1)),
           ("model_noise_uvrms", m_noise), ("transistor_noise_uvrms", t_noise),
           ("noise_error_pct", 100 * (m_noise / t_noise - 1)),
           ("trim_samples", len(trims)),
           ("trim_code_min", min(c for c, _ in trims)), ("trim_code_max", max(c for c, _ in trims)),
           ("trim_worst_pct", worst(e for _, e in trims))]
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
