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

In normal mode TP and TN are left open; tied to a rail, they pull X through the test divider and stop the squarer.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit d6d847f on 2026-12-22 (4424 s on 8 cores, past the 45 minutes that CI may take; see the CPU table in doc/design_notes.rst), whose `signoff run` ended in SIGNOFF OPEN for the channel and in SIGNOFF PASS for the capacitor pair, the Gm cell and the squarer. The squarer, the Gm cell and the capacitor pairs are drawn, and every channel bench simulates their extracted netlists. The buffers, the bias and the drivers are schematics. So each channel figure is from the extracted core. No figure comes from the model yet. Items that are not met are listed, with their reasons, in signoff/pending.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| full_scale_typical (mV) | 270 to 330 | 281.8 | | | extracted core |
| full_scale (mV) | 210 to 390 | 281.8 | 226.9 | 306.2 | extracted core |
| square_law (%) | 10 | 2.25 | 3.57 | 0.56 | extracted core |
| square_law_12mv, stretch (%) | 10 | 2.56 | 4.05 | 0.64 | extracted core |
| band_flatness (dB) | 2 | 1.78 | 1.95 | 1.72 | extracted core |
| hold_droop (mV) | 3 | | | 0.31 | extracted core |
| test_mode_inl (mV) | 6 | 2.24 | 4.68 | 1.85 | extracted core |
| offset_a, offset_b (mV, 3 sigma) | 75 | 51.4, 52.5 | 45.6, 46.6 | | extracted core, 30 samples |
| cmfb_phase_margin (deg) | 55 | 62.8 | 74.4 | 54.6, not met | extracted core, well junctions from the kit's model |
| power (mW) | 9 | 3.19 | | | extracted core, sequencer gates on transistors |
| held_noise, stretch (mV) | 1 | 0.60 | 0.52 | 0.69 | extracted core, estimate from .noise |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | RTL in Icarus |
| model_agreement, flow rows | | not built | | | |

The square_law, square_law_12mv and band_flatness figures come from gear integration at 16 to 20 ps, about 12 steps a carrier cycle, which damps the carrier: they understate the square-law error and overstate the band difference.

The offset figures are the larger of |mean - 3 sigma| and |mean + 3 sigma| over the 30 samples of each corner, from the run logs. The phase margin is the least of six switch states: the dump pair, the equaliser, pair A at zero input, two test-mode states with 177 mV on the test pins, and pair A at the end of a full-scale window, its Gm outputs held as far apart in DC as a 250 mV burst leaves them. That last state sets it at every corner. The extraction leaves out the well junctions of the Gm cell's CMFB followers (pending row isolbox_well), so the cmfb bench adds them from the kit's model.

The project holds rows of its own, each listed in signoff/channel.toml. Those on the stream bench hold a memory or start-up effect to 0.3 mV, a tenth of a 25 mV reading:

| Row | tt | ss | ff |
|---|---|---|---|
| memory_same_output (mV) | 0.09 | -0.38, not met | 0.00 |
| zero_after_full (mV) | 0.09 | -0.37, not met | 0.00 |
| carry_previous_window (mV) | 0.10 | 0.13 | -0.01 |
| zero_before_other_full (mV) | 0.05 | 0.63, not met | -0.07 |
| first_reading (mV) | 0.05 | 0.06 | 0.06 |
| reading_after_reset (mV, reset bench) | 0.88, not met | 1.34, not met | 1.73, not met |

The test_inl bench ends with a 250 mV, 4 GHz burst in normal mode, and the row test_gain holds the test-mode held value of 177 mV over 30 ns, less the zero reading, between 0.8 and 1.25 times that RF full scale (0.945, 0.998 and 0.974 at tt, ss and ff, the lesser of A and B), so a test mode that does not respond fails.

The dynamic-range bench ends with a 295 mV burst, whose held output is at least full scale plus 75 mV (row over_full_scale: 109.0, 88.0 and 112.9 mV above full scale at tt, ss and ff), and rows hold every headroom margin at zero or more through it:

| Margin (mV) | tt | ss | ff |
|---|---|---|---|
| Gm input pair | 5.8 | 16.6 | -5.6, not met |
| Gm NMOS cascodes | 13.2 | 125.8 | -43.0, not met |
| Gm PMOS cascodes | -6.5, not met | -19.6, not met | 28.3 |
| Gm PMOS loads | 12.5 | 9.5 | 13.2 |
| buffer sinks | 6.0 | -16.7, not met | 49.1 |
| squarer triode quad (Vdsat - Vds) | 42.5 | 44.9 | 49.2 |

Each drawn block has its own configuration, which passes DRC with no error and LVS with a match, and one row on the block alone:

| Block | Row | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| capacitor pair | hold_leakage (mV) | 0.002 | 0.015 | 0.017 | 0.5 |
| Gm cell | transconductance (uS) | 210.0 | 211.6 | 215.8 | 180 to 220 |
| squarer | squarer_square_law (%) | 1.72 | 3.69 | 0.08 | 9.6 |

![Layout of the squarer](doc/squarer_layout.png)
![Layout of the Gm cell](doc/gm_cell_layout.png)
![Layout of the capacitor pair](doc/cap_pair_layout.png)

The held outputs of the stream bench at tt, from `make stream` on commit 33d6999 (schematic core, extracted pairs, before the squarer and the Gm cell were drawn):

![Held outputs of the stream bench at tt](doc/stream_tt.png)

## Use

The main job runs the 33 Mb/s stream bench at tt (extracted core) and plots both held outputs into doc/stream_tt.png:

```
make stream
```

Readings are valid only once the bias has settled after power-up; the first symbols after a fast supply ramp read near zero at full scale.

The tests (the measurement code and the sequencer benches) are run with:

```
make test
```

In test mode (MODE 01) the tester reads X at TP with TP and TN open before test mode is entered, then drives TP and TN from sources of 50 ohm or less at X plus and minus half the DC input, with SLEN 13 or more, and reads each new level after four frames of settling (260 ns at SLEN 13).

CI runs `.ci/run`, which installs what it needs, runs `make test`, builds the drawn layouts with `make gds`, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, KLayout (its binary, which registers the kit's PCells), Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/channel.toml` simulates every bench at the corners of the specification and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Files

| Folder | Content |
|---|---|
| circuit/ | the blocks as SPICE subcircuits, and channel.spice, which joins them |
| layout/ | KLayout scripts that draw the squarer, the Gm cell and the capacitor pair from the kit's device cells (`make gds`), and the script that renders their pictures |
| rtl/ | the sequencer and its cosimulation wrapper |
| bench/ | ngspice decks and command benches |
| measure/ | the code that computes every figure from ngspice's waveforms |
| tests/ | unit tests, sequencer testbenches, planted faults, and in tests/cases/crossed the configurations of the crossed corners (the channel and each drawn block), run by hand |
| signoff/ | the sign-off configurations (channel.toml for the channel, and squarer.toml, gm_cell.toml and cap_pair.toml for the drawn blocks), the locked limits and the pending list |
| doc/ | design review, design notes, plots |
