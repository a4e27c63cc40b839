Design review
=============

The plan of the channel was examined before design work, with only the requirements and
the plan to hand, by working concrete failing cases through it. A second reading of the plan
and the specification added three cases (R1 to R3). A review of the first channel on its
schematics added DR13 to DR18, and a review of the revised budgets DR19 to DR23. The plan or
the design was changed for each case, and no requirement or limit was eased.

The figures in the last column come from the CI run of commit ce5411b, on the extracted
core (squarer, Gm cell and capacitor pairs drawn), at the corner given, except where a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it gave
   * - DR1
     - The Gm input common mode followed VDD, so at tt the telescopic floor sat above the
       falling capacitor node and at ff the input pair was in triode at zero input.
     - fatal
     - The squarer's loads carry its DC current and its load resistors return to VR, a
       replica of the Gm input device plus a margin, driven by a follower. VCMO and the
       cascode gates come from replicas.
     - stream and dynamic_range at every corner, and the headroom margins that every
       channel bench prints (margin_input_mv, margin_ncascode_mv, margin_pcascode_mv,
       margin_load_mv, margin_sink_mv, margin_triode_mv), held by rows through a burst past
       full scale (DR14). At tt they read 5.9, 12.5, -6.9, 12.5 and 5.7 mV there.
   * - DR2
     - The buffer floor and the headroom table did not hold at ss with real device sizes.
     - serious
     - Devices sized by inversion coefficient, the hold sharing budgeted at 0.93, a
       capacitor-node window checked at every corner.
     - dynamic_range and test_inl at ss, and the printed margins: square_law 3.47% at ss,
       test_mode_inl 0.46 mV at ss, buffer sink margin -16.6 mV at ss through the 295 mV
       burst (not met).
   * - DR3
     - Offset did not close at the planned squarer area (about 84 mV against 75 mV).
     - serious
     - Triode devices of 12 um and followers of 40 um, each as two instances; Gm input
       pair as 24 instances a side; large PMOS loads and tails.
     - offset_a and offset_b, 30 samples at tt and ss: 56.1 and 56.7 mV at tt, 50.0 and
       50.3 mV at ss, with the follower gates below the triode gates (DR13).
   * - DR4
     - The power run with the sequencer's cells on transistors and the planted faults'
       reruns did not fit the CI time.
     - serious
     - The power bench runs the channel with the sequencer cosimulated and the mapped
       gates alone on transistors over one 2S period, and adds the two. Faults rerun
       short rows.
     - the power row, 3.19 mW at tt, and the CI time that .ci/run prints (3353 s).
   * - DR5
     - A_in and H_in act before the squarer, so they enter the held value squared, and
       the DC test path bypassed both.
     - serious
     - The nominal gain is set through the squarer's load resistors; the test path has an
       rppd divider of 0.9 toward X.
     - full_scale_typical, 286.5 mV at tt; test_mode_inl at every corner, 2.98 mV at tt.
   * - DR6
     - Droop from the first and last cycle averages spanned 22.5 ns and was signed.
     - serious
     - Droop is the magnitude of the least-squares slope over the hold, times 27.5 ns,
       taken while the other pair integrates a full-scale burst.
     - hold_droop, 0.25 mV at ff, and tests/measure/test_hold.py with ramps of both signs.
   * - DR7
     - The buffer's falling output settled too slowly for the droop budget.
     - minor
     - Both buffer outputs are pulled down for about 0.4 ns at the start of each hold and
       of each reset, so they settle upward.
     - hold_droop, and settle_mv, which droop prints: -2.04 mV at ff.
   * - DR8
     - The Gm output node carried charge from one window into the next at WLEN = S.
     - serious
     - The drivers open a gap between any two windows, in which the dump pair takes the
       Gm current.
     - carry_previous_window, from the stream bench: 0.09 mV at tt, 0.10 mV at ss and ff.
   * - DR9
     - A pin change cut windows short, merged them or skipped a reset.
     - serious
     - The frame counter starts at A's window, pins are taken at the wrap, and a new
       WSTART or SLEN inserts idle cycles.
     - sequencer_bench, 0 failures, and the planted fault sequencer_wlen_midframe, which
       gave 395 failures in a copy.
   * - DR10
     - The hold switch did not reset the buffer gates, so a zero symbol after a full one
       read about 21 mV.
     - serious
     - The hold switch is open only during the window, so the reset clears the buffer
       gates with the capacitors.
     - zero_after_full and memory_same_output, from the stream bench: 0.08 and 0.08 mV at
       tt, -0.40 and -0.43 mV at ss (not met, see signoff/pending).
   * - DR11
     - The tester's fixed common mode moved the squarer's bias in test mode.
     - serious
     - The tester reads X at TP with TP and TN open before test mode is entered and drives
       them from 50 ohm at X plus and minus half the input; VR is driven by a follower.
     - test_mode_inl, whose bench follows that procedure (x_read_mv, 718 mV at tt), and
       vr_shift_mv, which stream prints: 7.3 mV at tt and 19.1 mV at ss (CI run of 5ca2a3a).
   * - DR12
     - The dump pair's own short was too slow to clear the Gm output between back-to-back
       windows.
     - serious
     - An equalising switch across the Gm outputs closes for about 0.25 ns after every
       window, and the next window switch closes only after it opens again.
     - carry_previous_window, from the stream bench: 0.09 mV at tt, 0.10 mV at ss.
   * - R1
     - A strong symbol could corrupt the next weak one on the same output through the
       buffer's gate charge, which an ascending sweep would hide.
     - serious
     - The pull-down at the start of each reset (DR7), lengthened to about 1 ns, handles
       it. A row now holds it, and the stream bench reads it with a zero window of the
       other output between.
     - memory_same_output: 0.09 mV at tt, -0.38 mV at ss (not met, see signoff/pending).
   * - R2
     - Square law and droop are required on the extracted core, but a configuration of
       kind models accepts schematics.
     - serious
     - The squarer, the Gm cell and the capacitor pairs are drawn, each with its own
       configuration of kind analog, and every channel bench simulates their extracted
       netlists.
     - dynamic_range and droop on the extracted core: square_law 2.29, 3.47 and 0.53% at tt,
       ss and ff, hold_droop 0.32 mV at ff.
   * - R3
     - Nothing set the pairs' common mode during a long reset, so the first readings
       after it could be wrong.
     - serious
     - Each pair's top plates are tied to VCMO through small switches while the pair is
       in reset.
     - first_reading, from the stream bench: -0.01 mV at tt, -0.22 mV at ss.
       reading_after_reset, from the reset bench (195 ns in mid-stream, full-scale
       carrier): 2.07 mV at tt, 0.94 mV at ss and 2.73 mV at ff. Not met yet, see the
       design notes and signoff/pending.
   * - DR13
     - Offset missed its row at tt and ss (92.5 and 90.2 mV against 75 mV), with outputs A and
       B moving together.
     - serious
     - The offset was split by block with the kit's mismatch model: the triode quad gave most
       of it. Longer devices, more area and a chopper held offset, linearity and flatness
       together in none of the runs. The follower quad's gates now sit 0.2 V below the triode
       gates, on their own coupling capacitors, which puts the triode deep in triode (design
       notes, offset; follower gates below the triode gates).
     - offset_a and offset_b, 30 samples at tt and ss (CI run of ce5411b, extracted core): 56.1 and 56.7 mV at tt, 50.0 and 50.3 mV at ss.
   * - DR14
     - The Gm output swing did not hold full scale: the PMOS cascode left saturation at tt and
       the buffer sinks at ss.
     - serious
     - dynamic_range ends with a 295 mV burst, at least full scale plus 75 mV (row
       over_full_scale), and a row holds each printed margin at zero or more through it.
     - over_full_scale 109.4, 87.0 and 113.1 mV past full scale (tt, ss, ff; CI run of ce5411b, extracted core). Least margins through it: input 5.9, 15.5, -5.3; NMOS cascodes 12.5, 126.4, -43.4; PMOS cascodes -6.9, -18.9, 28.1; loads 12.5, 9.6, 13.2; sinks 5.7, -16.6, 49.0; triode quad 41.9, 43.9, 49.2 mV. Not met, see signoff/pending.
   * - DR15
     - Every window was about 0.6 ns shorter than its WLEN cycles, a fixed loss that test-mode
       INL reads as a term in input squared.
     - serious
     - Every edge of a pair follows its clock edge by the same two stages, and the test
       procedure runs at SLEN 13.
     - test_mode_inl: 2.24, 4.68 and 1.85 mV at tt, ss and ff, with the windows within 20 ps
       of WLEN cycles (CI run of 5ca2a3a).
   * - DR16
     - Each symbol carried about 1% of full scale into the next at WLEN = S.
     - serious
     - In the gap between abutting windows the equaliser shorts the squarer outputs, the Gm
       cascode sources and the Gm outputs.
     - carry_previous_window, from the stream bench: 0.10, 0.13 and -0.01 mV at tt, ss and ff (CI run of ce5411b, extracted core).
   * - DR17
     - CI took 2834 s, past its 30-minute aim, before the core was drawn.
     - serious
     - test_inl runs five levels at SLEN 13 (about 5 CPU minutes a corner, from 13), the stream
       reads each effect once, and the CPU table in the design notes is kept from measured
       times.
     - the CI time that .ci/run prints: 3353 s on 8 cores with the core drawn, past the 45-minute limit (pending row ci_time).
   * - DR18
     - The noise estimate took its gain from the plan.
     - minor
     - The noise bench takes the held value per unit charge and the hold gain from runs in its
       own deck, and adds the pair's kT/C and the buffer's noise.
     - held_noise, an estimate from .noise: 0.60, 0.52 and 0.69 mV at tt, ss and ff (CI run of ce5411b).
   * - DR19
     - Bandwidth alone could not close the carry.
     - fatal for the carry budget
     - Transmission gates short the squarer outputs and the Gm cascode sources in the gap, as
       well as the Gm outputs.
     - carry_previous_window at every corner (see DR16).
   * - DR20
     - Delaying only W would have shortened the hold.
     - serious
     - W, H, R and the pull-downs all follow their clock edges by one latency.
     - hold_ns, which droop prints from the driver outputs: 27.51 ns at ff; hold_droop 0.32 mV at ff (CI run of ce5411b, extracted core).
   * - DR21
     - The ss window could not hold full scale plus 75 mV.
     - serious
     - VCMO is 0.685 V at ss (0.665 V before). The load resistors of the squarer are a quarter rppd and three quarters rsil, so full scale at ss falls to 269 mV (336.7 mV before) while tt and ff stay near 290 mV.
     - the margin rows at ss through the 295 mV burst (CI run of ce5411b, extracted core): PMOS cascodes -18.9 mV and buffer sinks -16.6 mV (not met); input 15.5, NMOS cascodes 126.4 and loads 9.6 mV. Full scale at ss is 226.9 mV.
   * - DR22
     - The offset is the threshold term, which width does not buy.
     - serious
     - See DR13. With the triode at a Vds of 23 to 44 mV its current hardly follows its
       threshold, and the followers' own mismatch is now the larger share.
     - offset_a and offset_b at tt and ss, band_flatness at every corner: 1.78, 1.97 and 1.72 dB (CI run of ce5411b, extracted core).
   * - DR23
     - A late window could take the head of the next symbol.
     - serious
     - The drivers close W one latency after its clock edge (0.41 ns at tt, 0.64 ns at ss,
       0.28 ns at ff), and MIM capacitors neutralise the Gm input pair's gate-drain
       capacitance, through which the squarer's step reached the cascode sources first.
     - zero_before_other_full, from the stream bench: 0.05 mV at tt, -0.07 mV at ff, 0.63 mV at ss (not met; CI run of ce5411b). At ss the window closes after
       the squared current's 2% arrival (0.44 ns), because the kit's slow Liberty is at 125 C.
   * - DR24
     - In test mode the follower gates sat 0.2 V above Y, so test mode gave no reading.
     - serious
     - Follower taps from a copy of Y's network.
     - test_gain, 0.95 at tt; cmfb test-mode states, 59.2 degrees at ff (CI run of 5ca2a3a).
   * - DR25
     - At a full-scale window's end, with the followers' well junctions, the CMFB margin is 54.6 degrees at ff.
     - minor
     - Three attempts each moved listed misses by over a tenth; pending.
     - cmfb full-scale state, 54.6 degrees at ff (CI run of 15dda6b).
