# Trim procedure and its back ends (redbiq/trim.py, redbiq/stepped.py)

## The procedure

`python3 -m redbiq.trim` is the sign-off's command bench `trim` (design review R6, R8; review
of the first cut, F2):

1. At the tester's conditions, 27 C and 1.80 V, five binary decisions on the -3 dB frequency
   f0 (f0 rises with the code) give c, the highest code whose f0 is not above 1.00 MHz (0 if
   none); codes c and c+1 (c+1 only below code 31) are then measured again and the one nearer
   1.00 MHz kept (on a tie, c). The search runs at 1.80 V whatever the supply of the row that
   asked for it: the product is trimmed once, at the tester.
2. The part keeps that code on 1.62-1.98 V and -40..85 C, so f0 is then measured with it at
   the row's own supply (the sign-off header's `.param vdd`, equal to $SIGNOFF_VDD) at 27 C,
   -40 C and 85 C.
3. Printed, against 1.00 MHz: `f0_error_pct` (27 C, row supply), `cold_error_pct` (-40 C, row
   supply), `hot_error_pct` (85 C, row supply), `search_error_pct` (27 C, 1.80 V: what the
   tester saw), and `code`.

So row f0_trimmed at 1.62 V reads the 1.80 V code's f0 at 1.62 V, which is what a part trimmed
at the tester does in the product; it is not a re-trim at 1.62 V.

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (work folder), SIGNOFF_TEMP (must be
27), SIGNOFF_VDD (must match the header's `.param vdd`), SIGNOFF_CORNER (logged). The project
root is the current folder; ngspice's sourcepath is set with `setcs` (review of the first cut,
F7: `set` lowercases it, which breaks under a path with capitals). Any failed or missing
measurement stops the procedure with a message and a non-zero exit.

A back end is anything with `measure(code, temp_c, vdd) -> f0` in Hz: `AcBackend` (AC sweeps on
transistors, below), `TablePlant` (a synthetic monotone plant for the tests) and `SteppedTone`
(redbiq/stepped.py, the model's and the tester's, below).

## The AC back end: one ngspice session per temperature and supply

The deck is the sign-off header (its `.temp` and `.param vdd` set to the session's), `.include`
of $SIGNOFF_NETLIST and spice/redbiq.spice (which includes redbiq_core), and the bench body
benches/trim_ac.tmpl with the code filled in; the fixture (benches/fixture.inc) drives the five
trim pins from the code through B-sources `v(vsup)*({bit of code})` and 1 kohm.

The body's `.control` block is one measurement. redbiq.trim loads the rest of the deck once per
temperature and supply in ngspice's pipe mode (`ngspice -p deck.cir`, runner.Session) and, for
each code, sends `alterparam code=N`, `reset` (which re-reads the deck from memory and so
re-evaluates every `{...}` expression, the trim drivers' too) and then the block's lines, and
reads what ngspice prints up to an echoed mark. A row at 1.80 V takes three sessions (the
search's seven measurements at 27 C, one at -40 C, one at 85 C); a row at 1.62 or 1.98 V four
(one more at 27 C and the row's supply).

Each measurement is one AC analysis, `ac dec 40 1k 2.1135Meg`: its first point, 1 kHz, is the
low-frequency reference of the -3 dB level (the level is 3 dB below the 1 kHz gain, not below
the gain at the band's bottom), and the 40-a-decade points lie on the grid 1 kHz x 10^(k/40)
that the first revision's 1 kHz-100 MHz sweep used, so the -3 dB point is found and interpolated
(linear in dB against log f, measure.f_3db) as before. It must lie in the band 0.5-2 MHz
(0.5 to 2 times the target; measure.f_3db_band): a point outside it, a sweep that does not start
at or below 5 kHz, or one that stops short of 2 MHz fails with a message, and no point is
extrapolated.
The reference and the band share one analysis rather than a 0.5-2 MHz sweep plus a
separate low-frequency one because every AC analysis finds its operating point again (~3 s
here) while a point costs ~1 ms: the 107 points between 1 kHz and the band cost ~0.1 s.

From the analysis's own operating point (`.option keepopinfo`: plot op1) the measurement prints
the simulator's temperature (a B-source `v=temper`), the supply (the fixture's source node
vsup), the supply current and the five trim pin voltages. redbiq.trim fails unless the log of
that measurement holds exactly one temperature and one supply equal to the asked ones, each pin
within 5% of 0 or of the supply, and the pins decode to the code asked for (a session whose
drivers did not follow `alterparam` would be caught here), and no error line. The measurement's
data go to ac.dat, which redbiq.trim renames mNN_cCC.dat (NN the measurement's number in the
session, CC the code) with its log slice mNN_cCC.log beside it, so no file is ever read twice;
the whole transcript is session.log. A session folder trim_T<temp>_V<vdd> is cleared when it
opens; at most one ngspice process runs at a time.

`python3 -m redbiq.trim --batch` runs the same procedure with one ngspice batch run of the whole
deck (netlist and `.control` block) per measurement, in folders trim_T<temp>_V<vdd>_c<code>:
the cross-check of the sessions.

## Simulator time of one trim run

One supply's run, from the command's start to its end (`signoff sim signoff/redbiq.toml trim
--corner C -j 2 --samples 0`, the row's three supplies two at a time on this machine, shared;
extracted core, schematic ota and cmfb). Before: the first revision's back end (one ngspice
process per measurement: `op`, then `ac dec 40 1k 100Meg`, 201 points, every node saved).

| corner | before: one supply's run (1.62 / 1.80 / 1.98 V) | after | processes a run, before / after |
|---|---|---|---|
| tt | 95 / 92 / 99 s | 42 / 34 / 42 s | 10 / 9 / 10 against 4 / 3 / 4 |
| ss_cold | 95 / 86 / 90 s | 47 / 50 / 46 s | the same |

Runs: before /tmp/trim/base_tt and base_ss (the project at fd18974), after /tmp/trim/new2 (both
corners in one call, so four runs shared the two slots; the machine's load average was 3-4 from
other work). The figures are the same before and after to the fifth digit: tt f0_error_pct
-1.0074 / -0.29102 / +0.25899% before, -1.0074 / -0.29104 / +0.25901% after, cold_error_pct
4.6801 / 6.1673 / 6.8689% both, hot_error_pct -3.597 / -3.0107 / -2.5185% both, code 12;
ss_cold -1.724 / -0.88987 / -0.26672% before, -1.724 / -0.88988 / -0.26675% after, cold
3.9059 / 5.8982 / 6.8396%, hot -4.1491 / -3.5133 / -3.0005% both, code 21. The same
procedure in batch runs of the new bench (`--batch`, one operating point a measurement, no
session) took 63 s (tt) and 58 s (ss_cold) at 1.62 V: about half of the saving is the second
operating point gone, half the session.

Where the time goes (tt, code 8, 27 C, one process, measured): reading the deck and the corner's
models ~1.4 s; one operating point ~3-3.6 s (the core's self-biased loop takes dynamic gmin
stepping, which fails, then true gmin stepping); an AC point with only the bench's ten vectors
saved ~1 ms (2 and 201 points took the same time within the machine's noise); `alterparam` and
`reset` ~0.5 s. The first revision paid the models and two operating points a measurement
(the `op` that printed the temperature and supply, then the AC analysis's own). A session pays
the models once and one operating point a measurement, so the operating point is now nearly all
of a run: 9 or 10 of them. Not taken: re-using the search's own measurements of c and c+1 (the
procedure measures them again), and a faster operating point (source stepping alone took 1.5 s
instead of 4.5 s), since every bench finds its operating point the same way and a self-biased
core's operating point may depend on the path.

## Sessions against single runs

On the behavioural stand-in (tests/cases/standin_redbiq.spice), tests/test_trim.py::
test_session_equals_single_runs runs the procedure for a 1.62 V row in sessions (4 ngspice
processes) and with `--batch` (10 runs) and holds every printed figure within 0.05%; the code
is the same.

On transistors (extracted core, schematic ota and cmfb), once, outside pytest: the 1.62 V row
at tt and ss_cold from /tmp/trim/new2 (sessions) against `python3 -m redbiq.trim --batch` with
the same header and netlist (/tmp/trim/batch_tt, batch_ss_cold; one ngspice run a measurement):

| corner | figure | sessions | batch runs |
|---|---|---|---|
| tt | f0_error_pct / cold / hot / search (%) | -1.0074 / 4.68 / -3.597 / -0.29104 | -1.0074 / 4.68004 / -3.59704 / -0.29104 |
| tt | code | 12 | 12 |
| ss_cold | f0_error_pct / cold / hot / search (%) | -1.724 / 3.9059 / -4.1491 / -0.88988 | -1.72401 / 3.90592 / -4.14912 / -0.889884 |
| ss_cold | code | 21 | 21 |

Equal in every digit printed (the sign-off's summary keeps five): `reset` re-reads the deck and
each AC analysis finds its operating point from the start, as a fresh process does. Each
measurement's trim pins read back the code asked for (21 = 10101 and 13 = 01101 after
`alterparam` in one session, checked by printing the pins in a trial run and now on every
measurement).

The stepped-tone run, whose AC figure now comes from this bench in one batch run, reads as
before at tt (`signoff sim benches/extra.toml stepped_tone --corner tt`, /tmp/trim/tone_tt,
extracted core): stepped 994.81 kHz against AC 997.09 kHz, -0.228% (row stepped_tone_ac,
+-0.5%), 14 tones.

## The stepped-tone back end (redbiq/stepped.py)

The transistor run and its figures are in [stepped_tone.md](stepped_tone.md).

```
Stepped-tone back end of the trim procedure: python3 -m redbiq.stepped (a command bench).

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
```
