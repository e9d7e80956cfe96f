# The model (redbiq/model.py)

What `python3 -m redbiq.model` (the sign-off's command bench `model`, signoff/redbiq.toml) computes and from which benches. Its figures are in the datasheet and docs/review.md (R2).

```
The Redbiq model: the two-integrator-loop OTA-C biquad as its equations, fed by block benches.

    python3 -m redbiq.model        the sign-off's command bench `model` (signoff/redbiq.toml)

The filter, per differential quantity (gm of one input device; architecture, "Node equations";
the OTA-C biquad tutorial the specification draws on):

    C1 s v1   = gm1 (vin - vout)
    C2 s vout = gm2 (v1 - vout)

    f0  = sqrt(gm1 gm2 / (C1 C2)) / 2 pi                 the pole frequency
    Q   = sqrt(gm1 C2 / (gm2 C1))
    Qa  = Q / (1 - 2 Q phi),  phi = f0 / fp              excess phase: each OTA's far pole fp
    Qa  = Q / (1 + 2 Q / A0)                             finite gain: each OTA's DC gain A0
    H(s) = 1 / (s^2 / w0^2 + s / (w0 Qa) + 1),  w0 = 2 pi f0

The figure a part is trimmed on and judged by is H's own -3 dB frequency, not f0 (design
review R2): |H| = 1/sqrt(2) at f = f0 sqrt(x + sqrt(x^2 + 1)), x = 1 - 1/(2 Qa^2), which is f0
at Qa = 1/sqrt(2) and ~2.5% above it at Qa = 0.72.

Noise at the output, from the OTAs' input-referred densities Sn (the differential error's,
from the block bench) and the source resistors' 4kT Rs per side:
    Sout(f) = |H|^2 (Sn1 + 2 (4kT Rs)) + |B|^2 Sn2,   B(s) = (s / (w0 Q)) / D(s)
(OTA2's noise enters at its own input, v1 - vout; B is the band-pass that node equation gives,
D(s) the denominator of H), integrated over 10 kHz - 2 MHz as row noise is.

Spread (the stretch row's Monte Carlo, seeded): gm = k/R by the constant-gm bias, so one
factor 1/r moves both gm; the MIMs move together by c; the bias chain's mismatch moves both gm
by m (sigma from the mismatch runs of the whole filter, docs/mc.md); the device process is the
row's corner. gm against the trim code comes from the block bench at codes 0, 12 and 31, a
parabola in log gm against log(20 + code) (the trim array sets the current to (20 + code)/32
of the core's). The trim procedure runs on each sample with the stepped-tone back end
(redbiq.stepped) reading this model's |H|.

Block benches (plain decks, run here at the row's corner with the sign-off header and netlist
in front, each in its own folder):
    benches/block/ota.sp    gm_us (code 12), gm_c0_us, gm_c31_us, fp_mhz, a0_db; ota_noise.dat
    benches/block/caps.sp   c1p_pf c1n_pf c2p_pf c2n_pf (MIM + node)
and the transistors' figures from the whole filter's benches/ac.sp (ac.dat: -3 dB frequency
and pole-pair Q at the nominal code) and benches/noise.sp (vn_out_uvrms).

Printed: f0_error_pct (row model_f0), trim_worst_pct (stretch row model_trim_stretch), and,
not locked: model_f0_khz, transistor_f0_khz, model_q, transistor_q, q_error_pct,
model_noise_uvrms, transistor_noise_uvrms, noise_error_pct, and the block figures used.
Environment as for redbiq.trim: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR; any failed run,
missing or garbled figure stops the bench with a message and a non-zero exit.
```
