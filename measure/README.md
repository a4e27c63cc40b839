# Measurement code

Every figure that the channel's benches print is computed here from ngspice waveforms. A bench writes its vectors with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, and its post script or command bench calls `python3 -m measure SUBCOMMAND`, which prints `name = value` lines and exits non-zero when anything is wrong. Only figure lines go to standard output, and errors go to standard error as `error: ...`.

## Input files

The first line of a wrdata file holds the column names, and the first column is the scale (`time`, or `frequency` for .ac and .noise data). A complex .ac vector is written as two adjacent columns of the same name, real then imaginary, and is read back as one complex vector. A node can be given as `outap` or `v(outap)`, and a source current as `vdd`, `i(vdd)` or `vdd#branch`.

The reader fails on a missing or empty file, a file without names (wr_vecnames not set), a repeated scale column (wr_singlescale not set), a row with the wrong number of fields, a field that is not a finite number, and a column that is not there. Note that ngspice splits a vector expression containing a space into two header words, so such a file fails on its field count. Give expressions without spaces, as in `v(outap)-v(outan)`.

Tables for `square-law` and `inl` use the same format, with the columns named below. Times and values on the command line take SPICE suffixes (`102.5n`, `3meg`).

## Definitions

The held value is the mean of vp - vn over [t_close + 2.5 ns, t_close + 27.5 ns], by the trapezoid rule on the simulator's time grid. Droop is the magnitude of the least-squares slope over the same interval, times 27.5 ns. The fit weighs time, not samples, so the short steps that a transient takes near an edge carry no extra weight. The settling error is the output at t_close + 2.5 ns less the fitted line there.

The square-law error is the worst |(V - V0)/(k A^2) - 1| over the amplitudes, with V0 the zero-input reading and k from a least-squares fit of log((V - V0)/A^2) over the points above V0. A point at or below V0 therefore counts as 100% or more. The INL is the largest residual from the least-squares line of held value, less the zero-input reading at the same window, against input squared times window. Flatness is |20 log10((V3 - V0)/(V5 - V0))|.

The phase margin is 180 + angle(T) where |T| first falls through 1, with |T| and the phase interpolated in log frequency and the phase unwrapped from the lowest frequency. T must be the loop gain itself, whose phase is near 0 at low frequency for negative feedback. A vector whose phase at the lowest frequency is 90 degrees or more from 0 is rejected, because it is most likely the loop gain with the wrong sign.

Held noise is G sqrt(integral S(f) (sin(pi f T)/(pi f))^2 df) for a one-sided spectrum S through an ideal T-second integrator. The integral fails when the grid misses more than 1% of it, below its first point, above its last, or in steps wider than 1/(4T). A `dec` sweep up to about 1/T joined with a `lin` sweep above it, in two files, meets this (dec 20 up to 100 MHz and lin in 20 MHz steps above it for T = 10 ns).

An interval starts where the --from node first crosses the level on the given edge after the given time, and ends where the --to node next crosses it on its edge, both interpolated linearly between samples. It fails when either crossing is missing. The droop bench takes the hold from the window gate's fall to the reset gate's rise, and test_inl the integration time from the window gate's rise to its fall.

Power is the average of -i(vdd) vdd over the given interval. ngspice gives the current into the source's positive node, so a negative average means the wrong current was given, and it fails.

## Subcommands

| Subcommand | Prints | Main arguments |
|---|---|---|
| held | held value in mV of every output at every close time, less the reading at `--zero` when given, or its ratio to the first output's held value at `--per-close` less its reading at `--per-zero` | `FILE --p P.. --n N.. --close T.. [--zero T] [--per-close T --per-zero T] --name NAME..` or `--bare` |
| droop | worst droop in mV, and the worst settling error in mV with its sign | `FILE --p --n --close T.. --name NAME [--settle-name NAME]` |
| square-law | worst square-law error in percent over the outputs | `FILE --p --n --close T.. --amplitude A..` (0 marks the zero reading), or `--table FILE` with columns amplitude and held |
| inl | worst INL in mV over the outputs | `FILE --p --n --close T.. --input V.. --window T..`, or `--table FILE` with columns input, window and held (mV) |
| flatness | worst flatness in dB over the outputs | `FILE --p --n --close T3 T5 --zero T0` |
| phase-margin | smallest margin in degrees over files and columns, and its unity-gain frequency in MHz | `FILE.. --gain COLUMN..` or `--magnitude COLUMN.. --phase COLUMN.. [--degrees]`, `--name NAME [--frequency-name NAME]` |
| power | supply power in mW, summed over the files | `FILE.. --current SOURCE.. --vdd NODE_OR_VOLTS.. --from T.. --to T..` |
| noise | held rms noise in mV | `FILE.. --density COLUMN` (V/sqrt(Hz), as ngspice writes it) or `--psd COLUMN`, `--window T --gain G` |
| interval | the time in ns from an edge of one node to the next edge of another (or the same), each after a given time, or only the shortest | `FILE --from NODE.. --from-edge rise\|fall --to NODE.. --to-edge rise\|fall --level V --after T.. --name NAME..` or `--smallest NAME` or `--bare` |
| plot | a PNG of about 800 by 400 pixels against time in ns | `FILE --out PNG --signals a,b,a-b [--from T --to T]` |

Several outputs are given as lists, `--p outap outbp --n outan outbn`. `--close` is then given once for all of them or once per output, and `--zero` likewise. A list of one entry serves every file or output. For example, the held value of output A one cycle after a window that closes at 102.5 ns is taken with

```
python3 -m measure held "$SIGNOFF_DIR/held.txt" --p outap --n outan --close 102.5n --name held_a_mv
```

and both full-scale readings of a stream, each less its own zero symbol, with

```
python3 -m measure held "$SIGNOFF_DIR/stream.txt" --p outap outbp --n outan outbn \
    --close 102.5n --close 135n --zero 168n --zero 201n --name full_scale_mv
```

## Tests

`make measure-test` runs the suite in tests/measure in a few seconds. It checks every function against signals with known answers, picks of the worst in both orders, and garbled and missing inputs. It also runs the small deck in tests/cases/measure through ngspice and checks the files that ngspice writes against closed forms.
