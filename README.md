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

RESULTS_TABLE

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
