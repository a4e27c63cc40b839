Design review
=============

The plan of the channel was examined before design work, with only the requirements and
the plan to hand, by working concrete failing cases through it. A second reading of the plan
and the specification added three cases (R1 to R3). A review of the first channel on its
schematics added DR13 to DR18, and a review of the revised budgets DR19 to DR23. The plan or
the design was changed for each case, and no requirement or limit was eased.

The figures in the last column come from the CI run named in the README's table of results
(commit 33d6999), on the schematic core with the extracted capacitor pairs, at the corner
given.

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
       full scale (DR14). At tt they read 8.3, 13.1, -7.3, 13.2 and 5.5 mV there.
   * - DR2
     - The buffer floor and the headroom table did not hold at ss with real device sizes.
     - serious
     - Devices sized by inversion coefficient, the hold sharing budgeted at 0.93, a
       capacitor-node window checked at every corner.
     - dynamic_range and test_inl at ss, and the printed margins: square_law 10.07% at ss
       (not met), test_mode_inl 3.80 mV at ss, buffer sink margin -27.7 mV at ss through the
       300 mV burst (not met).
   * - DR3
     - Offset did not close at the planned squarer area (about 84 mV against 75 mV).
     - serious
     - Triode devices of 12 um and followers of 40 um, each as two instances; Gm input
       pair as 24 instances a side; large PMOS loads and tails.
     - offset_a and offset_b, 30 samples at tt and ss: 74.3 and 75.3 mV at tt, 66.3 and
       67.2 mV at ss (29 samples). Not met yet, see signoff/pending.
   * - DR4
     - The power run with the sequencer's cells on transistors and the planted faults'
       reruns did not fit the CI time.
     - serious
     - The power bench runs the channel with the sequencer cosimulated and the mapped
       gates alone on transistors over one 2S period, and adds the two. Faults rerun
       short rows.
     - the power row, 3.20 mW at tt, and the CI time that .ci/run prints (1517 s).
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
     - The tester reads X at TP with TP and TN open and drives them at X plus and minus
       half the input; VR is driven by a follower.
     - test_mode_inl, whose bench follows that procedure (x_read_mv, 612 mV at tt), and
       vr_shift_mv, which stream prints: 8.8 mV at tt and 24.2 mV at ss.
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
     - memory_same_output: 0.08 mV at tt, -0.43 mV at ss (not met, see signoff/pending).
   * - R2
     - Square law and droop are required on the extracted core, but a configuration of
       kind models accepts schematics.
     - serious
     - The capacitor pairs are drawn (signoff/cap_pair.toml) and every channel bench
       simulates their extracted netlist. The squarer and the Gm cell are not drawn yet.
     - signoff/pending, under extracted_core, layout_squarer and layout_gm_cell.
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
     - offset_a and offset_b, 30 samples at tt and ss: 74.3 and 75.3 mV at tt, 66.3 and 67.2 mV at ss (29 samples). Not met, see signoff/pending.
   * - DR14
     - The Gm output swing did not hold full scale: the PMOS cascode left saturation at tt and
       the buffer sinks at ss.
     - serious
     - dynamic_range ends with a 290 mV burst, at least full scale plus 75 mV (row
       over_full_scale), and a row holds each printed margin at zero or more through it.
     - over_full_scale 109.6, 98.5 and 109.5 mV past full scale (tt, ss, ff). Least margins through it: input 8.3, 7.5, -4.1; NMOS cascodes 13.1, 96.3, -31.0; PMOS cascodes -7.3, -42.0, 39.0; loads 13.2, 3.0, 10.9; sinks 5.5, -27.7, 54.4 mV. Not met, see signoff/pending.
   * - DR15
     - Every window was about 0.6 ns shorter than its WLEN cycles, a fixed loss that test-mode
       INL reads as a term in input squared.
     - serious
     - Every edge of a pair follows its clock edge by the same two stages, and the test
       procedure runs at SLEN 13.
     - test_mode_inl: 2.98, 3.80 and 3.33 mV at tt, ss and ff; the windows that test_inl measures are within 12 ps of WLEN
       cycles at every corner.
   * - DR16
     - Each symbol carried about 1% of full scale into the next at WLEN = S.
     - serious
     - In the gap between abutting windows the equaliser shorts the squarer outputs, the Gm
       cascode sources and the Gm outputs.
     - carry_previous_window, from the stream bench: 0.09, 0.10 and 0.10 mV at tt, ss and ff.
   * - DR17
     - CI took 2834 s, past its 30-minute aim, before the core was drawn.
     - serious
     - test_inl runs five levels at SLEN 13 (about 5 CPU minutes a corner, from 13), the stream
       reads each effect once, and the CPU table in the design notes is kept from measured
       times.
     - the CI time that .ci/run prints: 1517 s on 8 cores.
   * - DR18
     - The noise estimate took its gain from the plan.
     - minor
     - The noise bench takes the held value per unit charge and the hold gain from runs in its
       own deck, and adds the pair's kT/C and the buffer's noise.
     - held_noise, an estimate from .noise: 0.59, 0.51 and 0.68 mV at tt, ss and ff.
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
     - hold_ns, which droop prints from the driver outputs: 27.51 ns at ff; hold_droop 0.25 mV at ff.
   * - DR21
     - The ss window could not hold full scale plus 75 mV.
     - serious
     - VCMO is 0.685 V at ss (0.665 V before). The load resistors of the squarer are a quarter rppd and three quarters rsil, so full scale at ss falls to 269 mV (336.7 mV before) while tt and ff stay near 290 mV.
     - the margin rows at ss through the 300 mV burst: PMOS cascodes -42.0 mV and buffer sinks -27.7 mV (not met); input 7.5, NMOS cascodes 96.3 and loads 3.0 mV.
   * - DR22
     - The offset is the threshold term, which width does not buy.
     - serious
     - See DR13. With the triode at a Vds of 23 to 44 mV its current hardly follows its
       threshold, and the followers' own mismatch is now the larger share.
     - offset_a and offset_b at tt and ss, band_flatness at every corner: 1.23, 1.38 and 1.17 dB.
   * - DR23
     - A late window could take the head of the next symbol.
     - serious
     - The drivers close W one latency after its clock edge (0.41 ns at tt, 0.64 ns at ss,
       0.28 ns at ff), and MIM capacitors neutralise the Gm input pair's gate-drain
       capacitance, through which the squarer's step reached the cascode sources first.
     - zero_before_other_full, from the stream bench: 0.03 mV at tt, -0.09 mV at ff, 0.85 mV at ss (not met). At ss the window closes after
       the squared current's 2% arrival (0.44 ns), because the kit's slow Liberty is at 125 C.
