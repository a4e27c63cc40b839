Design review
=============

The plan of the channel was examined before design work, with only the requirements and
the plan to hand, by working concrete failing cases through it. A second reading of the plan
and the specification added three cases (R1 to R3). The plan or the design was changed for
each case, and no requirement or limit was eased.

The figures in the last column come from the schematic runs named in the README's table of
results, at the corner given.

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
       margin_load_mv, margin_sink_mv). At full scale at tt the least margins were 31.9,
       35.9, -8.8, 8.8 and 19.6 mV; the PMOS cascode leaves saturation briefly at the top
       of the swing.
   * - DR2
     - The buffer floor and the headroom table did not hold at ss with real device sizes.
     - serious
     - Devices sized by inversion coefficient, the hold sharing budgeted at 0.93, a
       capacitor-node window checked at every corner.
     - dynamic_range and test_inl at ss, and the printed margins: square_law 8.93% at ss,
       test_mode_inl 9.58 mV at ss (not met), buffer sink margin -33 mV at ss.
   * - DR3
     - Offset did not close at the planned squarer area (about 84 mV against 75 mV).
     - serious
     - Triode devices of 12 um and followers of 40 um, each as two instances; Gm input
       pair as 24 instances a side; large PMOS loads and tails.
     - offset_a and offset_b, 30 samples at tt and ss: 92.5 and 90.2 mV at tt. Not met yet,
       see signoff/pending.
   * - DR4
     - The power run with the sequencer's cells on transistors and the planted faults'
       reruns did not fit the CI time.
     - serious
     - The power bench runs the channel with the sequencer cosimulated and the mapped
       gates alone on transistors over one 2S period, and adds the two. Faults rerun
       short rows.
     - the power row, 2.96 mW at tt, and the CI time that .ci/run prints.
   * - DR5
     - A_in and H_in act before the squarer, so they enter the held value squared, and
       the DC test path bypassed both.
     - serious
     - The nominal gain is set through the squarer's load resistors; the test path has an
       rppd divider of 0.9 toward X.
     - full_scale_typical, 301.9 mV at tt; test_mode_inl at every corner, 6.23 mV at tt
       (not met).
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
     - hold_droop, and settle_mv, which droop prints: -0.32 mV at ff.
   * - DR8
     - The Gm output node carried charge from one window into the next at WLEN = S.
     - serious
     - The drivers open a gap between any two windows, in which the dump pair takes the
       Gm current.
     - carry_previous_window, from the stream bench: 2.7 mV at tt. Not met yet, see
       signoff/pending.
   * - DR9
     - A pin change cut windows short, merged them or skipped a reset.
     - serious
     - The frame counter starts at A's window, pins are taken at the wrap, and a new
       WSTART or SLEN inserts idle cycles.
     - sequencer_bench, 0 failures, and the planted fault sequencer_wlen_midframe, which
       gave 134 failures in a copy.
   * - DR10
     - The hold switch did not reset the buffer gates, so a zero symbol after a full one
       read about 21 mV.
     - serious
     - The hold switch is open only during the window, so the reset clears the buffer
       gates with the capacitors.
     - zero_after_full and memory_same_output, from the stream bench: 0.12 and 0.00 mV at
       tt, 0.19 and -0.13 mV at ss.
   * - DR11
     - The tester's fixed common mode moved the squarer's bias in test mode.
     - serious
     - The tester reads X at TP with TP and TN open and drives them at X plus and minus
       half the input; VR is driven by a follower.
     - test_mode_inl, whose bench follows that procedure (x_read_mv, 612 mV at tt), and
       vr_shift_mv, which stream prints: 8.6 mV at tt.
   * - DR12
     - The dump pair's own short was too slow to clear the Gm output between back-to-back
       windows.
     - serious
     - An equalising switch across the Gm outputs closes for about 0.25 ns after every
       window, and the next window switch closes only after it opens again.
     - carry_previous_window, from the stream bench: 2.7 mV at tt, 5.4 mV at ss. Not met
       yet, see signoff/pending.
   * - R1
     - A strong symbol could corrupt the next weak one on the same output through the
       buffer's gate charge, which an ascending sweep would hide.
     - serious
     - The pull-down at the start of each reset (DR7), lengthened to about 1 ns, handles
       it. A row now holds it, and the stream bench reads it with a zero window of the
       other output between.
     - memory_same_output: 0.00 mV at tt, -0.13 mV at ss.
   * - R2
     - Square law and droop are required on the extracted core, but a configuration of
       kind models accepts schematics.
     - serious
     - Not built yet: the squarer, the Gm cell and the pairs are not drawn. Once they
       are, dynamic_range and droop run on their extracted netlists and fail without
       them.
     - signoff/pending, under extracted_core.
   * - R3
     - Nothing set the pairs' common mode during a long reset, so the first readings
       after it could be wrong.
     - serious
     - Each pair's top plates are tied to VCMO through small switches while the pair is
       in reset.
     - first_reading, from the stream bench: 0.06 mV at tt, 0.24 mV at ss.
       reading_after_reset, from the reset bench (195 ns in mid-stream, full-scale
       carrier): 2.80 mV at tt and 3.64 mV at ff on output B. Not met yet: the reset now
       leaves each pair at VCMO, but the one-cycle reset in the stream does not, see
       the design notes and signoff/pending.
