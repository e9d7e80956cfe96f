# Stepped tone (make stepped-tone)

The production trim procedure (redbiq/trim.py) searches the trim code on the -3 dB frequency
f0. On transistors it reads f0 from AC sweeps; on the model and at the tester it reads it
from a stepped tone: redbiq/stepped.py. Its rule, from the second review of the plan, case 1
(doc/design_review.rst): the tone is at most 50 mVpp differential, and on transistors a
transient stepped tone at that level reads the AC sweep's -3 dB frequency within 0.5%.

## The back end

`SteppedTone(amplitude, level_vpp=0.05).measure(code, temp_c=27, vdd=1.80) -> f0` has the AC
back end's signature, so `trim.search` runs the same five decisions and the same c / c+1 end
on it. A level above 50 mVpp is refused.

1. Reference: the output amplitude of a 10 kHz tone (for Q ~0.7 at 1 MHz, within 4 ppm of
   DC); the -3 dB level is that amplitude over sqrt(2).
2. Tones stepped up from 0.5 MHz by 2^(1/4), never past 4 MHz, until one reads below the level.
3. The bracket halved in log f until it is within 0.1%; f0 is where the gain in dB, linear
   in log f between the bracket's ends, meets the level.

At most 24 tones; from 0.8 to 1.3 MHz a measurement takes 13-16 (1 + 4-7 + 8). A missing,
non-finite or non-positive amplitude, a failed read, no crossing up to 4 MHz or too many tones
stops the procedure with trim.TrimError.

The tester implements `set_trim(code)` and `read_amplitude(f_hz, level_vpp)`, a tone of at
most 50 mVpp differential on the inputs with its CM on the vcm pin through the source's own
resistance and the ADC's read of outp - outn over whole periods (single-bin DFT,
`stepped.tone_amplitude`); `stepped.for_tester(tester)` is then the back end, and
`trim.search(stepped.for_tester(tester))` trims the part at 27 C and 1.80 V (docs/trim.md,
"The stepped-tone back end"). The model plugs in the same way through an amplitude function of its H
once it is built.

## The transistor run

`make stepped-tone` runs `signoff sim benches/extra.toml stepped_tone --corner C --out
build/tone/stepped_C` for tt and ss_cold (a command bench in the side configuration
benches/extra.toml, not in CI, whose row `stepped_tone_ac` holds the 0.5%). The command
(`python3 -m redbiq.stepped`) measures the nominal code 12 at the header's own temperature and
supply: each tone is one ngspice transient of the whole filter (deck = sign-off header +
$SIGNOFF_NETLIST + spice/redbiq.spice + benches/stepped_tone.tmpl), 12.5 mV peak (25 mVpp) a
side through the fixture's 1 kohm sources about the vcm pin, 4 us of settling (10 time
constants Q/(pi f0) at 0.55 MHz), then a whole number of periods covering at least 2 us, time
step at most a period / 200; the amplitude is a single-bin DFT of v(outp) - v(outn) over those
periods. Then trim's AC back end measures the same netlist, code and conditions
(benches/trim_ac.tmpl, measure.f_3db). About 15 s a tone, 4 minutes a corner.

Figures: extracted core (bias_core, trim_array, mirror_tree from their layouts; ota, cmfb and
pin_tie schematic). The two `make stepped-tone` runs are on the design at d57e131 (bias_core
with CPP and CNR); the three runs below them are the earlier design at 9b737c7 and were not
repeated.

| run | corner, conditions | stepped f0 | AC f0 | stepped - AC | tones |
|---|---|---|---|---|---|
| make stepped-tone (build/tone/stepped_tt) | tt, 27 C, 1.80 V | 993.45 kHz | 995.65 kHz | -0.220% | 14 |
| make stepped-tone (build/tone/stepped_ss_cold) | ss_cold, -40 C, 1.62 V, R C high | 836.54 kHz | 839.76 kHz | -0.384% | 13 |
| earlier design: `--corner ss_cold --at temp=27 --at vdd=1.8` (build/tone/stepped_ss_cold_27c) | ss, R C high, 27 C, 1.80 V (tester's conditions) | 807.33 kHz | 808.93 kHz | -0.198% | 13 |
| earlier design: `--corner ss_cold --at level=0.025` (build/tone/stepped_ss_cold_25mv) | ss_cold, 25 mVpp tone | 839.75 kHz | 840.58 kHz | -0.099% | 13 |
| earlier design: `--corner ff_hot --at temp=27 --at vdd=1.8` (build/tone/stepped_ff_hot_27c) | ff, R C low, 27 C, 1.80 V | 1262.0 kHz | 1264.4 kHz | -0.190% | 16 |

The rule holds: within 0.5% at both corners of `make stepped-tone` (row stepped_tone_ac met),
with 0.12% left at ss_cold, -40 C, and in the three other runs (earlier design).

## Why the tone reads low

The runs below were made on the earlier design (9b737c7) and not repeated; the two `make
stepped-tone` figures have moved by under 0.01% since.

The stepped tone reads f0 low by 0.2-0.4%, and the cause is the one case 1 names, OTA1's gm
compressed by the tone, at a quarter of the level it names:

- Level (earlier design): at ss_cold, a 25 mVpp tone read -0.099% against -0.389% at 50 mVpp,
  a factor 3.9 for half the level (the square law of pair compression gives 4).
- Against the AC sweep tone by tone, the 50 mVpp amplitude ratio falls smoothly from 1.0000 at
  10 kHz to 0.9976 (tt) and 0.9962 (ss_cold) near f0, where the pairs' error, |1 - H| times the
  input, is largest. A tone next to f0 at 5 mVpp reads the AC amplitude within 0.011% (the
  runs' 13th tone, 995.9 kHz at tt and 836.9 kHz at ss_cold, rerun with in_amp 1.25 mV;
  build/tone/exp).
- Numerics are not it: the same tones with a 1 ns step (tt; ss_cold with reltol 1e-5) or
  reltol 1e-6 (tt) move the amplitude by under 0.01% (build/tone/exp).
- The AC figure's own reading (linear in dB against log f at 40 points a decade) sits 0.016%
  (tt) and 0.006% (ss_cold) below a spline through the same sweep: negligible.
- Cold makes it larger (the input pairs sit deepest in moderate inversion at -40 C, design
  review R4): the same process at 27 C and 1.80 V reads -0.20%, and ff there -0.19%.

For the trim: a tester at 50 mVpp reads f0 0.2-0.4% low and so leaves the part 0.2-0.4% high
in AC terms, under a tenth of a trim step (<= 4.3%) and of the +-4% of row f0_trimmed. A tester
that wants it smaller can use 25 mVpp (a quarter of the error) if its ADC resolves the smaller
output.
