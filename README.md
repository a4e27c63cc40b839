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

Every figure below is from the schematics (transistors with estimated wire loads, no layout is drawn yet), from the run of `.ci/run` on a clean clone of commit 8869251 on 2026-12-20, whose `signoff run signoff/channel.toml` ended in SIGNOFF OPEN; the whole run took 2834 s. No figure comes from the model or from an extracted layout yet. Items that are not met are listed, with their reasons, in signoff/pending.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| full_scale_typical (mV) | 270 to 330 | 301.9 | | | schematic |
| full_scale (mV) | 210 to 390 | 301.9 | 327.6 | 283.0 | schematic |
| square_law (%) | 10 | 6.75 | 8.93 | 7.37 | schematic |
| square_law_12mv, stretch (%) | 10 | 7.31 | 9.63 | 8.04 | schematic |
| band_flatness (dB) | 2 | 1.23 | 1.33 | 1.16 | schematic |
| hold_droop (mV) | 3 | | | 0.25 | schematic |
| test_mode_inl (mV) | 6 | 6.23, not met | 9.58, not met | 4.53 | schematic |
| offset_a, offset_b (mV, 3 sigma) | 75 | 92.5, 90.2, not met | 92.1, 90.1, not met | | schematic, 30 samples |
| cmfb_phase_margin (deg) | 55 | 74.6 | 87.2 | 62.7 | schematic |
| power (mW) | 9 | 2.96 | | | schematic, sequencer gates on transistors |
| held_noise, stretch (mV) | 1 | 0.80 | 0.73 | 0.86 | schematic, estimate from .noise |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | RTL in Icarus |
| model_agreement, flow rows | | not built | | | |

The project also holds four rows of its own on the stream bench, each at 0.3 mV, a tenth of a 25 mV reading: the memory of an output (memory_same_output, zero_after_full), the carry from the window before (carry_previous_window) and the first reading after power-up (first_reading). At tt they read 0.00, 0.12, 2.7 and 0.06 mV, and at ss -0.13, 0.19, 5.4 and 0.24 mV. The carry from the window before is not met yet. A fifth row, reading_after_reset, on the reset bench, holds each output's first full-scale reading after a 195 ns reset in mid-stream to within 0.3 mV of its second. It is not met yet: the two readings differ by 2.80 mV at tt, 1.41 mV at ss and 3.64 mV at ff on output B, and by 0.51, -1.04 and 0.79 mV on output A.

![Held outputs of the stream bench at tt](doc/stream_tt.png)

## Use

The main job runs the 33 Mb/s stream bench at tt on the schematics and plots both held outputs into doc/stream_tt.png:

```
make stream
```

The tests (the measurement code and the sequencer benches) are run with:

```
make test
```

CI runs `.ci/run`, which installs what it needs, runs `make test`, then `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/channel.toml` simulates every bench at the corners of the specification and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Files

| Folder | Content |
|---|---|
| circuit/ | the blocks as SPICE subcircuits, and channel.spice, which joins them |
| rtl/ | the sequencer and its cosimulation wrapper |
| bench/ | ngspice decks and command benches |
| measure/ | the code that computes every figure from ngspice's waveforms |
| tests/ | unit tests, sequencer testbenches, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
