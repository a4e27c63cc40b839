Design notes
============

Each design failure met while the channel was built, with its cause and the fix.
The runs named here are schematic simulations at tt (1.2 V, 27 C) unless stated.

Wide single-finger devices
--------------------------

A 40 um PMOS load drawn as one finger carried 9.5 uA where a 20 um one carried
44 uA at the same bias, and a single 40 um NMOS carried 40 uA/um against 29 uA/um
in 10 um fingers. The kit's models move strongly with the finger width, and a
single PMOS finger above about 20 um falls outside their fitted range.

Fix: every device uses fingers of 10 um or less, and every matched or ratioed
group (triode quad, follower quad, replica branch, load mirror) uses one finger
width throughout.

Switch-driver decode of the dump and equalising switches
--------------------------------------------------------

The first driver decoded the dump switch from the loaded window gates. At a
back-to-back change of window the 200 ps gap was shorter than the decode delay,
so the dump pair never closed and the equaliser never fired. A later version
decoded it from the window-request signals through a minimum inverter, whose
300 ps edge again swallowed the gap.

Fix: the window-on signals are buffered by a four-times inverter before the
decode, the dump enable is buffered twice, and the equaliser is held on for
about 300 ps after the dump enable falls. Shorting the opening pair in that time
is harmless, because it has just been reset.

Equaliser shorting the closing pair
-----------------------------------

In one version the equaliser fired on the request of the opening window while
the closing window's switch was still on. That would have shorted the closing
pair at the end of its window.

Fix: the equaliser is enabled only while the dump pair is selected, which
happens after both window-on signals have fallen.

Charge carried into the next window
-----------------------------------

With the equaliser pulse of 130 ps, a zero symbol on A right after a full-scale
symbol on B read 33 mV, and B read 10% above A at full scale. The equaliser
pulse was too short to clear the Gm output node (about 100 fF at 0.44 V) before
the next pair was connected.

Fix: the held equaliser above, with a 16 um transmission gate. The carry
fell to about 20 mV in the same run, and the rest is traced below.

Benches slower than the CPU budget
----------------------------------

The first stream run (475 ns) took 10 minutes. Almost all of it was device
evaluation, at 3.5 ms an iteration for about 330 PSP devices, 220 of them in the
switch drivers.

Fix: the drivers were cut to about 120 transistors, the relative tolerance was
set to 1e-3 (the held value moved by 0.3% against 1e-4) and the largest step to
20 ps during RF bursts (0.2% against 5 ps). A 260 ns stream then took 2 minutes 40 seconds.

Bench timing
------------

The first benches placed A's first window at 17.5 ns, a clock phase late, so
every burst started 1.25 ns into its window and ran 1.25 ns into the next one.
A zero symbol after a full-scale one then read 28 mV.

Fix: the window grid starts at 16.25 ns, the edge at which the sequencer opens
A's first window after the release of reset at 5 ns.

Carry from the window before
----------------------------

A zero symbol right after a full-scale window of the other pair still reads more than the
0.3 mV that the row carry_previous_window allows. The runs at tt gave, in order:

- equaliser pulse of 130 ps overlapping the next window: 33 mV;
- equaliser held for 300 ps after the dump enable: 20 mV;
- equaliser pulse of 0.25 ns that ends before the next window switch closes: 7.4 mV;
- the same with the bench's burst edges moved from 0.55 ns to 0 ns after the clock edge, so
  that the squarer and Gm delays fall in the dead time between windows: 2.6 mV.

A PMOS cascode of L 0.6 um in place of 0.3 um in the Gm cell left the carry unchanged
(7.0 mV against 6.9 mV).

Trace of the remaining 2.6 mV, from a stream run at tt with the Gm cell's inner nodes
saved, comparing A's zero window after B's full-scale one with A's zero window after a
zero one. At the boundary the differences across the pair are: squarer output 64 mV,
NMOS cascode sources (under the 240 um input pair) -32 mV, PMOS cascode sources -6 mV.
The equaliser brings the Gm output from 343 mV to 5.8 mV by 0.7 ns, and A's pair joins
the Gm output about 0.9 ns after the boundary. By then the squarer output has fallen to
about 1 mV, but the NMOS cascode sources still hold 12 mV, decaying with about 0.3 ns,
and the PMOS cascode sources 3.8 mV. A's pair takes 2.8 mV in the next 1.1 ns and
3.0 mV by 3 ns, after which it stays. An estimate of the charges (not a run) puts
about half of it on the NMOS cascode sources (some 130 fF of input-pair drain and
gate-drain capacitance at 12 mV), and the rest on the equaliser's residue and the PMOS
cascode sources. So the carry is the tail of the signal path's pole at the NMOS cascode
sources, which arrives after the window boundary and after the equaliser. A run with
the bench's bursts 0.4 ns earlier read 1.93 mV on A, but it also moves the zero
references, which then take the head of the next burst, so it does not separate the
two parts.

Ways out, not tried yet: a faster pole at the cascode sources (less capacitance under
the input pair, or more cascode transconductance), or every window switch edge delayed
by the path's latency (about 0.5 ns), so that each window ends when its own symbol's
tail has arrived rather than at the clock edge. The row stays on the pending list with
its best figure.

Offset
------

The offset rows read 105 to 108 mV (the absolute mean plus three sigma, 30 samples at tt) against
75 mV, and 90 to 93 mV at tt and ss once the reset pull-down had been lengthened (see the note on the memory of an output at ss). Outputs A and B move together in every sample, so the offset is in the squarer or
the Gm cell. In the sample with the largest reading the squarer's differential output at
zero input was 13.4 mV, about 40 uA of imbalance in RL, which accounts for nearly all of
it. The triode devices sit at the edge of saturation (Vds of 0.13 V against an overdrive
of about 0.15 V at tt), so their current follows their threshold almost as in weak
inversion, and the kit draws a length mismatch of 2 nm for each of the two instances at
L 0.13 um. The next step is a deeper triode bias and more instances in the lower quad.

We then split the offset with a DC mismatch run of the squarer, the Gm cell and the bias
(16 to 24 samples at each corner, zero input and the test-mode input of 177 mV, scratch decks
outside the project), with the mismatch switched off block by block through the kit's mm_ok
parameter. The figures are three sigma at the held output, scaled by the DC full scale, so
they read somewhat lower than the transient (77 mV in total at tt against the 92.5 mV of the
offset bench):

- the triode quad alone gives 62 mV, the follower quad 11 mV, the PMOS loads 10 mV and the
  load resistors under 1 mV;
- the Gm cell gives 22 mV at tt and 18 mV at ss, nearly all from its input pair.

At the knee of the triode region the current error of a triode device is about
2 dVt / Vov and its share of the squared signal about 2 g v^2 / Vov^2, where g is the
follower's tracking gain, so the offset goes as Vov sigma(Vt) / (g v^2). With the gate swing
fixed by the source, only the gate area or a lower overdrive can reduce it. We tried, in
the same DC runs and in a 4 GHz transient of the squarer alone:

- four instances of 3 um in place of two of 6 um: 70 mV, no change, so the length term is
  small;
- L 0.18 um at the same W/L, or L 0.16 um: 30 to 46 mV, but the quad goes deeper into
  triode (Vds/Vdsat 0.47 to 0.55 against 0.62), the compression at 177 mV DC rises from
  6.4% to 11 to 19%, the 4 GHz square-law error of the squarer alone from 7.5% to 10.5 to
  13.9%, and the input node's 3 to 5 GHz droop from 0.58 dB to 1.25 dB (L 0.18 um);
- twice the quad, loads and current at the same densities: 45 to 52 mV from the squarer,
  no change of linearity, but 1.64 dB of input droop, which leaves no room under the
  2 dB flatness row;
- a chopper, swapping each pair of triode devices between their two followers every clock
  cycle with 20 um NMOS switches between the triode drains and the follower sources: the
  squarer's share falls to 15 mV (tt) and 13 mV (ss), but the switches load the follower
  sources, the 4 GHz full scale of the squarer falls from 61.6 to 43.7 mV (64.7 mV at 1 GHz)
  and its square-law error rises to 11%.

None of these held offset, linearity and flatness together.

The next runs looked at how closely the triode drain follows the gate. Each follower
sets its triode device's Vds to the gate voltage less its own Vgs. Linearised at the
source node, the slope of Vds against the gate is g = (gm_f - gm_t) / (gm_f + gds_t), with
gm_f the follower's transconductance and gm_t and gds_t those of the triode device. An
operating point of the old quad at tt gave 3.1, 1.9 and 0.6 mS per branch, and a DC sweep
in test mode gave g = 0.27, so most of the gate swing never reached the drain. The
squared signal grows with g and the triode's mismatch current does not. A larger g needs
the followers nearer weak inversion and the triode at a larger overdrive, with its Vds
kept low. With the two gates tied, that takes a triode threshold below the followers'.

We tried the following, in the DC mismatch run (40 samples at tt, the squarer's own
share) and in the same 4 GHz transient and input-node AC runs as above:

- More current at the same gate area (reference 60 to 120 uA, followers one to two
  times as wide). g rose to 0.29 to 0.41, but the followers went up in overdrive, the
  triode Vds rose with them (0.13 to 0.19 V), and the offset went from 64 mV to 68 to
  102 mV.
- Triode gates on their own coupling capacitors, biased 80 or 150 mV above X through an
  ideal shift in the scratch deck. This gave 61 mV at the old Vds of 0.12 V, and 42 to
  49 mV at 0.09 to 0.11 V with 6.6 to 7.9% compression at 177 mV DC. It needs a second
  bias and test path, and was not taken further.
- A longer triode under L 0.13 um followers. The kit's threshold falls with length
  (0.446 V at L 0.13 um, 0.389 V at 0.18 um, 0.342 V at 0.25 um and 0.308 V at 0.35 um,
  W 3 um, Vds 0.1 V, tt), which gives the shift without a second gate node.

The longer triode with the followers' current and width set again gave these at tt
(reference current in uA, g from the DC sweep, Vds/Vdsat of the triode at zero input,
squarer offset as three sigma at the held output, compression at 177 mV DC, input-node
droop from 3 to 5 GHz):

.. list-table::
   :header-rows: 1

   * - Triode W/L (um)
     - Follower W per branch (um)
     - Reference
     - g
     - Vds/Vdsat
     - Offset (mV)
     - Compression
     - Droop (dB)
   * - 12/0.13 (old quad)
     - 40
     - 40
     - 0.27
     - 0.62
     - 64
     - 6.4%
     - 0.58
   * - 12/0.25
     - 40
     - 40
     - 0.35
     - 0.38
     - 31
     - 10.8%
     - 1.00
   * - 12/0.25
     - 40
     - 80
     - 0.39
     - 0.43
     - 42
     - 7.2%
     - 1.01
   * - 6/0.25
     - 40
     - 40
     - 0.46
     - 0.54
     - 56
     - 7.6%
     - 0.54
   * - 12/0.25
     - 24
     - 60
     - 0.32
     - 0.31
     - 46
     - 4.0%
     - 0.84
   * - 10/0.25
     - 32
     - 60
     - 0.38
     - 0.41
     - 44
     - 7.4%
     - 0.76
   * - 12/0.22
     - 32
     - 60
     - 0.34
     - 0.38
     - 40
     - 8.4%
     - 0.83
   * - 12/0.25, followers at L 0.18
     - 32
     - 60
     - 0.34
     - 0.47
     - 38
     - 10.2%
     - 0.97
   * - 12/0.35
     - 80
     - 80
     - 0.49
     - 0.51
     - 31
     - 7.4%
     - 1.85
   * - 12/0.25 (taken)
     - 32
     - 60
     - 0.35
     - 0.36
     - 40
     - 6.9%
     - 0.92

Below about 40 mV the followers take over. With the triode deep in triode its output
conductance is larger, so a follower's threshold error moves more current. In runs of the
taken variant with mismatch on one group at a time, the followers gave 40 mV, the triode
quad 31 mV and the loads 12 mV (15, 85 and 8 mV for the old quad), and a wider follower
loads the gates more than it returns.

The taken variant has the triode at 12/0.25 um, 32 um of followers per branch and a
60 uA reference, so the quad draws 1.16 mA against 0.78 mA. With 100 samples at tt the
squarer's share is 37 to 38 mV against 61.6 mV for the old quad, and at ss (40 samples)
34.0 mV against 58.2 mV. The costs in the squarer's own runs:

- compression at 177 mV DC of 6.9% at tt and 9.1% at ss (6.4% and 7.6% before);
- 4 GHz square-law error of the squarer alone of 8.0% at tt and 10.9% at ss (7.5% and
  10.5%);
- input-node droop from 3 to 5 GHz of 0.92 dB at tt and 0.96 dB at ss (0.58 dB at tt);
- a DC full scale 28% higher at ss than at tt (17% before);
- an output common mode that rises with the signal. With the Gm outputs held, a 290 mV
  burst at 4 GHz lifted it by 26 mV at tt and 40 mV at ss, where the old quad's fell by
  10 mV at tt and rose by 6 mV at ss.

The rise of the common mode took the Gm input pair out of saturation. The first
dynamic_range run (signoff sim, tt, loads at two full branches) read margin_input at
-14.0 mV, and the stream run at tt gave vr_shift_mv 19.2 mV, against 8.3 mV with the old
quad in a scratch copy of the same deck. The loads were therefore cut to 22 of 24 fingers a side, which puts the outputs
about 30 mV below VR at zero input. In the squarer's own run this raised the input pair's
least margin at a 290 mV burst from -5.0 to 17.8 mV at tt and from -6.3 to 13.2 mV at ss,
and lowered the Gm tails' margin at zero input from 51.9 to 27.4 mV at tt and from 40.7 to
18.5 mV at ss (old quad 45.5 and 35.7 mV). RL went from 2.6 to 2.87 um for full scale.

The channel runs of the committed squarer (signoff sim, schematic, tt unless stated) gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - New squarer
     - Old squarer
   * - offset, 30 samples
     - offset_a, offset_b
     - 47.4, 48.4 mV
     - 92.5, 90.2 mV
   * - offset, 30 samples, ss
     - offset_a, offset_b
     - 49.9, 51.1 mV
     - 92.1, 90.1 mV
   * - stream
     - full_scale_mv
     - 296.2 mV
     - 278.5 mV
   * - stream
     - vr_shift_mv
     - 22.6 mV
     - 8.3 mV
   * - stream
     - zero_after_other_full_mv
     - 2.79 mV
     - 2.58 mV
   * - dynamic_range
     - square_law_error_pct
     - 7.38%
     - 6.75%
   * - dynamic_range
     - margin_input_mv
     - 9.0 mV
     - met
   * - dynamic_range
     - margin_ncascode_mv, margin_pcascode_mv
     - -4.9, -34.5 mV
     - -25.9, -61.5 mV
   * - dynamic_range
     - margin_sink_mv
     - 2.1 mV
     - -1.5 mV
   * - dynamic_range
     - margin_triode_mv
     - -50.4 mV
     - -140 mV
   * - band
     - flatness_db
     - 1.51 dB
     - 1.23 to 1.33 dB

The old squarer's stream figures come from the scratch copy of the deck above, and its other
figures are those recorded before this change. The band run was made before the loads were cut to 22
fingers, which does not touch the input node. The triode margin is still negative because
the cross-coupled devices (XM2, XM4) leave triode where their gate falls and their
follower lifts the drain, at the peaks of a burst past full scale. In the squarer's own run
the margin was -19 mV at a 250 mV burst and -52 mV at 290 mV (tt), and -79 mV at 290 mV at ss.
It would need more triode overdrive at the same Vds, which costs gate area or offset.

The longer triode makes the squarer's gain move more with temperature. The stream run at ss
gave full_scale_mv 356.3 mV, 1.20 times its tt figure, where the old squarer gave 303.2 mV
in a scratch copy of the ss deck, 1.09 times its own tt figure of 278.5 mV. The Gm swing at
ss loses margin with it. In the same two runs the margins at a 250 mV burst at ss were
-64.4 against -43.9 mV (PMOS cascodes), -26.3 against -16.0 mV (buffer sinks) and -1.1
against 2.9 mV (loads), with margin_input at 21.5 against 38.1 mV. A squarer bias that
follows the mobility, as the plan proposes, is the next step for this.

In the whole channel, with the Gm cell's wider cascodes, the drivers' equalising gap and the
drawn pairs, the L 0.25 um quad missed two rows that the old quad meets (`signoff sim`,
schematic core, extracted pairs): square_law read 10.6% at ss (9.45% with the old quad), and
memory_same_output and zero_after_full read -0.41 and -0.40 mV at ss against 0.3 mV, with
vr_shift_mv at 22.6 mV. A buffer pull-down back at 3 um left the memory rows at -0.38 mV, so
they follow the squarer's common-mode step through VR, not the buffer. The old quad was
therefore put back, and the offset rows stay on the pending list with this record. The L
0.25 um quad is the candidate to take up again once its common-mode step and its ss
compression are dealt with.

With the old quad back, the Gm cell's wider cascodes and neutralised input pair, the new
drivers and the load resistors of the next note, the offset bench of the CI run (commit
33d6999, 30 samples) read 74.3 and 75.3 mV at tt and 66.3 and 67.2 mV at ss on outputs A
and B, against 92.5 and 90.2 mV for the first channel. Sample 25 at ss found no operating
point, so the rows have no figure in the report; the figures here are from the run logs of
the other samples.

Full scale over temperature
---------------------------

The squarer's gain rises at the cold end with the triode quad's mobility, while rppd hardly
moves with temperature (RL of 404.5, 405.9 and 408.1 ohm at -40, 27 and 85 C). At the
crossed corners the schematic channel read full scale from 208 mV (ss, 85 C, 1.08 V) to
380 mV (ff, -40 C, 1.32 V), and the ss corner's 337 mV left no room for full scale plus
75 mV in the Gm output's window.

Fix: each load resistor is rppd and rsil in series. rsil's temperature coefficient gives the
series resistor a positive one, which offsets the quad's mobility. A first split, half and half
(4 um by 2.87 um and 0.5 um by 14 um: 366.7, 410.0 and 448.4 ohm at -40, 27 and 85 C, typical
passives, op runs of the resistors alone), gave full scale at 291.3, 286.2 and 288.6 mV at tt,
ss and ff (stream), but square_law still read 10.04% at ss (dynamic_range), where the Gm
output's swing compresses the top of the sweep. The kept split is a quarter rppd and three
quarters rsil (8 um by 2.87 um and 0.5 um by 21 um: 340.2, 402.6 and 457.5 ohm), about
+2200 ppm/K. With the L 0.25 um quad in place, the half-and-half split had read 285.3, 312.5
and 251.8 mV at tt, ss and ff, against 282.8, 336.7 and 235.7 mV with rppd alone.

Follower gates below the triode gates
-------------------------------------

With both quads on one gate node the triode devices sat at Vds/Vdsat 0.62 (tt) to 0.66 (ss), near
the knee. Three rows missed there together: square_law at ss (10.07%), offset_b at tt (75.3 mV)
and margin_triode at every corner (-120 to -169 mV). The cross-coupled devices (XM2, XM4) leave
triode when their gate falls while their follower lifts the drain, so the margin needs Vdsat - Vds
of about twice the gate swing at zero input. A deeper triode at the same gate voltage costs
current, and a smaller quad costs offset.

We scanned the squarer in a scratch deck: the squarer and the Gm cell's schematic at 4 GHz with the
Gm outputs held at VCMO (square-law error of the Gm output current over 25 to 250 mV, triode
margin at the peaks of the 250 mV burst), and a DC mismatch run of 40 samples at tt (three sigma
of the squarer and Gm cell together, scaled to the held output by the 4 GHz full scale). In the
shifted variants the follower gates sat on their own coupling capacitors, at X less an ideal
shift in the deck.

=======================================  ==========  ==========  ==============  ===========
Variant                                  Error, ss   Error, tt   Margin, ss      Offset, tt
=======================================  ==========  ==========  ==============  ===========
12/0.13 um quad, one gate node           10.4%       7.6%        -138 mV         72.4 mV
triode 6 um a branch                     0.8%        0.9%        -158 mV         133.7 mV
triode 9 um, followers 60 um             2.2%        2.1%        -151 mV         117.0 mV
followers 80 um                          3.8%        5.1%        -146 mV         103.7 mV
followers 0.15 V below                   7.5%        7.6%        -13 mV          42.9 mV
followers 0.175 V below                  3.4%        4.1%        11 mV           45.7 mV
followers 0.2 V below                    1.3%        1.0%        36 mV           50.3 mV
followers 0.225 V below                  3.1%        1.6%        60 mV           56.7 mV
followers 0.25 V below                   5.4%        3.6%        84 mV           64.9 mV
followers 0.3 V below                    8.8%        6.3%        128 mV          86.2 mV
=======================================  ==========  ==========  ==============  ===========

Every smaller or wider variant on one gate node traded offset for linearity. A follower gate
about 0.2 V below the triode gate gave all three at once. The triode then runs at a larger
overdrive and a Vds of 23 to 44 mV (ss to ff), where its current hardly follows its threshold, and
the error changes sign near 0.2 V, so the shift has room on both sides.

Two ways of making the shift were tried:

- A resistor and MIM from each triode gate to its follower gate, with an NMOS sink on the
  follower side and a PMOS returning the current to the triode gate. The PMOS and NMOS currents
  did not match over the corners, and their difference through Rb moved the triode gates by
  -9 to +11 mV from X. The squarer's outputs then sat 34 mV above VR at ss, so this was
  dropped.
- Coupling capacitors of their own for the follower quad, biased through 6 kohm from a node Y,
  which is X less a shift made in the replica (committed). The gates carry no DC current, so
  both quads sit exactly at X and Y.

In test mode the follower quad first took the triode taps less the same shift, from a quarter of
Y's current through four times its resistor. test_inl at ss then read 6.08 mV against 6 mV,
because that tap reached the follower gates through 46 kohm into their 2.4 pF coupling capacitor
(about 110 ns), against four frames of 32.5 ns for each level. The follower taps now come from a
full copy of Y's network (test mode at the RF bias, below).

A first Y at 5 uA through 40 kohm read carry_previous_window 0.258 mV in the stream at tt; at
20 uA through 10 kohm it read 0.255 mV, so Y's impedance does not set the carry. Both runs had
the wider hold switch of the next paragraph, and with the 4 um switch back the stream read
0.10 mV at ff and 0.08 mV at ss.

With the followers at 40 um a branch, the band bench at ss read 1.91 dB against the 2 dB row.
The deep triode leaves the followers' Cgs hardly bootstrapped, and the input node's 3 to 5 GHz
droop rose from 0.28 to 0.52 dB (AC run of the input network at ss). Followers of 32 um a branch
gave 1.78 dB (band, schematic, ss), at an offset of 64.9 mV in the DC run against about 52 mV
with 40 um. The followers' own mismatch dominates the offset once the triode is deep, because its
output conductance is high.

The replica's follower drain sits 0.18 V above the outputs, so four replicas draw more than the
core. With the loads at two full branches the outputs sat 12 to 20 mV above VR; one finger less
on each side brings them to 3 to 24 mV (ff to ss, operating point of the scratch deck). RL went
to rppd 8 um by 3.96 um and rsil 0.5 um by 29 um for full scale.

We also tried a hold switch of twice the width, which halved memory_same_output at ss
(-0.21 to -0.10 mV, stream, schematic pair). Its channel charge lifted the floating buffer gate
by about 0.3 V in the window, though, so at the close the low output fell 300 mV at the sinks'
60 mV/ns and was still settling 2.5 ns into the hold. hold_droop at ff read 11.4 mV, and the
switch went back to 4 um.

First reading after a reset in mid-stream
-----------------------------------------

The reset bench drops RSTN for 195 ns in mid-stream under a steady full-scale
carrier and compares each output's first reading after the release with its
second. The row reading_after_reset holds the difference to 0.3 mV, like the
other memory rows. Run reset (signoff sim, all three corners) read 0.51 mV on A
and 2.80 mV on B at tt, -1.04 and 1.41 mV at ss, and 0.79 and 3.64 mV at ff.

Cause, from node voltages saved at tt: in the one reset cycle before each window
in the stream, the buffer pull-down drags the pair's plates down through the
follower's gate capacitance and the closed hold switch, and the weak VCMO switches
cannot bring them back in time. Each window in the stream therefore starts with
the plates at 0.68 to 0.69 V, while after a long reset they start at VCMO,
0.71 V. At full scale the Gm output reaches the limit of its PMOS cascode (the
margin is -8 mV at tt), so a start 23 mV higher raised B's reading by about
1%. A smaller part is the carry from the window before (see above): after the
reset, A's first window follows the dump pair rather than a full-scale window
of B.

Attempts, each at tt on a scratch copy of the reset deck with the blocks edited:

- VCMO switches in the A and B pairs of 16 um PMOS and 4 um NMOS at L 0.13 um
  in place of 1 um and 0.5 um at L 1 um: -0.25 mV on A, 3.01 mV on B. The plates
  then follow VCMO itself, which the drag pulls from 0.709 to 0.676 V, because the
  VCMO follower only sinks current quickly and its 1.4 pF cannot hold it.
- The same switches with 15 pF more on VCMO: the plates start each window at
  0.707 V against 0.711 V after the reset, and B's error fell to 0.88 mV, but A
  read -1.22 mV. What is left on A is the carry from the window before, which the
  steady-state readings all contain and the first one after the reset does not.
  VCMO also sat 5 to 10 mV lower in the stream, which the slow corner cannot
  spare (VCMO is 0.665 V there already).

Neither was kept. A fix needs a VCMO buffer that sources current as fast as it
sinks it, with the stronger switches, and the carry from the window before
removed.

The VCMO follower was then made class A at 230 uA (tt), with its gate held by
1.4 pF. In a transient of the bias block alone at tt, a 1 ns load of 200 uA
moved VCMO by -61 and +48 mV (pulled and pushed), against -173 and +174 mV with
the old follower. Further attempts, each a full reset run:

- That buffer with the VCMO switches unchanged (signoff sim, the design as
  committed): 0.35 mV on A and 2.43 mV on B at tt, -0.94 and 1.35 mV at ss, 0.61
  and 2.94 mV at ff. Through 14 to 43 kohm the plates cannot return to VCMO in one
  cycle, whatever drives it.
- That buffer with the switches of the first attempt (scratch copy, tt): -1.12 mV
  on A, 1.04 mV on B. The plates now open every window within 1.3 mV of VCMO, but
  VCMO itself opens a window in the stream at 0.7061 to 0.7068 V against 0.7106 V
  at rest, because the plates' return draws on it just before the window.
- The same with four times the follower (920 uA) and 5.6 pF on its gate (scratch
  copy, tt): -1.55 mV on A, 0.41 mV on B. VCMO now stays within 0.5 mV of its
  rest value, and the plates open each window in the stream 2.3 mV above it.

As a check of where the rest comes from, VCMO was replaced by an ideal 0.7106 V
source in a scratch copy with the strong switches: A read -1.46 mV and B
0.29 mV at tt. What is left on A is the carry from the window before.

The strong switches cannot go into every pair as the cell stands. With them in
the dump pair, the CMFB loop gain in the dump and equaliser states is 0.60 at tt
and 0.35 at ff at 10 kHz (cmfb bench on a scratch copy), so the loop has no
crossing and the phase-margin row cannot be shown. At ss it still crosses, with
123 degrees. Pairs A and B need their own switch size, which the dump pair does
not take.

The row stays on the pending list with the figures of the design as it stands.

VCMO over the corners
---------------------

VCMO was 0.665 V at ss, 0.710 V at tt and 0.770 V at ff. Its drop from VDD took
the level shifter's current as well as the PTAT current, and the PTAT mirror
drifted by 6% over the corners between its 5 um diode and 7.3 um fingers. Now
XM31 returns the level shifter's current and the mirror uses 5 um fingers, so
the drop is close to PTAT. An operating point of the bias block gave 0.695 V at
ss, 0.710 V at tt and 0.737 V at ff. By arithmetic, a drop in proportion to
absolute temperature that gives 0.695 V at ss gives 0.704 V at tt and 0.729 V at
ff, so 0.70 V at ff would need a drop that grows faster than that. It was not
pursued, because the lower VCMO at ff already costs the NMOS cascodes their
margin (below).

Moving VCMO costs margin elsewhere. In the reset run, the full-scale margins
moved as follows:

- ss: sinks from -39.9 to -28.4 mV, PMOS cascodes from -32.8 to -61.3 mV, loads
  from 4.9 to 0.3 mV;
- ff: NMOS cascodes from 26.7 to -6.0 mV, so at ff the NMOS cascode, not the
  buffer, sets the floor of the capacitor node.

The stream at tt gave full_scale_mv 301.8 mV against 301.9 mV before, and its
memory rows moved by 0.02 mV or less. The follower raises the bias block's supply
current from 0.42 to 0.63 mA at tt, and the power bench read 3.20 mW at tt
(channel 2.47 mW, logic 0.73 mW).

Power bench stopped in CI
-------------------------

In two CI runs the power bench had not finished after its 30 minutes, although
it takes about 5 minutes on one free core here. The second of those runs already
started the gate-level run from zero on every node with the supplies ramped
(uic), so that no operating point of the latches has to be solved.

Reading the channel run's log here then showed that its sequencer had never
loaded. The bench writes the channel deck itself and replaced $ROOT only in its
own file, so the cosimulation's file name in the included sequencer_cosim.inc
kept $ROOT. ngspice could not open that file and went on with a cosimulation of
no ports: no window, hold or reset switched. ngspice reports this only as a
message in its log, which the bench did not look for. The channel power printed
before, 2.07 mW at tt, was therefore that of a channel that never switched; with
the sequencer running it is 2.23 mW (`signoff sim signoff/channel.toml power
--corner tt`, schematic).

The bench now writes in every project .include with $ROOT replaced, as signoff
does for a deck bench, fails on a file that ngspice can't open or a
cosimulation whose ports don't match, and checks that each pair's first window
opens where the sequencer puts it. It prints the time of each of its two runs,
and .ci/run prints those lines. Whether the run without the sequencer is what
stalled on the CI machine is not known: here it finished in about two minutes.

Power bench reading its own log
-------------------------------

The power bench first found no channel figure although the channel run had printed it.
ngspice ends its progress line without a newline, so the figure stood at the end of that
line. The bench now takes the last match anywhere on a line.

test_inl run time
-----------------

The first test_inl deck held each of 32 points for two frames, 3.9 us in all, and ran for
more than 16 minutes at tt. Each level is now held for five frames, one to settle and one at
each window length, which is 2.4 us.

Memory of an output at ss
-------------------------

At ss a 25 mV reading after a full-scale one on the same output read 1.53 mV low, and a zero
reading 1.47 mV low, against 0.3 mV. The pull-down pulse at the start of the reset lasted
about 0.45 ns, too short for the buffer gate to clear through the hold switch at ss. A pulse
of 0.74 ns at tt brought the two figures to -0.62 and -0.58 mV at ss, with tt and ff
unchanged within 0.1 mV.
A pulse of about 1 ns at tt, which still leaves more than a nanosecond for the outputs to
settle upward before the window opens, gave -0.13 and 0.19 mV at ss.

Capacitor pair layout
---------------------

layout/cap_pair.py draws the pair from the kit's PCells (`make gds` writes
build/gds/cap_pair.gds; doc/cap_pair_layout.png is rendered from it by `make
doc-layout`). Each 1.0 pF capacitor is six 10.5 um cmim units in parallel, and the
schematic now shows them so (1.0023 pF in the kit's model against 1.0026 pF for
the 25.8 um square; netgen adds the units' areas and perimeters, so one square
against six units would not match). The twelve units sit common-centroid in four
columns and three rows, A B B A / B A A B / A B B A, inside a ring of 18 dummies
whose top plates are joined and tied to the bottom plates (vss). The plate buses
run on TopMetal1 in the channels between the rows, one bus a channel (tp, tn, tp,
tn from the bottom), with no Metal5 under them, so neither plate runs over the
other or over the ground sheet. The switches sit in two rows beside the array,
with their source/drain tracks on Metal3.

signoff/cap_pair.toml (kind analog) passes DRC with no error, LVS with a match,
and its row hold_leakage: the pair alone, holding 341 mV across its plates with
its Gm side at the opposite extremes, moves its held differential by 0.0015,
0.0153 and 0.0170 mV over 27.5 ns at tt, ss and ff (`signoff run
signoff/cap_pair.toml` on the current layout), against the 0.5 mV that the
droop budget gives switch leakage. Its planted fault wires the n-side NMOS hold
switch to the tp track, and LVS reports it.

The first cut, after one reordering of its tracks, extracted (Magic, capacitance
only) with tp and tn at 37 and 35 fF to vss and 27 fF between them, against the
schematic's estimate of 20 fF to vss each. It also coupled each buffer gate to its
own plate (op to tp 5.1 fF, on to tn 5.0 fF) and each plate to its own Gm output
(tp to gp 7.2 fF, tn to gn 9.2 fF). With that netlist the droop bench at tt read
20.9 mV (47 mV before the reordering, schematic 0.21 mV), and the stream bench at
tt gave full_scale_mv 270 (schematic 301.9).

An NMOS with its bulk tied to its source in the kit's isolbox (a 10 um isolbox
with its contact ring on vdd, an NMOS and a ptap inside, a ptap outside on vss)
extracts with its bulk as the source's net: `signoff extract` matched a schematic
with the bulk on the source, and refused one with the bulk on vss ("port s also
has 1 sg13_lv_nmos body; port vss lacks 1"). Magic gives no device for the
isolbox itself, so the p-well to deep n-well junction between the source and vdd
is missing from the extracted netlist (only 0.9 fF of wiring): the buffer's
follower sources would lack that junction's capacitance in simulation.

Buffer gates following the plates in the window
-----------------------------------------------

The 20.9 mV was not a droop of the held value. The droop bench fits its line on
both outputs after both close times, so one of the two intervals of each output
is its own window, in which the output must stay at the reset value. During the
window the floating buffer gate followed its plate's ramp through the coupling
above, and the output rose by some 20 mV. The held interval itself drooped by
1.25 mV, from the Gm outputs' ramp in the other pair's window. We found that most
of the coupling sat in the switches' own Metal2, which ran over the whole length
of each strip and on down to tracks up to 11 um away, side by side with the strip
of the switch's other net.

The fix has three parts:

- Each strip now reaches Metal2 only by one Via1 at the end that faces its track.
- The tracks are reordered with vss shields, so that op runs beside tn, on beside
  tp, tn beside gp and tp beside gn. The track starts of op, on and gn are trimmed
  on the extracted netlist so that what each sensitive net takes from the other
  side cancels what it takes from its own side to within 0.01 fF, and the plates'
  ramp reaches the buffer gates, and the Gm outputs' ramp the plates, as common
  mode only.
- The hold and window PMOS now put the same nets on their outer strips on both
  sides, as the schematic's junction areas do.

A first try that cancelled the coupling but left op with 3.3 fF more in total
than on read 3.8 mV at tt. The output then settled by 7 mV at the start of each
window, because the follower's output drags its floating gate through Cgs as it
recovers from the pull-down, and the drag differs with the gate's total load.
Trimming op and on to the same total (16.7 fF) brought the droop bench to 1.1 mV,
and what was left came from the hold PMOS. Its outer strips were op on one side
and tn on the other, so op had 1.2 um^2 more junction than on. With the strips
made alike, the outputs stay within 0.4 mV of the reset value through the window,
as on the schematic.

The coupling between the named nets in fF, first cut and now (`signoff extract
signoff/cap_pair.toml cap_pair`):

=========  =========  =====
Nets       First cut  Now
=========  =========  =====
tp, tn     27.5       18.3
tp, op     5.1        4.3
tn, op     0.4        4.0
tn, on     5.0        3.8
tp, on     0.4        4.2
op, on     4.9        1.2
op, vcmo   5.7        1.5
tp, gp     7.2        3.1
tp, gn     0.2        2.0
tn, gn     9.2        3.8
tn, gp     0.5        5.2
gp, gn     6.1        1.0
tp, vss    37.2       39.1
tn, vss    35.0       31.3
=========  =========  =====

Every coupling of tp, tn, op and on to a gate line (w, wb, h, hb, r, rb) is
below 0.7 fF, and it moves only at the window's edges.

With the extracted pair, `signoff sim signoff/channel.toml droop` gave
droop_mv 0.51 at tt and 0.40 at ff (settle_mv 1.20 and 0.38), and `signoff sim
signoff/channel.toml stream` at tt gave full_scale_mv 277.8 to 278.6,
memory_same_output -0.01, zero_after_full 0.09, first_reading -0.07 and
carry_previous_window 2.56 mV. Full scale is 8% below the schematic's 301.9 mV,
because the schematic leaves out the plates' wiring (31 to 39 fF to vss and
18 fF between them in the table).

Gm cell layout
--------------

layout/gm_cell.py draws the Gm cell from the kit's PCells (`make gds` writes
build/gds/gm_cell.gds, and doc/gm_cell_layout.png is rendered from it by `make doc-layout`).
The cell is 108.2 um by 162.5 um, 17,575 um^2 (gm_cell.area_um2 of `signoff run
signoff/gm_cell.toml`). It has eight rows, from the top: the PMOS loads in two rows, XM20, the
PMOS cascodes with XM24, the NMOS cascodes with the CMFB, the input pair and the tails in two
rows. Each row has its gates on one side and its strip ends on the other. Every strip end and
gate reaches Metal2 by one Via1 and drops straight to a Metal3 track in the channel beside its
row, and a net with tracks in more than one place is joined by a Metal4 column. A channel holds
the tracks of the row above it, a tap stripe (ntap on vdd in the n-well, ptap on vss below it)
and the tracks of the row below it, so no wire of one row crosses a wire of the other. The vdd
and vss columns run down the left edge and tie every stripe.

Matching:

- The 48 input devices lie in one row in the order ABBA twelve times, which is mirror-symmetric,
  so both centroids fall at the row's middle. XM1's devices are turned over against XM2's (gates
  above the row, strips below), so that each side's source, drain and gate tracks lie at the
  same distances from the row. With all 48 facing the same way, the side with the farther
  tracks had more on its drain and source (d1 76.3 fF against d2 90.6 fF, s1 98.5 fF against
  s2 118.2 fF).
- XM10 and XM11 are nine segments of five fingers each, ABABABABA above BABABABAB, and XM3 and
  XM4 five segments of three fingers, ABABA above BABAB. The two tail rows take s1 and s2 as
  their nearest track in turn. The two devices of a pair share their centroid along the rows.
  Because 45 and 15 fingers cannot be split evenly between two rows, the centroids differ
  across the rows by a ninth of the row pitch for the loads (1.9 um) and a fifth for the tails
  (3.6 um). Every segment keeps the schematic's 10 um finger, and LVS merges them.
- The cascodes XM6 and XM7, and XM8 and XM9, are side by side, as are XR1 and XR2 (beside the
  tails, with XM5), the followers and their sinks. XR3 and XR4 lie straight along the CMFB part
  of the cascode row, above its gates, with their avg ends next to XM18. XM18 and XM19 share one
  n-well on et, with its tap between them.
- XCn1 and XCn2 lie over the two ends of the input row, each beside the tracks of its own nets.

Each CMFB follower (XM12 to XM14) sits in its own isolbox, 6.5 um by 14.1 um, with its ring on
vdd and a ptap inside that is joined in Metal1 to the follower's source strip. `signoff extract
signoff/gm_cell.toml gm_cell` gives each follower's bulk as its source (f1, f2 and fr), and LVS
matches. No device is extracted for the well's junction to vdd (isolbox_well on the pending
list). The kit's model of that junction (isolbox in diodes.lib) gives zero-bias coefficients of
0.97 fF/um^2 and 0.44 fF/um, about 64 fF for a box of this size and about 52 fF at the 0.72 V it
sees at tt. The block's bench (bench/gm_cell_gain.spice) and the cmfb bench add that model on
f1, f2 and fr.

Output trim
~~~~~~~~~~~

With the extracted cell in the channel, the first cut read carry_previous_window -0.32 mV on A
and B (`signoff sim signoff/channel.toml stream --corner tt`, 0.09 mV with the schematic cell).
Scratch copies of that run, each with one change to the extracted netlist, gave:

==========================================================  ==============
Change                                                      Carry (mV)
==========================================================  ==============
none                                                        -0.32, -0.32
schematic Gm cell without any wiring                        0.09, 0.08
the kit's isolbox junctions added on f1, f2 and fr          -0.72, -0.71
no wiring capacitance on u1 and u2                          -0.01, -0.02
u1 to outn and u2 to outp (10.7 and 11.4 fF) moved to vss   0.08, 0.08
u1 to u2 (16.7 fF) moved to vss                             -0.32, -0.31
d1 to s1, d2 to s2 and s1 to s2 moved to vss                -0.29, -0.29
no wiring capacitance on f1, f2 and fr                      -0.29, -0.29
no wiring capacitance on x, avg, e1, et, cmp and cmn        -0.31, -0.31
==========================================================  ==============

So the carry came from the coupling between each PMOS cascode's drain (a Gm output) and its
source (u1 or u2), which the schematic did not have. When the equaliser shorts the Gm outputs,
that coupling kicks u1 and u2 apart, and they settle back through the cascodes into the opening
pair. Fix: each output now runs beside the other side's u node, on a pair of Metal3 trim tracks
at the least spacing between the PMOS cascodes' tracks and the tap stripe, outp beside u1 for
48.6 um and outn beside u2 for 47.9 um. The lengths were trimmed on the extracted netlist until
each output couples to both u nodes alike (outn 10.93 and 10.92 fF, outp 11.63 and 11.61 fF).
The stream at tt then read carry_previous_window 0.11 and 0.10 mV.

The junction under the followers still pulls the carry down, in the direction of the followers'
lag traced before (see the carry from the window before, with the equaliser on the path): a
scratch copy of the trimmed run with the kit's isolbox junctions on f1, f2 and fr read
-0.28 and -0.27 mV.

Results
~~~~~~~

Capacitance of the named nets in fF (`signoff extract signoff/gm_cell.toml gm_cell`, Magic,
capacitance only):

========  =====  ========  =====
Net       fF     Net       fF
========  =====  ========  =====
outp      38.1   outn      36.9
d1        80.9   d2        79.2
s1        112.6  s2        113.0
inp       31.1   inn       30.5
u1        97.7   u2        96.1
f1        13.5   f2        14.3
avg       5.6    x         25.3
========  =====  ========  =====

Of this, d1 to s1 and d2 to s2 are 57.8 and 57.3 fF. The schematic carried 60 fF of estimated
wiring on each output and none elsewhere. Those estimates are now deleted.

The block's row transconductance is the differential charge into an ideal 1 pF a side over a
30 ns window, per volt of a 10 mV differential input step, with the CMFB loop closed and the
bias from circuit/bias.spice. Its limits, 180 to 220 uS, are the gain budget's 0.2 mS per 1 pF
and 10%. `signoff run signoff/gm_cell.toml` passes DRC with no error and LVS with a match, and
reads 214.6, 216.5 and 220.3 uS at tt, ss and ff, so the row misses at ff. The first version of
the bench, on the schematic with its 60 fF estimates, read 210.2, 211.0 and 216.9 uS (window
29.9 ns). The drawn cell loads its outputs less than the estimate did, so more of its current
reaches the pair. Scratch copies of the extracted netlist with XR1 and XR2 at 9.3 um read
210.0, 211.6 and 215.8 uS at tt, ss and ff. That is a change of the schematic and is not made
here, so the row stays on the pending list.

`signoff sim signoff/channel.toml stream --corner tt` with the trimmed cell gave (A and B, and
the last run before, on the schematic Gm cell with its estimates):

=========================  ==============  =======
Figure (mV)                Extracted       Before
=========================  ==============  =======
full_scale                 291.4, 291.8    286.4
memory_same_output         0.08, 0.08      0.08
zero_after_full            0.09, 0.09
carry_previous_window      0.11, 0.10      0.09
zero_before_other_full     0.09, 0.06      0.03
first_reading              -0.02, -0.01
=========================  ==============  =======

The run itself is void for the sign-off: bench/include/margins.inc reads the Gm devices' vds
and vdsat by their schematic names (@n.xch.xgm.xm1a and the like), which the extracted netlist
does not have, so ngspice stops with errors after the figures above are printed. bench/cmfb.spice
reads the same names. Its log still gives phase margins of 71.4 and 60.6 degrees at tt and ff
(75.7 and 65.2 with the schematic cell, both without wiring estimates), and a scratch copy at
ff with the kit's isolbox junctions on f1, f2 and fr gave 57.8 degrees, against the row's 55.

The extracted cell has 319 transistors, one a finger, against 70 instances in the schematic.
A scratch stream run at tt took 10.4 minutes with the extracted cell against 6.1 minutes with
the schematic one, the two run side by side.

The first DRC run found 62 errors, all mended in the script:

- the resistor pair lay over the isolboxes' rings, 1.4 um above the gate edge where the rings
  reach 2.05 um. It now lies at 2.8 um;
- PMOS segments 0.6 um apart left their pSD 0.24 um apart (pSD.b, 0.31 um). They are now 0.7 um
  apart;
- the follower and its tap stood 0.4 and 0.5 um inside the isolbox, 1.05 and 1.17 um from the
  edge of its nBuLay (nmosi.b, 1.24 um). They now stand 0.6 um inside;
- tracks with a single pin were shorter than Metal3's least area, so every track is now at
  least 0.4 um long.

Noise estimate
--------------

The noise bench first scaled the Gm cell's output current noise by 8.8e11 V/C, the held value
per unit charge of the gain budget, and left out the pair's sampled kT/C and the buffer. A change
of the pair, the hold or the buffer would not have moved the printed estimate (0.805 mV at tt).

Fix: the bench takes every factor from runs in its own deck at the corner it runs:

- a transient of a second slice with its own bias (squarer at rest, Gm cell, the three pairs and
  one buffer with 1 pF loads), in which pair A integrates 20 fC of differential charge at the Gm
  outputs and holds it, gives the held volts per coulomb and the held volts per volt across the
  pair;
- an AC run of a pair with its window closed gives the capacitance of a plate node;
- a .noise run of a buffer alone, with both gates on one node, gives its own output noise from
  1 kHz to 10 GHz.

The estimate is the root sum of squares of three parts: the Gm current noise through the 30 ns
window times the held gain, the sampled kT/C of the pair (sqrt(2kT/C) differential) times the
hold gain, and the buffer's noise. Each corner of `signoff sim signoff/channel.toml noise`
(schematic, estimates from .noise) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held gain (V/C)
     - Hold gain
     - C a side (pF)
     - Gm (mV)
     - kT/C (mV)
     - Buffer (mV)
     - held_noise_mv
   * - tt
     - 7.03e11
     - 0.883
     - 1.11
     - 0.643
     - 0.076
     - 0.111
     - 0.657
   * - ss
     - 6.62e11
     - 0.898
     - 1.20
     - 0.551
     - 0.066
     - 0.097
     - 0.563
   * - ff
     - 7.56e11
     - 0.872
     - 1.01
     - 0.741
     - 0.086
     - 0.123
     - 0.756

The held gain is 20% below the budget's figure. The plate node holds 1.11 pF at tt rather than
1 pF, and about 11% of the charge stays on the Gm output node when the window opens (at tt the pair
took 15.9 mV for 20 fC, an effective 1.26 pF a side).

A first sweep of the buffer up to 100 GHz failed the measurement's check, with 1.8% of the noise
above its end. Above a few GHz the models' induced gate noise and gate resistance dominate, and
the spectrum falls only as about f^-1.4. The buffer's integral therefore stops at 10 GHz by
definition, 50 times its corner with 1 pF (about 200 MHz at tt). No sampler at the output would
see the band above it.

Window timing (DR15, DR20, DR23)
--------------------------------

The first drivers opened W about 0.7 ns after its clock edge and shut it a gate after the edge,
while R, H and the pull-downs followed their edges at once, so every window lost about 0.6 ns and
the hold kept its length only by accident. Each edge of a pair now comes two stages after the
sequencer's own edge: the window request through a NAND (6 um NMOS, 4 um PMOS, so that the
request's slower rising edge turns W on as promptly as its falling edge turns it off) into the gate
driver, the reset request through an inverter skewed to fall slowly into its driver (so that R
turns on no earlier than W turned off, and off no later than W turns on). The window NAND drives the
window gate, the inverter that makes its complement and the dump pair's decode; a small copy of it
decodes the equaliser, whose NMOS gate driver sits behind an always-on transmission gate so that
both of its gates turn together. W opens only once the other pair's window has been shut for the
equalising gap, so a window gives up the gap only when it abuts the one before (WLEN = S).

The cosimulated sequencer's outputs now carry the delay of sg13g2_dfrbpq_1, the flop that
scripts/map_sequencer.tcl maps to, from the kit's Liberty (typ_1p20V_25C at tt,
slow_1p08V_125C at ss, fast_1p32V_m40C at ff), for a clock slew of 0.0966 ns and the load that the
driver's inputs present: 32 fF on each window input and 24 to 32 fF on each reset input (.ac at
tt), with a few fF of wire, taken as 37 fF. The flop's CLK->Q at that load is 298/277 ps
(rise/fall) at tt, 447/425 ps at ss and 202/192 ps at ff, with 20-80% edges of 158/119, 243/198 and 101/82 ps. In the
tables the load moves the start of an edge by under 6 ps and shows as a slower edge, so the logic
gets the mean start as its delay and each output bridge ramps over the Liberty edge. The deck picks
the corner from vdd (1.08 V ss, 1.32 V ff, else tt), because signoff gives a deck only {vdd} and
the temperature. A first version took the flop's delay at 10 fF (220/214 ps at tt); the driver's
inputs were then measured at three times that.

Measured on the schematics (clock edge through vdd/2 to each gate through vdd/2; probe deck, a
copy of the stream with the path's nodes saved, and the benches named):

  ======  =======  =====  =====  =====  =======  =======  =======  ============  =========  ========
  corner  request  W off  R off  R on   H opens  H shuts  dump on  equaliser     opening W  dump off
  ======  =======  =====  =====  =====  =======  =======  =======  ============  =========  ========
  tt      316      412    380    451    500      596      480      522 to 1501   1571       1661
  ss      463      643    594    706    764      931      754      823 to 2094   2218       2353
  ff      211      281    259    303    336      410      329      361 to 1178   1224       1291
  ======  =======  =====  =====  =====  =======  =======  =======  ============  =========  ========

(ps after the clock edge at an abutting change, WLEN = S = 12; "request" is the sequencer's output
through vdd/2, "opening W" the abutting window's, after the gap; R on is B's reset edge 27.5 ns
later.) L_d, the window's turn-off, is 0.41 ns at tt, 0.64 ns at ss and 0.28 ns at ff. R turns off
22 to 49 ps before W and on 22 to 63 ps after it. The gap from the closing W to the opening one is
1.16, 1.58 and 0.94 ns; the opening W comes 70, 124 and 46 ps after the equaliser lets go, and the
dump pair lets go of the Gm output 90, 135 and 67 ps after the opening W takes it. At SLEN 13, where
no window abuts another, test_inl measures every window within 12 ps of WLEN cycles at every corner
(below).

Arrival of a symbol's squared current at the Gm output: a scratch deck of the squarer, the Gm cell
and the bias, with the Gm outputs held at VCMO by ideal sources, and a 250 mV, 4 GHz burst that
starts at a clock edge with the benches' 100 ps envelope edge (tw = 0). The squared current reaches
2%, 10% and 50% of its final value at 446, 473 and 651 ps (tt), 439, 464 and 631 ps (ss) and 441,
468 and 649 ps (ff). L_d is earlier than the 2% point at tt and ff. At ss it is 0.64 ns, at the 50% point: at the
Liberty corner taken for ss (slow, 1.08 V, 125 C) the flop alone crosses vdd/2 at 0.46 ns, while the
analog ss corner is at -40 C, where the squarer and Gm cell are no slower than at tt. L_d therefore
misses this rule at ss.

That is not the whole arrival. The Gm output answers the squarer's step first with the opposite
sign: from about 75 ps after the edge, the gate-drain capacitance of the 240 um input pair couples
the rising squarer output onto the NMOS cascode source under it (d1 rises by 6 mV at 0.2 ns before
the signal current pulls it down by 12 mV), and the cascode passes that charge to the output.
Integrated from the edge, the Gm output's current reaches -25, -37, -106 and -141 ps of full-scale
current at 0.15, 0.2, 0.3 and 0.4 ns, the same within 5% at all three corners. No L_d that
includes the flop's own 0.2 to 0.45 ns comes before it, so a zero symbol right before a full-scale
one on the other output reads about 10 mV/ns times that integral: the row zero_before_other_full
(see below). In a scratch copy of the channel, capacitors of 80 fF from sqn to d1 and from sqp to d2
(neutralising the input pair's gate-drain capacitance) cut the integral at 0.3 ns from -106 to
-10 ps and the reading at tt from -0.76 to -0.025 mV. They belong in the Gm cell, which this work
does not change.

Head of the next symbol
-----------------------

The row zero_before_other_full (new, -0.3 to 0.3 mV, like carry_previous_window) reads A's zero
symbol right before a full-scale one on B (DR23), and B's zero symbol right before a full-scale one
on A, each less its zero reading. Attempts:

- every edge two to three stages after the request, the flop's delay at 10 fF (window NAND of
  2 um that also decoded the dump pair and the equaliser): stream -0.760 mV (tt), -0.680 mV (ss),
  -0.454 mV (ff);
- the window NAND at 4 um, driving only the window gate: probe -0.589 mV (tt), -0.680 mV (ss),
  -0.334 mV (ff);
- the same with the flop's delay at its real load (37 fF): stream -0.879 mV (tt), -0.585 mV (ss),
  -0.537 mV (ff); the final drivers: stream -0.905 mV (tt), -0.573 mV (ss), -0.626 mV (ff);
- (scratch, not kept) 80 fF neutralising capacitors across the Gm input pair: -0.025 mV (tt);
- kept: two 7.3 um MIM capacitors (80 fF) in the Gm cell, from each input to the other side's
  cascode source, equal to the input pair's gate-drain capacitance: stream 0.019 mV at tt, with
  every other stream row within 0.03 mV and full scale 1 mV lower (`signoff sim
  signoff/channel.toml stream --corner tt`, schematic core, extracted pairs).

Before the neutralisation the row stayed on the pending list. The stream's old schedule read several figures right before a
full-scale symbol on the other output, among them B's zero reference, so every B figure carried this
head once the windows closed a latency after their edges (B's carry read 1.30 mV where A's read
0.57 mV). The schedule now reads each effect apart, with 26 symbols in place of 20.

Carry from the window before, with the equaliser on the path
-------------------------------------------------------------

The equaliser now shorts, with transmission gates, the squarer outputs (8 um NMOS, 32 um PMOS), the
Gm cell's NMOS cascode sources d1 and d2 (8 um NMOS, 4 um PMOS; ports added at the end of gm_cell's
port list) and the Gm outputs (16 um each), from the closing W's turn-off to the opening W's
turn-on. Attempts on carry_previous_window (A's zero symbol right after B's full-scale one, and
the reverse, each less its zero reading):

- all edges one latency after the clock, equaliser on the Gm outputs only, gap 0.57 ns: stream at tt
  1.97 mV (A; 2.76 mV on B, whose zero reference then held the head of a full-scale symbol);
- with the squarer outputs and cascode sources shorted too, same gap: 0.57 mV (tt, stream and probe);
- gap 0.43 ns, equaliser on 0.33 ns: probe 0.50 mV (tt). Trace (probe, nodes saved): at the
  equaliser's end the squarer outputs are within 0.05 mV and the cascode sources within 0.07 mV of
  each other, but the PMOS cascode sources (u1, u2) still hold -3.7 mV of the -5.7 mV that a
  full-scale output puts on them, decaying with 0.45 ns into the opening pair. With u1 and u2 also
  shorted (a scratch copy with them brought out) the carry read -0.37 mV: the sense followers of the
  CMFB (20 um, gate on the Gm output, source f1/f2 at 261 mV apart after a full-scale window) lag
  the shorted outputs with about 0.15 ns, and their gate-source capacitance pulls the outputs apart
  again once the opening pair is on;
- gap 0.72 ns at tt (1.03 ns at ss, 0.57 ns at ff): probe 0.376 mV (tt), 0.468 mV (ss), 0.350 mV (ff);
- gap 1.03, 1.38 and 0.86 ns (tt, ss, ff): stream 0.202, 0.196 and 0.225 mV: met;
- the flop at its real load: stream 0.184 mV (tt), 0.183 mV (ss), 0.216 mV (ff); the final drivers:
  stream 0.161 mV (tt), 0.139 mV (ss), 0.200 mV (ff): met at every corner.

The path's time constants, from the decay after a full-scale burst in the scratch deck with ideal
Gm outputs and from the probe runs: squarer output about 0.18 ns, NMOS cascode sources about
0.31 ns, PMOS cascode sources 0.45 ns, CMFB sense followers about 0.15 ns. The equalising switches'
own time constants (scratch deck, each switch fully on, the 20-60 and 60-100 ps slopes after the
gate edge), with the residual exp(-t_eq/tau) over the equaliser's on-time t_eq of the final drivers:

  ======================================  ==========  ==========  ==========
  switch                                  tt          ss          ff
  ======================================  ==========  ==========  ==========
  squarer outputs (8 um N, 32 um P)       53-62 ps    134-238 ps  27-29 ps
  NMOS cascode sources (8 um N, 4 um P)   31-42 ps    40-60 ps    22-24 ps
  Gm outputs (16 um N, 16 um P)           55-56 ps    141-151 ps  22-23 ps
  equaliser on-time t_eq (probe)          0.98 ns     1.27 ns     0.82 ns
  exp(-t_eq/tau), squarer outputs         1.4e-7      4.8e-3      5e-13
  exp(-t_eq/tau), cascode sources         7e-11       7e-10       1e-15
  exp(-t_eq/tau), Gm outputs              3e-8        2.2e-4      3e-16
  ======================================  ==========  ==========  ==========

The differences that the equaliser starts from are 2 to 6 mV (squarer outputs), 20 to 35 mV
(cascode sources) and 350 to 400 mV (Gm outputs), so what is left at its end is under 0.15 mV on
the Gm outputs at ss and under 0.02 mV elsewhere.

At ss the Gm outputs (about 0.70 V) sit where both devices of a transmission gate are near their
thresholds at 1.08 V and -40 C (NMOS Vgs 0.38 V, PMOS Vsg 0.38 V, thresholds 0.51 and 0.56 V), so
the 16 um gate gives 140 to 150 ps there, not the 30 ps that the plan asks; the squarer outputs'
gate gives 130 to 240 ps. Within a 1 ns gap that still leaves under 1e-3. With the gap of about
200 ps that the plan names, the residual at ss would be 0.25 to 0.4 of the Gm outputs' and
squarer outputs' difference, and the PMOS cascode sources' share could not run out at all.

The gap costs the opening window at WLEN = S about 3% of its integration: full scale in the stream
reads 292.6 mV at tt, 315.2 mV at ss and 274.9 mV at ff, against 301.9 mV at tt before (full_scale_typical holds 270 mV at least). At
WLEN < S no window abuts another, and none loses anything. A gap near 0.5 ns would do if the Gm
cell brought out its PMOS cascode sources for the equaliser as well, and the CMFB's sense followers
kept a smaller gate-source capacitance on the outputs.

test_inl at SLEN 13, and its settling
-------------------------------------

test_inl now runs at SLEN 13, so no two windows abut, and prints the integration time of each
window length from the window switch's gate through vdd/2 on A. The input reaches the squarer gates
through Rb and Cc with a time constant of about 31 ns at tt (scratch deck: a 50 mV step reaches 72%
in 40 ns and 96% in 100 ns). The old deck's first measured frame came 60 ns after each 25 mV step,
13% short of its level, and part of its 6.23 mV INL was that. The deck now has five levels, 0,
88.5, 125.2, 153.3 and 177 mV (evenly spaced in input squared), waits 3, 2, 2 and 2 frames after
each step before its four measured frames, and takes steps of up to 250 ps: 29 frames of 65 ns,
1.93 us. The tester still reads X first and then drives X plus and minus half the input. CPU time
at tt with the machine loaded by about ten runs: 7.0 min at 100 ps steps and 6.4 and 4.5 min at
250 ps (two loads), against 13 min before; four levels took 3.7 min with the same INL. At tt the
held value less the zero reading, per unit of input squared times window, agrees between window
lengths within 0.5%, and what remains of the INL is the squarer's
compression (the gain falls by 6% from 88.5 to 177 mV), the same bow at every window. WLEN 3 at
the levels that settle for two frames reads 0.5 to 0.7% low, about 0.3 mV.

Results (test_inl, schematic, final window path): INL 2.90 mV at tt, 4.43 mV at ss and 3.00 mV at
ff (limit 6 mV); windows of 7.500, 15.010, 22.500 and 29.999 ns at tt, 7.504, 15.006, 22.507 and
30.007 ns at ss, 7.503, 15.010, 22.510 and 30.012 ns at ff; CPU 5.7 min a corner with the machine
loaded by 7 to 10 runs. With the window NAND's NMOS at 4 um the windows were 17 to 35 ps short
(7.465 ns at ss), because the request rises more slowly than it falls. At ss the input settles more slowly (scratch
deck: 45 ns at ss, 19 ns at ff), so WLEN 3 reads 1.6% (B) to 4% (A) low after two settling frames,
and most of the ss figure is the bench's settling, not the channel. Four, three, three and three
settling frames would bring WLEN 3 within about 0.5% at ss for 4 frames (about 14%) more CPU; the
datasheet's test procedure should wait about 250 ns after each step.

Hold from the driver outputs
----------------------------

droop prints the hold from the window gate's fall to the reset gate's rise, both through vdd/2, on
the pair that it measures: 27.514 ns at ff with the final drivers (droop_mv 0.166 mV, settle_mv
-0.556 mV), and 27.539, 27.563 and 27.522 ns from W off to R on in the probe runs at tt, ss and ff.
R turns on 22 to 63 ps after W turns off, so the hold is never shorter than 2S - WLEN - 1 cycles; a
draft whose reset stage matched the window's read 27.488 ns at ff, 12 ps short.

A transient in the gap
----------------------

The stream's printed PMOS cascode margin read -23 mV at tt and -46 mV at ss in a draft of these
drivers (the first channel: -8.3 mV at tt). Its least value fell about 0.55 ns after the end of a
full-scale window, inside the gap, when no pair integrates: the Gm outputs' common mode jumped by
about 70 mV as the equaliser's gates turned on, its NMOS gate a stage before its PMOS gate, and the
CMFB brought it back within about 0.2 ns. An always-on transmission gate before the NMOS gate's
driver now makes the two turn together: the jump is 25 mV, and the margin reads 5.4 mV at tt, -19.4 mV at ss and 30.6 mV at ff (its least value still in the gap). No held
value saw it, but a margin row taken over the whole run would.

Stability and run time
----------------------

The cmfb bench's equaliser state now shorts the Gm cell's cascode sources too, with the driver's
gate: phase margin 74.3 deg at tt, 86.7 deg at ss and 62.4 deg at ff, the worst state pair A in
each (equaliser state 87.3, 91.7 and 83.0 deg). The stream now runs 26
symbols (795 ns), about 5.2 CPU minutes a corner with the machine loaded by 10 to 13 runs.

First reading after a reset, with the new timing
-------------------------------------------------

The reset bench (reading_after_reset, not a row of this work) reads 19.2 mV on A and 2.55 mV on B
at tt with the final drivers, 18.9 and 2.59 mV with a draft (before: 0.51 and 2.80 mV). Its carrier runs through the reset, and A's
first window after the release follows no window, so it keeps the whole gap and starts with the
path already carrying the symbol's current. A's second window abuts B's first, gives up the gap
(1.09 ns at tt) and starts after the equaliser has emptied the path, which takes about 0.8 ns to
fill again: together about 1.9 ns of 30, the 6.5% between the two readings (first 310.3 mV, second
291.1 mV). DR15 asks that only abutting windows lose the gap, so that test mode's windows last
WLEN cycles; this row asks that a first window after a reset read like the abutting ones that
follow it. The drivers cannot tell the two apart: after a reset, whether the next windows will
abut depends on WLEN and SLEN, which only the sequencer holds. A way out is for the sequencer to
mark the first window after a reset (or an idle insertion) as abutting when WLEN = S, so that the
drivers give it the gap and the equaliser too.

Memory rows with the skewed reset
---------------------------------

Delaying R's turn-on so that the hold keeps its full length shortens each pair's reset cycle by the
same 22 to 63 ps. At ss, where the reset only just clears the buffer gate (see the memory of an
output at ss), memory_same_output and zero_after_full moved from -0.019 and -0.010 mV to -0.139 and
-0.147 mV (stream, limit 0.3 mV); at tt and ff they moved by under 0.02 mV. A reset stage skewed
less (the ss delay is about three times the ff one) would give back part of it.
Headroom past full scale
------------------------

The last burst of dynamic_range (290 mV, a held output of full scale plus 83 to 96 mV) took
the Gm cell and the buffers out of saturation. With the design as it stood, `signoff sim
signoff/channel.toml dynamic_range --corner ss` (schematic core, extracted pair) printed
margin_input 19.3, margin_ncascode 53.4, margin_pcascode -75.0, margin_load -5.1 and
margin_sink -30.1 mV. To iterate faster we used a scratch copy of that bench with one 250 mV
burst and a 290 mV burst on each output (170 ns, 70 to 90 s of CPU a corner, the blocks of a
scratch directory and the same extracted pair). On the design as it stood it gave these margins
in mV:

======  =====  ===========  ===========  =====  =====
Corner  Input  NMOS casc.   PMOS casc.   Load   Sink
======  =====  ===========  ===========  =====  =====
tt      23.1   3.4          -26.5        7.9    5.8
ss      21.9   47.6         -75.9        -5.3   -32.0
ff      9.3    -25.4        41.1         9.9    50.3
======  =====  ===========  ===========  =====  =====

Three things set these minima, and none of them is the held value itself.

- The PMOS cascodes leave saturation 0.2 to 0.3 ns after the window closes, not at the end of
  the integration. In the scratch run at tt the NMOS half of B's window switch turns off first
  (swb falls from 136.35 to 136.41 ns), then the PMOS half (swbb rises from 136.41 to 136.50 ns),
  and the dump switch closes only from 136.53 to 136.60 ns. In between, the Gm output node (about
  150 fF) is on its own and takes the PMOS switch's channel charge, which is largest on the high
  output. The high output rose from 0.913 V at the close to 0.965 V at tt, from 0.916 to 0.955 V
  at ss and from 0.918 to 0.973 V at ff. The NMOS half pulls the low output down by 15 to 25 mV
  in the same way, which sets the NMOS cascodes' minimum.
- The buffer sinks reach their minimum at the start of the reset, when the pull-down pulse
  (about 1 ns) takes the low output down while its gate is still low: to 0.136 V at tt and
  0.071 V at ss.
- The models' Vdsat does not fall below about 85 mV at ss, 105 mV at tt and 125 mV at ff, however
  deep in weak inversion a device is (diode-connected devices at 36 and 66 uA, widths from 20
  to 1800 um). Widening a cascode therefore buys 10 to 20 mV at most, and the loads, whose density
  is fixed by the vbp mirror, buy nothing.

Attempts, each a scratch run of the short bench:

1. NMOS cascodes 40 um, PMOS cascodes 80 um, pull-down 1 um. The cascode gate replicas stayed
   at the old density, so the wider devices' lower Vgs moved their sources: at tt the input
   margin rose to 52.2 mV while the NMOS cascodes fell to -9.8 mV and the PMOS cascodes to
   -38.5 mV. The 1 um pull-down cleared the sinks (13.1 mV at ss), but it no longer took the
   low output below its final value within the pulse, and at ss the low output was still
   79 mV above its final value 2.5 ns into the hold.
2. Replicas at the cascodes' density (XM21 and XM23 4 um): tt 17.9, 18.0, -0.2, 13.9 and
   72.2 mV (input, NMOS cascode, PMOS cascode, load, sink); ff 5.8, -13.8, 72.3, 14.2 and
   147.9 mV. At tt the ceiling was short, at ff the floor, so no single shift of VCMO helped.
3. vcp nearer VDD (XR4 31.6 um, the loads' margin traded to the PMOS cascodes), NMOS cascodes
   80 um and VCMO 4 mV lower: tt 20.3, 28.6, 5.7, 3.4 and 75.7 mV; ff 8.9, -1.5, 78.7, 2.1
   and 152.8 mV; ss 17.0, 65.3, -57.4, -2.5 and 3.4 mV.
4. VCMO steeper against VDD (below) and a 2.5 um pull-down: tt 20.0, 28.8, 5.7, 3.3 and
   18.6 mV; ss 16.5, 66.9, -51.6, -1.4 and -29.2 mV. The signoff run of this version at tt gave
   19.7, 31.8, 5.1, 3.2 and 19.9 mV, but the cmfb bench at the crossed corners gave a load
   margin of -6.9 mV at ss, 1.08 V, 85 C and -0.9 mV at ss, -40 C with fast passives, and an
   NMOS cascode margin of -1.35 mV at ff, 1.08 V, 85 C with slow passives, at zero input.
5. PMOS cascodes 120 um (XM23 6 um), which gave back the loads' margin (XR4 33.6 um), and NMOS
   cascodes 120 um at L 0.5 um (XM21 11 um). Every crossed corner held at zero input, but
   the stream bench at tt read carry_previous_window 3.44 mV against 2.56 mV before. The NMOS
   cascode sources are the slowest pole after the squarer, and in weak inversion a wider device
   adds capacitance there without adding transconductance.

The design now has NMOS cascodes of 60 um at L 0.3 um (with 8.7 um degeneration halves the
stream bench at tt read carry_previous_window 2.54 mV), PMOS cascodes of 120 um at L 0.3 um,
replicas at their density, vcp for about 15 mV of load margin at zero input, degeneration
halves of 9 um (full scale fell with the added drain capacitance) and a 2.5 um pull-down. The pull-down is a compromise: at tt a 3 um one left the
sinks 4.2 mV, a 2 um one 35.5 mV, but the 2 um one ended its pulse at the low output's final
value, and the output then fell for 3.5 ns.

VCMO was made to rise faster with VDD. XM31 now feeds cmref 1.5 uA less than XM26 draws, so
XR5 carries part of the bias current as well as the PTAT current, and XR5 is 102 um. VCMO is
0.685 V at ss, 0.705 V at tt and 0.739 V at ff (operating point of the bias block, against
0.695, 0.710 and 0.737 V before). The lower VCMO at ss and tt gives the PMOS cascodes room,
and the higher one at ff gives it to the NMOS cascodes, whose floor rises with temperature.
At ss it stays above 0.68 V, below which the transmission gates of the pairs conduct too
little.

With the design as committed, signoff sim (schematic core, extracted pair) gave:

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
margin_input_mv        14.9     7.7      6.4
margin_ncascode_mv     38.6     80.2     9.2
margin_pcascode_mv     2.8      -52.4    67.6
margin_load_mv         12.5     5.5      11.9
margin_sink_mv         20.8     -25.9    73.6
over_full_scale_mv     83.2     84.9     75.6
square_law_error_pct   6.75     9.45     7.40
=====================  =======  =======  =======

The cmfb bench gave phase margins of 78.8, 90.6 and 68.8 degrees at tt, ss and ff and 85.1,
75.4, 70.9 and 87.7 degrees at the crossed corners (ss_cold_bcs, ff_hot_low_wcs, ff_cold_high,
ss_hot), whose least zero-input margins are load 6.3 mV, NMOS cascode 2.4 mV, load 32.6 mV and
load 2.3 mV. The stream bench gave full_scale_mv 273.7 to 274.4 at tt (277.8 before) and 295.8
to 300.0 at ss (302 before), carry_previous_window 2.47 mV at tt, and memory_same_output,
zero_after_full and first_reading within 0.18 mV at both. The noise bench gave held_noise_mv
0.590, 0.510 and 0.672 at tt, ss and ff, droop at ff gave droop_mv 0.088 and settle_mv -1.19,
and the power bench 3.19 mW at tt. Full scale at tt is now 3.7 mV above its lower limit, and
over_full_scale at ff 0.6 mV above its own.

The wider PMOS cascodes cost carry at ss: carry_previous_window is 7.91 mV there (stream,
signoff sim) against 6.45 mV before. A scratch stream at ss with the PMOS cascodes back at
40 um read 6.19 mV, and one with 120 um at L 0.13 um 8.72 mV, so the capacitance of the PMOS
cascode sources, and not their gate area alone, sets it.

At ss the window is still about 80 mV short: the PMOS cascodes need 52 mV and the sinks 26 mV.
The switch charge above is 40 mV of it. The rest needs a smaller full scale at ss (a squarer
gain flat over temperature), or a Gm output node that the window switch cannot kick, for
example a dump switch that closes before the window switch opens, or a window switch whose
halves carry equal channel charge.


A first window at WLEN = S that follows no window
-------------------------------------------------

After a reset, or after the idle cycles that a change of WSTART or SLEN inserts, A's first window
at WLEN = S abuts no window. The drivers opened it at once, so it integrated the whole 30 ns with
the path already carrying the symbol's current, while every abutting window after it gave up the
equalising gap and the path's refill after the equaliser. The reset bench read 18.2 mV on A and
1.79 mV on B at tt (reading_after_reset).

Fix: the sequencer has a registered output, abut_idle, that is high while the pins in force give
WLEN = S and neither window is open. It takes the pins in force from the wrap, a cycle before
test_en does, so it is high at least in the reset cycle before such a window, and it falls at the
edge where that window is requested. In steady running at WLEN = S one window is always open, so
abut_idle stays low and the abutting windows keep their timing. At WLEN < S it is never high.
The rule does not depend on MODE, because the drivers give the gap to every abutting window.

  =========  ======  ==========================================================
  output     reset   high while
  =========  ======  ==========================================================
  abut_idle  0       WLEN = S in force (S = 12, WLEN = 12), win_a and win_b low
  =========  ======  ==========================================================

In the drivers, abut_idle stands in for a closing window of B: it enters B's recent flag through a
NAND (on) with B's window-on signal, which now starts the gap delay in place of von. While it is
high, A's window is held off and the equaliser is on (the dump pair has the Gm output). When it
falls, A's window waits out the same gap as after a closing B window, and the equaliser lets go at
the same point. Its input gate is a copy of the window NAND, and gate loads (sd_load) make its
input and output look like a window input and a window NAND output, so its edge follows the clock
as a closing window's does at every corner. The cosimulated output therefore uses the window
outputs' 37 fF Liberty delay.

The sequencer testbench checks abut_idle in every cycle against the pins in force from the edge
where rst_a rises, allows it to be low only before the first window after a release, and requires
it high in the cycle before every A window at WLEN = S that follows no B window (26 such windows
in the run). Four mutations of the RTL (no open_a term, no started term, the registered windows in
place of open_a and open_b, and abut low in test mode) each gave failures.

Timing was measured in a scratch deck of the cosimulated sequencer and the drivers into the three
capacitor pairs, with the signal path's nodes held at 0.7 V. Each figure runs from the clock edge
to W through vdd/2. The abutting windows are A's second window after the release and A's and B's
others. Attempts:

- on driven by the NAND alone: A's first window opened 4.7 ps before its second at tt, 9.0 ps after
  at ss and 2.0 ps after at ff, but on fell faster than von had, so every abutting window opened
  about 20 ps earlier at tt (1.570 to 1.585 ns against 1.578 to 1.595 ns with the committed drivers
  in the same deck) and W turned off 7 ps later, under the NAND's extra load. The stream at tt then
  read full scale 0.23 mV higher (269.19 and 269.48 mV on A and B) and carry_previous_window
  0.005 mV higher. Reset read 0.678 mV on A and 1.755 mV on B at tt, 0.177 and 0.971 mV at ss,
  1.380 and 2.130 mV at ff.
- on loaded by 4.5 um of gate (final): the gap from the closing W to the opening one is 1.162 ns at
  tt (1.161 ns with the committed drivers), 1.583 ns at ss and 0.93 ns at ff.

Final drivers:

  ======  ===========  ==================  ==========
  corner  first        abutting            difference
  ======  ===========  ==================  ==========
  tt      1.594 ns     1.591 to 1.602 ns   -7.9 ps
  ss      2.259 ns     2.258 to 2.263 ns   -3.4 ps
  ff      1.263 ns     1.248 to 1.251 ns   +13.4 ps
  ======  ===========  ==================  ==========

(difference against A's second window; the ss deck found no operating point and was run with uic.)

Results (signoff sim reset, schematic, final drivers): the first full-scale reading after the
reset less the second is 0.718 mV on A and 1.883 mV on B at tt, 0.273 and 1.006 mV at ss, 1.344 and
2.180 mV at ff (full scale 268.4 mV at tt, 274.3 mV at ss and 251.8 mV at ff). The row still misses
0.3 mV on B at every corner and on A at tt and ff. What is left is not the window's timing, which
matches within 14 ps (about 0.14 mV). B's first window abuts A's first and was not changed. The
plates' start after a long reset against the one reset cycle in the stream (see the first reading
after a reset in mid-stream) is the cause that remains on record, and it sits in the pairs, the
buffers and VCMO.

The abutting windows keep their timing. Against the committed drivers, run as a scratch copy of the
stream deck at tt, the stream (signoff sim, schematic, tt) moved by at most 0.03 mV: full scale
268.93 and 269.35 mV on A and B (268.96 and 269.38 mV before), carry_previous_window 0.130 and
0.125 mV (0.132 and 0.127), zero_before_other_full 0.026 and 0.011 mV (0.019 and 0.010),
first_reading -0.033 and -0.012 mV (-0.009 and -0.013), and the memory rows within 0.003 mV.
full_scale_typical (270 mV at least) misses at tt in both runs. test_inl at tt, where no window
abuts another, reads an INL of 2.76 mV and windows of 7.504, 14.999, 22.500 and 30.002 ns (first
drivers, whose window path is the same as the final ones'). power at tt reads 3.21 mW (first
drivers), with abut_idle loaded in the gate-level run.

Operating point at ss
---------------------

With the squarer's quad at L 0.25 um, the wider Gm cascodes and their new gate replicas all in
place, every channel bench at ss stopped before its first time step: gmin stepping, source
stepping and ngspice's transient start all failed ("Transient op failed, timestep too small").
Each change alone still converged. Fourteen .nodeset values at their ss levels got the benches
at ss going again, but every deck's operating point still came from the transient start, and at
ff_cold_high and in sample 25 of the offset bench at ss there was none at all.

We looked for the cause with scratch decks that load the channel with the corner libraries and
options as signoff does, with the sequencer replaced by sources at its operating-point outputs
and no .nodeset. We found two causes, and neither lies in an analog loop of the channel.

The first is that the held plates float. The operating point is solved before the sequencer's
first output event, and until then the cosimulation's bridges give 0 on every output. Both pairs
are therefore in hold at the operating point, although the sequencer keeps them in reset from
power-up and its outputs switch about 0.5 ns in. In hold, the plates of pairs A and B and the
buffer gates behind them connect only to switches that are off and to gates. Their level is set
by junction and gate leakage and by the 1e12 ohm shunt (rshunt) on every node, all near or below
1 pS at -40 C, and Newton's method cannot settle such a node. The evidence, from schematic runs
at ss unless stated:

- the bias alone, and the bias, squarer, Gm cell and dump pair together, converge by gmin
  stepping;
- with pairs A and B and the buffers added and the drivers replaced by sources, the operating
  point fails as in the benches, and with 1 Gohm from each plate to VCMO it converges;
- a DC sweep of VDD from 0 to 1.08 V in 2 mV steps, with IBIAS scaled with it and the plates
  held, moves every analog node by under 3 mV a step past the first, so the channel has no
  second solution and no fold on the way up;
- with the plates floating, they sit at 0.26 V with a shunt of 1e12 ohm and at 0.54 V with
  1e14 ohm, and the shunt alone decides the outcome: transient start at 1e12 ohm, no operating
  point at all at 2e12, 3e12 and 1e13 ohm, source stepping at 5e11 ohm and gmin stepping at
  1e11, 1e14, 1e15 and 1e16 ohm;
- with RA and RB high, as the sequencer has them in reset, the operating point converges at
  every corner, while the hold state that the benches see fails wherever leakage is small.

==============  ======================  ===============
Corner          Hold (as in the bench)  RA and RB high
==============  ======================  ===============
tt              transient start         source stepping
ss              transient start         source stepping
ff              source stepping         source stepping
ss_cold_bcs     transient start         source stepping
ff_hot_low_wcs  gmin stepping           source stepping
ff_cold_high    none                    source stepping
ss_hot          source stepping         source stepping
==============  ======================  ===============

The second is the linear solver's pivoting. With the plates held by sources, the outcome at ss
still changed with the shunt, with gate-only loads on the equaliser's drive, and with the input
order of one NAND gate in the drivers. Source stepping stalled at 49.17% of the supplies, where
the finer sweep above passes without a jump, and gmin stepping stalled at diagonal conductances
between 20 pS and 2 nS. With the plates fixed alone, three of the 30 offset samples at ss (5, 14
and 20) still fell back to the transient start. ngspice's default relative pivot threshold
(pivrel 0.001) lets Sparse 1.3 take a pivot a thousand times smaller than the largest entry of
its column. With pivrel at 0.1, stepping converged at every shunt from 1e11 to 1e16 ohm, at the
seven corners and in those three samples. KLU converged by gmin stepping at shunts from 1e11 to
1e13 ohm and in the three samples.

Fix: bench/include/fixture.inc starts the four plates of pairs A and B at 0.7 V with .ic, near
VCMO, where the first reset cycle puts them, and sets pivrel to 0.1. An .ic without uic holds
its nodes through a transient's operating point (not through a bare op), and every bench that
includes the fixture runs a transient. The fourteen .nodeset values are gone, so nothing in the
fixture follows a bias any more. 60 ns of the droop deck at ss took 33.7 s of CPU time with
pivrel 0.1, 35.7 s with the default and 31.4 s with KLU, two runs at a time on a loaded machine.
We kept Sparse, because KLU breaks .noise (tool notes).

The runs below are schematic, with extracted pairs (`signoff sim`, one corner each). Before is
the previous fixture with its .nodeset values, after is the new one.

=================================  ===============  ===============  ===============
Figure                             Corner           Before           After
=================================  ===============  ===============  ===============
full_scale_mv                      tt               286.45           286.44
memory_same_output_mv              tt               0.079            0.080
zero_after_full_mv                 tt               0.085            0.086
carry_previous_window_mv           tt               0.086            0.088
zero_before_other_full_mv          tt               0.034            0.047
first_reading_mv                   tt               -0.013           0.043
full_scale_mv                      ss               269.13           269.01
memory_same_output_mv              ss               -0.430           -0.428
zero_after_full_mv                 ss               -0.399           -0.396
carry_previous_window_mv           ss               0.102            0.076
zero_before_other_full_mv          ss               0.848            0.801
first_reading_mv                   ss               -0.222           0.055
droop_mv                           ff               0.253            0.264
droop_mv                           ff_cold_high     no op. point     0.064
offset_a_mv, offset_b_mv (3sigma)  tt, 30 samples   74.3, 75.3 (1)   74.0, 75.1
offset_a_mv, offset_b_mv (3sigma)  ss, 30 samples   66.3, 67.2 (1)   64.3, 65.6
=================================  ===============  ===============  ===============

(1) From the CI run of 33d6999, with sample 25 lost at ss.

At ff_cold_high, where the droop and stream benches had found no operating point (crossed
corners), stream now reads a full scale of 326.2 mV, memory_same_output -0.012 mV,
zero_after_full -0.014 mV, carry_previous_window 0.143 mV, zero_before_other_full -0.133 mV and
first_reading 0.048 mV, all within their rows.

Every one of these runs now reaches its operating point by gmin or source stepping, with no
transient start: stream at tt, ss and ff_cold_high, droop at ff and ff_cold_high, and all 30
offset samples at ss (5 by gmin stepping, 25 by source stepping) and at tt (7 and 23). Before,
stream at ss took the transient start. offset_b at tt still misses its row, as on the pending
list.
The two pairs now agree more closely at ss (full scale 269.01 and 269.83 mV against 269.13 and
271.49 mV, carry_previous_window 0.074 and 0.076 mV against 0.072 and 0.102 mV). The old start
left the plates at 0.36 V at ss, from where the weak common-mode path of the reset (14 to 43
kohm) takes tens of nanoseconds to bring them to VCMO. With the new start, the default solver,
KLU and pivrel 0.1 gave the same figures within 0.03 mV, so the moves of first_reading, of the
worse carry figure at ss and of droop at ff come from the start and not from the solver.

The power bench took the warnings of the failed gmin and source stepping for a failed run. It
voids a run only on a failed measure or a failed transient start, besides the missing files and
ports it checked before.

Test mode at the RF bias
------------------------

From 2af20e7 both quads took the divider taps in test mode, so the follower gates sat at the
triode-gate level, 0.2 V above Y, where normal mode biases them. The followers lifted the triode
drains and the triode quad drew more than the PMOS loads supply. With the tester at its
procedure the squarer outputs fell to 76, 58 and 96 mV at tt, ss and ff (542, 627 and 456 mV in
normal mode) and pulled VR down to 0.15, 0.12 and 0.17 V, far below the Gm input pair's range,
and 177 mV moved the squarer's differential output by 12.5 mV at tt (scratch deck below, on
e06ff86). test_inl still reported 0.64, 0.46 and 1.62 mV (CI run of ce5411b), because it takes
each held value less the zero reading at the same window and every reading was near zero. The
cmfb bench had no test-mode state.

Fix: the follower quad's test taps are the triode taps less Y's shift, made by a copy of Y's
network on each side (Rh of Ry's size from the tap, a sink of My's size and a PMOS of Myx's
size that returns the sink's current to the tap). The network is on in test mode only, with its
two sinks switched at their common source. The tester reads X at TP with TP and TN open before
test mode is entered (during reset in the bench) and drives TP and TN from 50 ohm. test_inl
now also prints the held value of 177 mV over 30 ns less the zero reading, and its ratio to
the RF full scale of a 250 mV burst at the end of the same run (row test_gain, 0.8 to 1.25),
so a test mode that does not respond fails. The cmfb bench drives the Gm cell from the squarer
itself, with two test-mode states at 177 mV, one in the dump state and one in pair A with
45 kohm across the Gm outputs, which holds them about as far apart as at the end of a
full-scale window (295 to 353 mV).

What was tried, in a scratch deck of the squarer on its bias and Gm load (schematic, an op at
each corner, the tester's reading at TP with TP and TN open, then TP and TN driven at that
reading plus and minus half the input):

- Twice Y's current through half its resistor, always on, with the divider 1 um wide and X
  read in test mode. The PMOS return is mirrored from Myd, whose reference Myr has its drain
  at pr, while the sinks' drains sit near Y. At ss pr is 0.37 V and Y 0.57 V, and in weak
  inversion that difference gave the sinks 11% more current than the PMOS returned. TP read
  43 mV below X at ss and 26 mV above it at ff, and the squarer outputs sat 67 mV high at ss.
- An exact copy of Y's network with the divider 4 um wide, still read in test mode. The copy's
  imbalance (-3 uA at ss, +2 uA at ff, the same as Y's own) reaches X through R2 as well,
  and X moves about 4 mV per uA, so the outputs sat 38 mV high at ss and 35 mV low at ff.
  A lower divider impedance cannot remove the part that moves X.
- The same copy, switched by test mode, with X read outside it and TP and TN driven from
  50 ohm. The imbalance then flows mostly into the tester through R1, and the outputs at zero
  input sat within 0.3, 2.1 and 0.7 mV of normal mode. The sinks were switched at their gates,
  which left 0.37 uA of subthreshold leakage at ff in normal mode and moved X there by 1.8 mV.
  A drain switch has too little drive at ss, where its gate stands about a threshold above
  the drain, and its drop cut the sinks' current by 10%.
- Kept: the sinks switched at their common source by an 80 um switch. Normal mode moves by
  under 0.2 mV at X and 0.6 mV at the outputs (ff), and in test mode the outputs at zero input
  sit 2.7, 1.9 and 3.6 mV below normal mode at tt, ss and ff, with the follower taps 1.0 to
  1.5 mV above Y from the switch's drop. 177 mV moves the squarer's differential output by
  62.7 mV at tt.

The follower taps settle through Rh and Rf into Cf (about 44 ns at tt), so the four frames
of settling before each level's first measured frame still serve.

Results (test_inl and cmfb, `signoff sim` at each corner on 57efa23 and 845628c, whose
benches are the same, extracted squarer, Gm cell and pairs):

========================================  ============  ============  ============
Figure                                    tt            ss            ff
========================================  ============  ============  ============
inl_mv (row test_mode_inl, 6 mV)          2.24          4.68          1.85
test_full_scale_mv (A, B)                 288.0, 288.8  229.6, 231.1  320.8, 321.5
rf_full_scale_mv (A)                      304.6         230.0         329.5
test_gain (row, 0.8 to 1.25)              0.945, 0.948  0.998, 1.005  0.974, 0.976
x_read_mv                                 718.0         800.9         635.3
cmfb, test mode, dump state (deg)         78.4          83.2          73.4
cmfb, test mode, pair A (deg)             67.1          78.9          59.2
cmfb, pair A, normal mode (deg)           70.2          80.1          60.1
========================================  ============  ============  ============

With the squarer in place of the 400 ohm model of its outputs, pair A's margin in normal mode
reads 0.5 degrees lower at ff (60.6 degrees in the CI run of ce5411b).

CMFB margin at the end of a full-scale window
---------------------------------------------

The cmfb bench held pair A at zero input only, and the channel benches simulate an extraction
without the CMFB followers' well junctions (isolbox_well), so neither showed the common-mode
loop at the end of a full-scale window at the fast corners. The bench now has that state and
the junctions. A 250 mV, 4 GHz burst fills pair A's window from rest, and the separation of
the Gm outputs at its end is held in DC by 30 kohm across them and an offset between the
squarer and the Gm inputs, scaled twice by the separation that it gives; that path passes no
common-mode current. The kit's isolbox model stands in on f1, f2 and fr at the drawn
6.5 by 14.1 um, as in the Gm cell's gain bench.

Cause: XR3 and XR4 carry the separation across 40 kohm, 7.2 uA at ff from the follower on the
high output into the one on the low output. With sinks of 10.7 uA the low follower keeps
3.5 uA, and its pole, on its source with the junction's 50 fF, falls toward the crossover of
40 to 56 MHz. The margin falls by about 3 degrees from zero separation to full scale at ff.

What was tried first, on scratch copies of the full-scale state with the extracted cell
(devices added to or changed in the extracted netlist; phase margin in degrees):

=====================================  ======  ==============  ======  ======
Change                                 ff      ff, 1.32 V,     tt      ss
                                               -40 C
=====================================  ======  ==============  ======  ======
none                                   54.6    54.7            62.8    74.4
sinks XM15 to XM17 30/2 um             57.3    58.1            65.1    76.6
sinks 20/1 um                          58.2    58.0            65.2    75.1
sinks 40/2 um                          58.5    59.3            66.2    77.7
100 fF across XR3 and across XR4       56.4    57.5
200 fF across XR3 and across XR4       58.0    59.7            65.9    78.6
300 fF across XR3 and across XR4       59.0    60.9            66.9    79.6
50 fF from each output to its          55.1    55.9
follower's source
100 fF from each output to its         56.0    57.4
follower's source
XM23 3.125 um and XM24 48.6 um         61.6    61.9            68.9    80.1
=====================================  ======  ==============  ======  ======

The sinks at 1 um drew 1.28 times the current of the 2 um ones at tt but only 1.03 times at
ss. Three changes were then drawn or run through the channel's benches, and each moved a
listed miss, or a row that holds, by more than a tenth, so none was kept:

1. Sinks XM15 to XM17 at 40/2 um, drawn (3894dc4): 66.5, 78.1 and 58.8 degrees at tt, ss and
   ff, 59.7 at ff, 1.32 V, -40 C. The CI run of 78615f4 read margin_pcascode -13.5 mV at tt
   (-6.5 on 5ca2a3a) and -23.7 mV at ss (-19.6). With the doubled sinks the outputs' common
   mode in the full-scale state sat 7.0, 4.6 and 9.1 mV higher at tt, ss and ff, which puts
   the high output nearer the PMOS cascodes' ceiling. Other misses moved the other way
   (reading_after_reset 1.42 against 1.73 mV at ff, margin_input -3.2 against -5.6 mV at ff).
2. A MIM of 11.5 by 11.5 um (about 200 fF) across each of XR3 and XR4, drawn over the right
   end of the cascode row (3cd1d63): 65.5, 78.4 and 57.2 degrees, 58.9 at ff, 1.32 V, -40 C,
   with every DC point as before. The spec runs of a CI run on 3cd1d63 (stopped before its
   planted faults) read carry_previous_window -1.76, -1.26 and -2.15 mV at tt, ss and ff
   against 0.3 mV (0.09, 0.13 and -0.01 before) and margin_input -6.46 mV at ff. The
   capacitors form a 4 ns time constant with XR3 and XR4; how it reaches the next window was
   not traced. With them, ngspice's operating point for the Gm cell's gain bench at ss also
   landed on a false point (the reference follower's source at -0.48 V) unless every node
   had a 1 Tohm shunt.
3. The loop gain 1.25 times lower: XM23 3.125 um, and XM24 48.6 um so that the error amplifier
   sits balanced at tt (the outputs' common mode within 0.2 mV of before at tt, 1.3 mV higher at
   ss and 1.6 mV lower at ff). Drawn (DRC and LVS pass), cmfb read 69.1, 80.3 and
   61.8 degrees, 62.1 at ff, 1.32 V, -40 C, with the crossover at 32 to 45 MHz. The stream,
   reset and dynamic-range benches, run with `signoff sim` on the extracted netlist of 6b4c65e
   with those two devices changed, read margin_pcascode -8.0 mV at tt and -22.0 mV at ss
   through the burst past full scale; the other listed misses moved by less than a tenth and
   carry_previous_window stayed within 0.14 mV.

The Gm cell is as on 6b4c65e, and the row stays on the pending list (cmfb_phase_margin) with
the figures below, after these three attempts.

Results (cmfb, `signoff sim` at each corner, extracted squarer, Gm cell and pairs, with the
junctions; the least of six states):

========================================  =====  =====  =====  ==============
Figure                                    tt     ss     ff     ff, 1.32 V,
                                                               -40 C
========================================  =====  =====  =====  ==============
Gm outputs apart, window's end (mV)       350.9  302.8  377.5  405.9
offset at the Gm inputs (mV)              96.6   82.6   101.1  95.6
pair A, full-scale state (deg)            62.8   74.4   54.6   54.7
pair A, outputs together (deg)            67.8   77.6   57.3   60.6
test mode, pair A (deg)                   63.9   75.9   55.5   56.5
phase_margin_deg                          62.8   74.4   54.6   54.7
========================================  =====  =====  =====  ==============

CPU time of CI
--------------

Measured in one run of `.ci/run` on a clean clone of commit d6d847f on 8 cores (4424 s in
all), from each run's deck and log times, one ngspice thread a run, with the squarer, the Gm
cell and the pairs extracted.

=====================================  ====  ===========  ===========
Run                                    Runs  Longest min  Total min
=====================================  ====  ===========  ===========
offset (30 samples at tt and ss)       60    2.3          97.2
test_inl                               3     28.0         81.8
dynamic_range                          3     26.6         71.5
stream                                 3     20.4         55.1
reset                                  3     15.6         44.9
band                                   3     9.8          27.5
power (channel, then gates)            1     8.5          8.5
droop, cmfb, noise, sequencer          8     5.1          17.7
planted faults (channel)               2                  14.6 (wall)
total of the channel's spec runs                          404.2
=====================================  ====  ===========  ===========

The run took 4424 s against the 30 minutes that the plan aims at and the 45 that it allows.
The channel's spec runs took 3434 s of it and its planted faults another 875 s, which run
after them: the fault on the load resistors rebuilds the GDS and reruns the stream bench at
tt on the extracted core. Its benches and figures are those of the run of 15dda6b but for
cmfb, whose two steps of the input offset became one loop with the same figures, and that
run took 3917 s (2826 s of spec runs, 328.8 minutes of runs in all); the run of 5ca2a3a took
4035 s and that of e1756dd 3633 s with the same figures, so several hundred seconds
of any one run are the machine's own spread. The cmfb bench's full-scale state adds a 30 ns transient of the burst,
about 1.4 minutes a corner. The extracted Gm cell has 319 devices against the
schematic's 70 (one per finger), which made every channel bench about 1.7 times slower than
on the schematic core (stream at tt 10.4 against 6.1 minutes in the Gm cell's own runs).
Cutting it back is open (pending row ci_time): a fault aimed at a shorter bench, fewer levels
or frames in test_inl, and a shorter dynamic-range sweep are the candidates. The offset bench
already reads the first hold of each output and stops at 105 ns.

Crossed corners
---------------

The locked corners pair slow devices with the cold end and fast devices with the hot end. We
ran each block's shortest bench once, outside CI, at the crossings that the specification's
ranges allow, with the configurations in tests/cases/crossed (`signoff sim
tests/cases/crossed/channel.toml BENCH --corner NAME`; the first three rounds and the channel
benches of the fourth ran the same four corners from tests/cases/crossed/corners.toml, which
included the channel's configuration): ss at -40 C and 1.08 V with fast
passives (ss_cold_bcs), ff at 85 C and 1.08 V with slow passives (ff_hot_low_wcs), ff at
-40 C and 1.32 V with fast passives (ff_cold_high) and ss at 85 C and 1.08 V with slow
passives (ss_hot). The noise and cmfb benches cover the squarer, the Gm cell, the bias and
the pairs, droop the pairs and buffers, and stream the whole channel with its drivers and
sequencer.

A first round, on the design before the Gm cascodes were widened and the load resistors
changed, found full scale at 208 mV at ss_hot (the row full_scale asks 210 mV or more) and
380 mV at ff_cold_high, and the Gm NMOS cascodes 127 mV out of saturation at full scale at
ff_hot_low_wcs. Both were mended by the wider cascodes and their gate replicas (headroom
past full scale) and by the load resistors' temperature coefficient (full scale over
temperature). The second round, on commit 33d6999 (schematic core, extracted pairs), gave:

================================  ===========  ==============  ============  ======
Figure                            ss_cold_bcs  ff_hot_low_wcs  ff_cold_high  ss_hot
================================  ===========  ==============  ============  ======
held_noise_mv (estimate)          0.57         0.58            0.62          0.56
phase_margin_deg                  82.9         73.4            69.1          85.3
droop_mv (limit 3)                0.86         1.08            no op. point  3.07
full_scale_mv (210 to 390)        275.6        253.3           no op. point  245.6
memory_same_output_mv (0.3)       -0.34        0.04                          -0.15
zero_after_full_mv (0.3)          -0.25        0.05                          -0.15
carry_previous_window_mv (0.3)    0.06         0.06                          0.08
zero_before_other_full_mv (0.3)   0.88         0.31                          0.39
first_reading_mv (0.3)            -0.28        0.16                          0.38
================================  ===========  ==============  ============  ======

What failed there:

- at ff_cold_high the droop and stream benches found no operating point: the starting point
  that bench/include/fixture.inc gives is the ss one (operating point at ss);
- hold_droop reads 3.07 mV at ss_hot, 0.07 mV past its limit, which the specification sets
  at the fast corner and 85 C;
- zero_before_other_full misses at ss_cold_bcs, ff_hot_low_wcs and ss_hot, as at ss, and
  memory_same_output at ss_cold_bcs, as at ss; first_reading reads 0.38 mV at ss_hot.

These stay on the pending list under crossed_corners. The noise bench at ss_cold_bcs and
ff_hot_low_wcs first ran out of its time beside the CI run and was run again alone.

A third round ran on the squarer with its follower gates below the triode gates, the drawn Gm
cell and the drawn pairs (`signoff sim`, commits ae4d2e6 to a877074). The noise, cmfb and
droop benches and the stream at ff_hot_low_wcs simulated the squarer's schematic with its wire
estimates, and the streams at ff_cold_high and ss_hot the extracted squarer:

================================  ===========  ==============  ============  ======
Figure                            ss_cold_bcs  ff_hot_low_wcs  ff_cold_high  ss_hot
================================  ===========  ==============  ============  ======
held_noise_mv (estimate)          0.58         0.59            0.64          0.57
phase_margin_deg                  77.5         67.9            63.3          80.2
droop_mv (limit 3)                1.03         0.92            0.12          2.50
full_scale_mv (210 to 390)        no figure    238.5           337.8         226.6
memory_same_output_mv (0.3)       no figure    0.05            0.00          -0.11
zero_after_full_mv (0.3)          no figure    0.05            -0.01         -0.12
carry_previous_window_mv (0.3)    no figure    0.04            0.09          0.11
zero_before_other_full_mv (0.3)   no figure    0.29            -0.08         0.31
first_reading_mv (0.3)            no figure    0.15            0.05          0.19
================================  ===========  ==============  ============  ======

Every operating point converged by stepping, ff_cold_high included. The stream at ss_cold_bcs
ran out of its 30 minutes on a machine loaded by about twenty runs and gave no figure, and
zero_before_other_full misses by 0.01 mV at ss_hot. Both stay under crossed_corners. The
phase margins do not include the CMFB followers' well junctions, which the extraction leaves
out (isolbox_well).

A fourth round ran on commit 1931961, with the squarer, the Gm cell and the pairs extracted in
every channel bench and the cmfb bench's full-scale state and isolbox junctions. Besides the
four channel benches it ran the drawn blocks' own benches (law, gain and hold, through
tests/cases/crossed/squarer.toml, gm_cell.toml and cap_pair.toml, which add
tests/cases/crossed/crossings.toml to each block's configuration). The droop and stream
benches printed headroom margins below zero at the two hot corners with 1.08 V, so
dynamic_range ran there as well. Each run had one ngspice thread, at most ten at a time on 8
cores, and every run finished within its bench's minutes:

==================================  ===========  ==============  ============  ======
Figure (limit)                      ss_cold_bcs  ff_hot_low_wcs  ff_cold_high  ss_hot
==================================  ===========  ==============  ============  ======
held_noise_mv, estimate (1)         0.58         0.59            0.64          0.57
phase_margin_deg (55 or more)       67.2         63.6            54.7          70.5
droop_mv (3)                        0.85         0.78            0.07          1.82
full_scale_mv (210 to 390)          275.4        223.2           337.6         226.3
memory_same_output_mv (0.3)         -0.25        0.04            -0.00         -0.12
zero_after_full_mv (0.3)            -0.23        0.05            -0.01         -0.11
carry_previous_window_mv (0.3)      0.17         0.04            0.08          0.11
zero_before_other_full_mv (0.3)     0.81         0.27            -0.08         0.31
first_reading_mv (0.3)              0.05         0.15            0.05          0.19
square_law_error_pct (10)           not run      1.45            not run       2.94
margin_input_mv (0 or more)         14.5         -41.8           27.1          -8.4
margin_ncascode_mv (0 or more)      188.6        -138.7          233.3         -96.9
margin_pcascode_mv (0 or more)      -5.3         59.1            26.0          20.1
margin_load_mv (0 or more)          1.4          -0.3            26.8          -10.2
margin_sink_mv (0 or more)          0.5          -38.8           145.3         -71.5
squarer_square_law_pct (9.6)        0.39         2.02            0.87          2.15
transconductance_us (180 to 220)    242.6        182.7           246.2         186.7
hold_leakage_mv (0.5)               0.017        0.010           0.006         0.004
==================================  ===========  ==============  ============  ======

Each margin is the least of the run: from dynamic_range (its sweep and the 295 mV burst past
full scale) at ff_hot_low_wcs and ss_hot, and from the stream (full-scale bursts only) at
ss_cold_bcs and ff_cold_high. The phase margin is the least of the cmfb bench's six states;
at ff_cold_high it is pair A at the end of a full-scale window. The gain bench read 210.0,
211.6 and 215.8 uS at tt, ss and ff on the same commit.

What failed there, each listed under crossed_corners and none mended:

- cmfb_phase_margin reads 54.7 deg at ff_cold_high, as at ff (54.6 deg, row
  cmfb_phase_margin, with its three attempts).
- zero_before_other_full reads 0.81 mV at ss_cold_bcs and 0.31 mV at ss_hot, as at ss (row
  zero_before_other_full, whose cause at ss is in the section on the head of the next
  symbol); at the crossings the cause was not traced.
- At 85 C and 1.08 V the Gm input pair, its NMOS cascodes, its PMOS loads and the buffer sinks
  leave saturation: margin_ncascode -138.7 mV at ff_hot_low_wcs and -96.9 mV at ss_hot, and
  margin_load reads -0.30 mV at ff_hot_low_wcs in droop, stream and dynamic_range alike. The
  locked corners never pair the least supply with the hot end, where the devices' Vdsat is
  largest; this is a reading of the figures above, not traced further. The readings still
  hold their rows at both corners: square law 1.45 and 2.94%, full scale 223 and 226 mV, and every
  stream row but zero_before_other_full at ss_hot. At ss_cold_bcs margin_pcascode reads
  -5.3 mV at full scale, as at ss (row margin_pcascode).
- The Gm cell's transconductance reads 242.6 and 246.2 uS at the two cold corners with fast
  passives, against 220. The degeneration is rppd, so Gm follows the resistor corner, and
  the cold end raises it further; the locked corners pair the cold end with slow passives,
  where the two cancel. The squarer's own output moves the other way: its law bench read
  54.4 and 61.9 mV for the full-scale burst at the two corners with fast passives, against
  66.8 and 67.2 mV at those with slow ones, and the channel's full scale stays within its
  row at every crossing (275.4 and 337.6 mV at the cold ones).

Held noise, hold droop, hold leakage, the squarer's square law, full scale, memory,
zero_after_full, carry_previous_window and the first reading met their rows at all four
crossings.

Squarer layout
--------------

layout/squarer.py draws the squarer from the kit's PCells (`make gds` writes
build/gds/squarer.gds, and `make doc-layout` renders doc/squarer_layout.png from it).
Every device size sits in the two tables at the top of the script, and the placement
follows the widths that the PCells return, so a new width, finger count or length of
the quads or the load resistors is a table edit. In a scratch copy, with the schematic
edited to match, the script was built with followers of 20 um in 5 um fingers, with a
triode quad of 12 um in four fingers, with RL at 3.2 um and RS at 21 um, and with RS
1 um wide. Each variant passed DRC and LVS.

Floorplan
~~~~~~~~~

The four coupling MIMs stand in two stacks, one on each side of a central column. In
each stack Cc is below and Cf above, 2 um apart, and a TopMetal1 bridge near the core
joins their top plates on rfp or rfn. Cc's bottom plate reaches the lower gate band and
Cf's the upper one, each through a straight Metal5 tab that runs 2.0 um from the plate
to the end of its track. The central column holds, from the bottom up:

- the lower gate band (gn, gp) under the triode row;
- the triode row and the follower row, facing a channel that holds the core's ptap,
  the tracks s1 to s4 and the two outputs;
- the upper gate band (hn, hp) over the follower row;
- vr and the load resistors;
- Cy, whose top plate comes out on TopMetal1 to a Metal5 island, and Ry above it;
- the load band (y, pr, pg, x, the vdd shield, the outputs and a slot with tapp on the
  left and tapn on the right), the ntap and the PMOS row (Mgp, Myd, Mpr, the loads, Mp0,
  Myx, Mgn);
- the gate band (pg, pr, gg, x, y, vbn, test, testb);
- the reference row (Mn0a, Mhp, My, Mhn, Mr1, Mr2, Mhs, Myr, Mn0b), its band, which ends
  in hs and a slot with tapfp on the left and tapfn on the right, and the top ptap;
- the vss and vdd rails on Metal5.

The load band reaches past the capacitors' inner edges, so it starts above Cf, and the
room that leaves under it holds Cy and Ry.

Above each stack a cell holds that side's switches: Msx, Mst, Msy and Msf under the
test tracks of the gate band, and the four PMOS halves above them. The reference row is
the widest row, so the cells stand just past its ends, and the Metal4 columns of x, y, pr
and pg run over Mgp and Mgn. Rb lies along the top edge of Cc, in the gap between the
plates, and Rf along the top edge of Cf, drawn alike. Each hot end drops to its own plate,
and each cold end sits just past the plates' outer edge. R1 and R2 (4 um wide) lie on two
lines over Rf, starting next to the load row's NWell. In each cell a tap column joins the
Mst switches of both bands to Mgp or Mgn in the load band, and a follower tap column joins
the Msf switches to Mhp or Mhn in the reference band. Rh stands upright past the cell's
outer end, from the tap in the NMOS band to the follower tap in the PMOS band. Mgs and
Mgo sit in the gap in the middle of the p cell, with a gg column to the gate band.

Matching
~~~~~~~~

- Each column of the core holds a triode device under the follower of the same branch,
  in the order dummy, 1a, 2a, 3a, 4a, 4b, 3b, 2b, 1b, dummy. The a and b halves of every
  branch sit mirrored about the centre, so the four branches of both quads share one
  centroid. The dummies have every terminal on vss.
- The PMOS row runs Mgp, Myd, Mpr, l1a, l2a, l1b, l2b, l2c, l1c, l2d, l1d, Mp0, Myx, Mgn,
  so the two outputs' loads interleave about one centroid, the two mirrors (Mp0 and Mpr,
  Myd and Myx) lie outside them, and the tap returns take the ends. In the reference row
  Mhp and Mhn flank My, in the same orientation and fingers, so the follower taps' sinks
  copy Y's. My and Myr stay on either side of the replica pair, with Mhn and Mhs between,
  and Mn0a and Mn0b take the ends.
- RLp and RLn stand side by side, mirrored. RSp and RSn lie along x, one above the other,
  shifted 3 um apart so that each end has a free way to its net. The rows under RL
  follow the rsil width.
- The p gate nets enter from the left and the n gate nets from the right, all four on
  tabs of the same shape. The lower band has gp nearer the triode row and the upper
  band hn nearer the followers, so rfp and rfn carry the same stub lengths. vss shields
  lie outside both gate bands and between the s tracks and the outputs.
- The outputs rise in the gaps next to the dummies, each on the side of its own RL,
  whose top pad it takes on the way. hp and hn lie over the follower row, on the side
  away from the channel, and each output crosses one of them once (outp crosses hp,
  outn crosses hn).

Extraction
~~~~~~~~~~

The figures of this section up to the last paragraph are from the cut that still drew
the followers' shifted test taps (Rt, Mt and the sinks Mk), on the schematic of 45cdd4c.
Those devices then left the schematic (see the follower gates below the triode gates) and
the layout. Without them the side cells moved 3.5 um inward, and `signoff run
signoff/squarer.toml` passes DRC with no error and LVS with a match at 127.8 by 130.4 um
(16,665 um^2), with the squarer's own square-law error at 1.75%, 3.66% and 0.08% and its
full scale at 67.0, 58.6 and 65.7 mV (tt, ss, ff). The cut with the taps read 134.8 by
131.2 um (17,686 um^2, 74 devices, 13 ports) with 607.5 fF of wiring. The wiring of its
named nets (fF, `signoff extract signoff/squarer.toml squarer`) against the estimates of
the schematic at 45cdd4c:

==========  ==========  ========
Net         Extracted   Estimate
==========  ==========  ========
gp, gn      24.6, 25.0  10
hp, hn      27.8, 27.0  10
rfp, rfn    14.8, 14.7  none
s1, s2      15.2, 15.4  none
s3, s4      16.2, 14.3  none
outp, outn  39.6, 41.0  15
x           49.1        5
y           46.6        none
pr          32.4        none
==========  ==========  ========

An extraction of one 40 um cmim alone gave 16.8 fF from the bottom plate to the
substrate, 5.6 fF from the top plate and 2.4 fF between the plates' edges, so the
plates carry most of every gate net, and the gate wiring itself adds 2.4 fF to vss on
gp and 3.8 fF on hp. The two nets of each side add up alike (gp and hp 52.4 fF, gn and
hn 52.0 fF). Each follower gate couples to the outputs by under 1.2 fF in all (hp 0.54
and 0.38 fF to outp and outn, hn 0.61 and 0.52 fF). The previous cut of this layout,
with one capacitor a side, had 32.9 fF on gp and 8.0 fF on rfp.

Runs
~~~~

The row squarer_square_law (bench/squarer_law.spice) drives the squarer alone with its
bias block and the Gm cell's schematic as its load, the Gm outputs held at VCMO, and
compares 50 and 250 mV bursts at 4 GHz. Its limit of 9.6% is the channel's 10% less the
0.4% that the architecture gives the Gm cell's third-order error. The same run gives
the squarer's own full scale, the differential output for the 250 mV burst less the zero
reading. The drawn columns are from `signoff run signoff/squarer.toml` and the
schematic columns from `signoff sim ... law --schematic` on the schematic of 45cdd4c
with its wire-load estimates.

======  ============  ==========  ====================  ==================
Corner  Error, drawn  Schematic   Full scale, drawn     Schematic
======  ============  ==========  ====================  ==================
tt      1.73%         2.18%       66.9 mV               71.7 mV
ss      3.65%         3.51%       58.5 mV               61.9 mV
ff      0.08%         0.10%       65.7 mV               69.9 mV
======  ============  ==========  ====================  ==================

The channel's dynamic_range bench at tt (`signoff sim signoff/channel.toml dynamic_range
--corner tt`, extracted squarer and pairs) printed:

=========================  =================
Figure                     Extracted squarer
=========================  =================
square_law_error_pct       2.31
square_law_error_12mv_pct  2.61
square_law_error_over_pct  1.96
over_full_scale_mv (A, B)  96.7, 97.7
margin_input_mv            6.7
margin_ncascode_mv         20.7
margin_pcascode_mv         0.8
margin_load_mv             13.2
margin_sink_mv             8.8
margin_triode_mv           45.7
full scale, 250 mV (A, B)  284.1, 283.7 mV
=========================  =================

The full scale row is the held value of the 250 mV burst less the zero reading, taken
with `python3 -m measure held` from the run's dynamic_range.txt. The same bench with the
schematic squarer of 45cdd4c and its wire-load estimates stopped at 671 ns with a
timestep too small on the probe of a buffer sink, so it gave no figure to set beside
these.

The band bench at ss and the stream bench at tt, with the extracted squarer and with the
schematic one of 45cdd4c:

========================  ========  =================  ==============
Figure                    Run       Extracted squarer  Schematic
========================  ========  =================  ==============
flatness_db               band, ss  1.972              1.777
full_scale_mv             stream    283.0 to 283.3     305.7 to 305.9
zero_after_other_full_mv  stream    0.090              0.095 to 0.096
========================  ========  =================  ==============

The band run at ss printed every margin as well, all positive (input 28.1, NMOS
cascodes 231.5, PMOS cascodes 90.4, loads 12.9, sinks 22.1, triode 120.7 mV).

The drawn squarer loses 5.5 to 6.7% of its own full scale against the schematic, as
the previous cut did, and 7.4% of the channel's at tt. It costs 0.2 dB of flatness at ss, which
leaves 0.03 dB to the 2 dB limit. The extracted input side of each port carries about
67 fF (rfp, gp and hp) against the schematic's 20 fF, and about 42 fF of that is the plates'
own capacitance to the substrate (two bottom plates and the joined top plates). Cc and
Cf are nearly a short at 4 GHz, so every plate loads the 100 ohm source directly.

The planted fault squarer_rl_width now edits the rsil width in the layout table as
well as in the schematic, and its [[fault]] entry rebuilds the GDS, so the channel
simulates the patched squarer as drawn. The stream bench at tt on a patched copy gave
full_scale_mv of 187.1 to 187.2, which the row full_scale_typical (270 to 330 mV) refuses.

Follower tap shift
~~~~~~~~~~~~~~~~~~

The cut for the schematic of 12d66a7 draws the follower taps' shift (Rhp, Rhn, Mhp, Mhn,
Mhs, Mgp, Mgn, Mgs and Mgo) and the 4 um divider. `signoff run signoff/squarer.toml` passes DRC with no
error and LVS with a match at 127.8 by 133.6 um (17,074 um^2), 3.2 um taller than the
cut without the taps, with 675.6 fF of wiring against that cut's 539.9 fF. The core's
nets hold their figures within 0.3 fF. The longer bands through the wider reference row
add to x, y and pr (fF, `signoff extract signoff/squarer.toml squarer` on both cuts):

==============  ==========  ==========
Net             This cut    Cut before
==============  ==========  ==========
x               54.2        46.0
y               50.7        44.0
pr              40.7        31.1
tapp, tapn      20.2, 19.7  14.2, 14.2
tapfp, tapfn    14.8, 17.1  none
hs              26.9        none
gg              22.1        none
==============  ==========  ==========

The row squarer_square_law reads 1.72%, 3.69% and 0.08%, with full scale at 66.8, 58.5
and 65.7 mV (tt, ss, ff).

What failed on the way
~~~~~~~~~~~~~~~~~~~~~~

- The first extraction of the previous cut split gp and gn, each into the capacitor
  with its Rb and the gate tracks. The Metal5 tab started 0.6 um outside the bottom
  plate because of a sign slip. The tab now overlaps the plate.
- The switch PMOS wells were not on vdd, because the vdd columns beside the load row
  stood next to its ntap and not on it. The ntap now reaches under them.
- DRC found the rppd resistors of the divider 1.6 um apart, under the pSD, EXTBlock
  (0.31 um) and SalBlock (0.42 um) spacings, the rsil pair's EXTBlock 0.3 um from the
  rppd pair's pSD, and single-cut via pads under the least Metal2 to Metal4 area of
  0.144 um^2. The lines are now 2.0 um apart, the rppd pair 0.2 um further up, and every
  via stack has 0.4 um pads, with short stubs and tracks drawn at least 0.6 um long.
- The full LVS refused the schematic's ideal wire loads, which `signoff extract` had
  passed over. They stay out of circuit/squarer.spice while the squarer is drawn.
- The first extraction that matched had outn at 43.9 fF against 40.4 fF for outp, and
  gp at 1.4 fF to vr where gn had none. The shields and the reversed order of the load
  band above brought the outputs within 1.2 fF and the gates within 0.5 fF.
- Full scale fell by 7% with the previous cut. In scratch runs of the squarer_law deck
  at tt on it (full scale 61.8 mV), with capacitors dropped from its extracted netlist,
  full scale was 68.9 mV with no wiring at all, 65.6 mV without the wiring of gp and
  gn, 64.5 mV without that of s1 to s4, and 62.2 mV with the bottom plates' 11 fF to the
  substrate moved to rfp and rfn. Cc is nearly a short at 4 GHz, so load on rfp acts
  almost as load on gp, and turning the MIMs over would gain under 1%.
- The output columns of the first cut with four capacitors stood on the wrong sides
  (the offset of the gaps next to the dummies is negative, and the script multiplied it
  by the side), so each output took the other output's RL. LVS still matched, because
  the two RL branches are alike and only the inner nets rlp and rln swapped names. It
  came out when the variant with RS at 21 um moved RL off the output columns, and the
  Metal1 strap then drawn from each pad to its column shorted outp to outn. The offsets
  are now positive, and every run above is on the corrected layout.
- In the first cut with the follower tap shift, the gg slot made the gate band
  longer, and the switch cells' NMOS band, which was placed from the test track down,
  then met the gate band's pr track where both reach the columns. LVS showed pr and y
  as one net. The NMOS band now starts one pitch under the gate band's lowest track.
