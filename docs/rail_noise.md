# Rail noise: f0 while the CPU core toggles on the rail

The specification asks that the filter "hold its corner frequency to a few percent while the
CPU core toggles on the same 1.8 V rail", with row 1 (f0 after trim within +-4% of 1.00 MHz)
and rows 1-2 holding from 1.62 to 1.98 V. The supply rows (psrr, psrr_low_held) are
small-signal AC, which cannot show a shift of the bias by a large, fast ripple; this bench
runs the whole filter with one.

## The bench: `benches/rail_noise.sp`

- The whole filter (`redbiq_core`, the ib probe pair opened by an ammeter, the other pairs
  joined), bias_core, trim_array and mirror_tree extracted, ota, cmfb and pin_tie schematic.
  Fixture as every bench (benches/fixture_io.inc): 1 kohm sources with their CM on the vcm pin,
  1 pF ADC load a side, trim, range and en from CMOS drivers on the rail through 1 kohm.
- The rail (the fixture's source node vsup, through 1 ohm to vdd, and the drivers with it)
  carries a square of `rip_vpp` = 200 mVpp at `rip_f` = 48 MHz with 1 ns edges, half of each
  period at each level, placed inside 1.62-1.98 V about the corner's supply: 1.70-1.90 V at tt,
  1.62-1.82 V at ss_cold (1.62 V), 1.78-1.98 V at ff_hot (1.98 V). The quiet rail is the
  square's mean (1.80 / 1.72 / 1.88 V).
- A 100 mVpp differential tone at 1 MHz (25 mV peak a side at the source).
- Three runs in one deck: `ac` at the quiet rail; a 12 us transient (1 ns steps, from the
  operating point) with the square; the same with the rail quiet.
- `python3 -m redbiq.post rail_noise --freq 1e6 --periods 8` (docs/python.md): the tone's
  amplitude over the last 8 us of each transient; their ratio moves the ac run's gain at 1 MHz
  (against its 1 kHz gain); f0 is the quiet ac run's -3 dB frequency times the ratio of the
  two Butterworth f0s that the two gains give, f(g) = f_tone / (1/g^2 - 1)^(1/4). A 1% move
  of f0 moves the gain at f0 by 1%. Prints f0_error_pct against 1.00 MHz, f0_shift_pct against
  the quiet run, and the bias current's shift (time-weighted mean over the same window).

## Rows (signoff/redbiq.toml)

Each corner at the code that the trim row finds there at 27 C and 1.80 V: tt 12, ss_cold 22
(and 21, where mismatch samples land too), ff_hot 4.

| row | corner, temperature, code | limit |
|---|---|---|
| rail_noise_f0 | tt, 27 C, 12 | +-4% |
| rail_noise_f0_ss | ss with R and C high, 1.62 V, 27 C, 21 and 22 | +-4% |
| rail_noise_f0_ff | ff with R and C low, 1.98 V, 27 C, 4 | +-4% |
| rail_noise_f0_cold | ss_cold, -40 C, 21 and 22 | +-12% |
| rail_noise_f0_hot | ff_hot, 85 C, 4 | +-12% |

## Figures (extracted core)

`signoff sim signoff/redbiq.toml rail_noise --corner tt`, `--corner ss_cold --at code=21,22
--at temp=27,-40`, `--corner ff_hot --at code=4 --at temp=27,85` (runs build/rn/tt_fix,
ss_fix, ff_fix). f0 against 1.00 MHz with the square; the quiet run's -3 dB frequency and the
shift against it beside. The CI run at d30168c read the same f0 figures in every printed digit
(rows rail_noise_f0*, SIGNOFF PASS).

| case | quiet f0 (kHz) | with the square (kHz) | shift | f0 against 1.00 MHz | ib shift |
|---|---|---|---|---|---|
| tt, 27 C, code 12 | 995.6 | 990.0 | -0.57% | -1.00% | -0.07% |
| ss, 27 C, code 21 | 986.7 | 980.2 | -0.66% | -1.98% | +0.06% |
| ss, 27 C, code 22 | 1006.3 | 999.9 | -0.64% | -0.01% | +0.08% |
| ss, -40 C, code 21 | 1050.5 | 1040.5 | -0.95% | +4.05% | -0.07% |
| ss, -40 C, code 22 | 1071.9 | 1061.9 | -0.93% | +6.19% | -0.06% |
| ff, 27 C, code 4 | 1005.8 | 1000.7 | -0.51% | +0.07% | -0.20% |
| ff, 85 C, code 4 | 979.2 | 974.4 | -0.49% | -2.56% | -0.05% |

What is left (-0.5 to -0.95%) is not in the bias current, which holds within 0.2%; it is in the
signal path, and was not traced further.

## The square's frequency

`signoff sim benches/extra.toml rail_noise_sweep --corner C --at rip_f=...` (the same deck and
post under a bench name that no row reads; runs build/rn/sweep_*). f0's shift against the
quiet run, extracted core:

| square | tt, code 12 | ss, 27 C, code 21 | ff, 27 C, code 4 |
|---|---|---|---|
| 12 MHz | -0.02% | | |
| 24 MHz | -0.23% | -0.28% | -0.21% |
| 48 MHz (the rows) | -0.57% | -0.66% | -0.51% |
| 100 MHz | -1.02% | -1.19% | -0.85% |

The shift grows about in proportion to the square's frequency; at 100 MHz f0 reads -1.46%
(tt), -2.51% (ss, code 21) and -0.28% (ff) against 1.00 MHz. The bias current moves by 0.21% at
most in every case.

## Not run

Other amplitudes and shapes (a burst, a 50% duty other than even), a square on vss, mismatch
samples, and the crossings. The integration settings were not varied on this design.
