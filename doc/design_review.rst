Redbiq: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification, entered here where they held for the
plan. What answers each in the project is named beside it; the project's review table of the
first round is ``docs/review.md``.

1. A full-scale trim tone compresses OTA1
-----------------------------------------

The plan left the level of the stepped tone unset. At 1 MHz the filter's output lags its
input by 90 degrees with |H| = 0.707, so the error each OTA1 pair sees is |1 - H| = 1.22
times the input, not the small 100 kHz error the linearity budget counts on. With a 200 mVpp
tone each pair would swing about +-61 mV against 2I/gm = 0.14 V, and the large-signal gm of a
pair falls by a few percent: square law gives (3/32)(61/140)^2 = 1.8%, moderate inversion
more. The -3 dB frequency follows gm1 nearly one for one, so a tester would read f0 low and
pick a code one to two steps high; added to the half step of the search this exceeds the
+-4% of row f0_trimmed. The transistor benches trim with AC sweeps and the model is linear, so
no row would see it.

Rule for the stepped-tone back end (model and tester): the tone is at most 50 mVpp
differential, and a transient stepped tone at that level on transistors reads the AC sweep's
-3 dB frequency within 0.5%. Status: built (redbiq/stepped.py, refuses a level above
50 mVpp); `make stepped-tone` reads -0.23% (tt) and -0.39% (ss_cold) against the AC sweep at
50 mVpp, extracted core (docs/stepped_tone.md).

2. The PSRR bench moved the inputs with vcm
-------------------------------------------

The plan's psrr bench took the source CM from the vcm pin. vcm carries up to half the supply
ripple and the outputs' CM follows it, so with the inputs moving too, OTA1's pairs see no CM
error and their gm mismatch converts nothing. A source that is AC-coupled and biased to vcm
through resistors keeps its DC CM right but does not move at 100 kHz; then each OTA1 pair
sees about half the ripple as CM error, and a gm mismatch d between pairs P and N puts about
0.5 d of it on the differential output (d = 2.4% gives 38 dB, against 40 dB).

Answer in the project: ``benches/psrr.sp`` runs both cases on the same mismatch sample —
source CM on the vcm pin (``psrr_track_db``) and source CM held at vcm's DC value without
ripple (``psrr_held_db``) — and prints the worse as ``psrr_100k_db``, the figure of row psrr
(10 fixed-seed mismatch samples at every corner), and the project row ``psrr_held_cm`` holds
the held case alone to 40 dB.

The case held in simulation: the held case read 37.6 dB at ss_cold, mismatch sample 3, against
55.9 dB with the source CM on vcm. The fix is at the cause: vcm itself no longer carries the
ripple at 100 kHz. A 4000 um2 gate capacitor on vcm (in ``mirror_tree``) against the midpoint
divider's ~250 kohm puts a ~25 kHz pole on it, so vcm's supply gain at 100 kHz falls from 0.44
to ~0.09; the worst held-case sample is then 52.2 dB at ss_cold (psrr bench, schematic).

Budget of the pair-to-pair gm mismatch: the differential output carries about g d of the
ripple, with g the CM error per volt of ripple at OTA1's pairs (vcm's supply gain at 100 kHz)
and d the effective gm mismatch between pairs P and N. The worst of ten samples gave g d =
0.0132 with g = 0.44 and 0.0025 with g = 0.087, i.e. d ~ 3% effective in both. 40 dB needs
g d <= 1%: with g = 0.09 that allows d up to 11%, about 3.7 times the worst sample seen.
