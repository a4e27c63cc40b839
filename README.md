# apatite-squarer

apatite-squarer is the energy-detection baseband of a UHF/UWB RFID reader on IHP SG13G2. It squares the receiver's 3 to 5 GHz pulses, integrates their energy over a window of whole clock cycles and holds one reading per symbol at 33 Mb/s on one of two interleaved differential outputs.

The squarer is a four-quadrant transconductance multiplier whose lower quad works in triode while the upper quad, working as source followers, sets the triode drain voltage. A telescopic Gm cell with continuous-time common-mode feedback integrates its output onto two ping-pong pairs of MIM capacitors. Source followers buffer the held values into the ADC, and a SystemVerilog sequencer at 400 MHz runs the window, hold and reset timing.

```
RFP/RFN --Cc--+------> squarer --> Gm cell --+-- WA --> pair A -- HA --> buffer A --> OUTAP/OUTAN
(200 ohm)     Rb                             +-- WB --> pair B -- HB --> buffer B --> OUTBP/OUTBN
TP/TN --divider+                             +-- WD --> dump pair (always in reset)
CLK, RSTN, WSTART, WLEN, SLEN, MODE --> sequencer --> switch drivers --> W, H, R of every pair
IBIAS (20 uA) --> bias: mirrors and replicas for VR, VCMO and the cascode gates
```

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 33d6999 on 2026-12-20 (1517 s on 8 cores), whose `signoff run signoff/channel.toml` ended in SIGNOFF OPEN and `signoff run signoff/cap_pair.toml` in SIGNOFF PASS. The capacitor pairs are drawn, and every channel bench simulates their extracted netlist; the squarer, the Gm cell, the buffers, the bias and the drivers are schematics with estimated wire loads. So each channel figure is from the schematic core with extracted pairs. No figure comes from the model yet. Items that are not met are listed, with their reasons, in signoff/pending.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| full_scale_typical (mV) | 270 to 330 | 286.5 | | | schematic core, extracted pairs |
| full_scale (mV) | 210 to 390 | 286.5 | 269.1 | 290.5 | schematic core, extracted pairs |
| square_law (%) | 10 | 6.85 | 10.07, not met | 7.41 | schematic core, extracted pairs |
| square_law_12mv, stretch (%) | 10 | 7.46 | 11.59 | 8.08 | schematic core, extracted pairs |
| band_flatness (dB) | 2 | 1.23 | 1.38 | 1.17 | schematic core, extracted pairs |
| hold_droop (mV) | 3 | | | 0.25 | schematic core, extracted pairs |
| test_mode_inl (mV) | 6 | 2.98 | 3.80 | 3.33 | schematic core, extracted pairs |
| offset_a, offset_b (mV, 3 sigma) | 75 | 74.3, 75.3, not met | 66.3, 67.2 (29 samples), not met | | schematic core, extracted pairs, 30 samples |
| cmfb_phase_margin (deg) | 55 | 76.7 | 87.9 | 67.0 | schematic core, extracted pairs |
| power (mW) | 9 | 3.20 | | | schematic core, extracted pairs, sequencer gates on transistors |
| held_noise, stretch (mV) | 1 | 0.59 | 0.51 | 0.68 | schematic, estimate from .noise |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | RTL in Icarus |
| model_agreement, flow rows | | not built | | | |

The offset rows have no figure in the report, because one sample at ss (25) found no operating point. The figures above are the magnitude of the mean plus three sigma of the samples that ran, taken from the run logs of that CI run.

The project holds rows of its own, each listed in signoff/channel.toml. Those on the stream bench hold a memory or start-up effect to 0.3 mV, a tenth of a 25 mV reading:

| Row | tt | ss | ff |
|---|---|---|---|
| memory_same_output (mV) | 0.08 | -0.43, not met | 0.00 |
| zero_after_full (mV) | 0.08 | -0.40, not met | 0.01 |
| carry_previous_window (mV) | 0.09 | 0.10 | 0.10 |
| zero_before_other_full (mV) | 0.03 | 0.85, not met | -0.09 |
| first_reading (mV) | -0.01 | -0.22 | 0.11 |
| reading_after_reset (mV, reset bench) | 2.07, not met | 0.94, not met | 2.73, not met |

The dynamic-range bench ends with a 300 mV burst, whose held output is at least full scale plus 75 mV (row over_full_scale: 109.6, 98.5 and 109.5 mV above full scale at tt, ss and ff), and rows hold every headroom margin at zero or more through it:

| Margin (mV) | tt | ss | ff |
|---|---|---|---|
| Gm input pair | 8.3 | 7.5 | -4.1, not met |
| Gm NMOS cascodes | 13.1 | 96.3 | -31.0, not met |
| Gm PMOS cascodes | -7.3, not met | -42.0, not met | 39.0 |
| Gm PMOS loads | 13.2 | 3.0 | 10.9 |
| buffer sinks | 5.5 | -27.7, not met | 54.4 |
| squarer triode quad (Vdsat - Vds) | -144.0, not met | -168.8, not met | -120.0, not met |

The capacitor pair's own configuration passes DRC with no error, LVS with 26 devices and 13 ports matched, its row hold_leakage (0.017 mV at most over 27.5 ns, limit 0.5 mV, extracted) and its layout fault.

![Layout of the capacitor pair](doc/cap_pair_layout.png)

The held outputs of the stream bench at tt, from `make stream` on commit 33d6999 (schematic core, extracted pairs):

![Held outputs of the stream bench at tt](doc/stream_tt.png)

## Use

The main job runs the 33 Mb/s stream bench at tt (schematic core, extracted pairs) and plots both held outputs into doc/stream_tt.png:

```
make stream
```

The tests (the measurement code and the sequencer benches) are run with:

```
make test
```

CI runs `.ci/run`, which installs what it needs, runs `make test`, builds the drawn layouts with `make gds`, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, KLayout (its binary, which registers the kit's PCells), Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/channel.toml` simulates every bench at the corners of the specification and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Files

| Folder | Content |
|---|---|
| circuit/ | the blocks as SPICE subcircuits, and channel.spice, which joins them |
| layout/ | KLayout scripts that draw the capacitor pair from the kit's device cells (`make gds`), and the script that renders its picture |
| rtl/ | the sequencer and its cosimulation wrapper |
| bench/ | ngspice decks and command benches |
| measure/ | the code that computes every figure from ngspice's waveforms |
| tests/ | unit tests, sequencer testbenches, planted faults, and in tests/cases/crossed the configuration of the crossed corners, run by hand |
| signoff/ | the sign-off configurations (channel.toml for the channel, cap_pair.toml for the drawn pair), the locked limits and the pending list |
| doc/ | design review, design notes, plots |
