Design review
=============

The plan was reviewed before any design work against the requirements alone. Each finding is listed
with its failing case, its severity, the fix now in the design, and the bench or run that covers it.
A second reading of the plan added cases S1 to S3. "Pending" in the last column means that the
covering run exists but its row is still on the open list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator reset erased the decision before the register captured it, so every bit
       stored 0.
     - serious
     - CLKC falls only after the capture, from the toggled ``phase`` register, never from READY_N
       directly. The ready NOR is skewed.
     - Converter bench, ``capture_margin_ns`` (at least 0.1 ns at every corner).
   * - 2
     - The loop re-armed before the DAC had settled, so a +44 LSB input converted to code 192.
     - serious
     - CLKC rises only when READY_N is back high and a DAC-ready delay has run out. The delay is
       the plan's replica option: the DAC driver's and the Di precharge's device types charging a
       MIM, so that it grows from tt to ss as the settling does (kit delay cells did not).
     - Converter bench, ``settle_margin_pct`` (at least 30 %) and ``dac_error_lsb``.
   * - 3
     - Top-plate parasitics and switch charge moved the gain by up to 1.9 LSB at code 240.
     - serious
     - 1.5 um by 1.5 um units, parasitic held under 2 % of Cs, switch no wider than its R_on needs,
       the model takes Cs from the measured top-plate capacitance.
     - Dac bench, ``top_cap_ff`` and ``gain_error_pct``; trimmed bench levels 8 and 248.
   * - 4
     - The trim did not track corners and common mode in strong inversion.
     - serious
     - Input pair near weak inversion, offset sigma under 0.5 LSB, step near 0.3 LSB, common mode a
       bench parameter.
     - Offset bench, ``trim_gain``, ``trimmed_lsb`` and ``trim_step_lsb``.
   * - 5
     - Comparator noise was budgeted at the quiet corner.
     - serious
     - 0.2 LSB at ff_1v98_85C with the common mode at VDD/2 + 0.1 V.
     - Noise bench at ff_1v98_85C with ``vcm_shift=0.1``.
   * - 6
     - CI had no time budget.
     - serious
     - 16-level set converted once a corner, with the model agreement printed by the same bench.
       One conversion is timed at ss_1v62_m20C first and held to 20 s of one core.
     - README, conversion timing and CI wall time. The 20 s is not met: a conversion at
       ss_1v62_m20C takes 7,735 Newton iterations, 15 to 32 s of one core on this host, with the
       step that the accuracy study needs (``conversion_cost`` in ``signoff/pending``).
   * - 7
     - OUTP and OUTN carried unequal loads, a systematic offset.
     - minor
     - One identical buffer on each latch output, and a dummy load on OUTN at the top level.
     - Offset bench loads the core as the converter does.
   * - 8
     - DATA changed on the DONE edge, and a late CLK rise could leave mixed bits and a runt DONE.
     - minor
     - DATA is loaded from the eighth capture into registers that only RST_N clears. DONE follows
       three delay cells later (at least 0.5 ns after DATA) and is cleared by CLK rising.
     - Converter bench, ``done_after_data_ns`` (at least 0.5 ns at every corner); logic bench
       (``logic_bench``, DATA before DONE in every conversion); ``make clk_rise_sweep`` (finding 19
       below).
   * - 9
     - The trim capacitors cost more comparator power than budgeted.
     - minor
     - 15 uW budget for the core.
     - Power bench.
   * - 10
     - The kit has no high-Vt NMOS.
     - minor
     - nfet_01v8 towards VSS, pfet_01v8_hvt towards VDD.
     - Standby bench.
   * - 11
     - A short CLK high phase did not let a full-scale step settle.
     - minor
     - CLK high for at least 120 ns.
     - Trimmed bench converts its levels back to back with a 120 ns high phase.
   * - S1
     - No bench checked that the sample switch settles after an input step, since every
       conversion started from a settled operating point.
     - serious
     - The trimmed bench converts its eight levels back to back in one transient, with CLK high
       for 120 ns and full-scale and end-to-middle steps in the order.
     - Trimmed bench: ``function_sequence`` (nominal devices, every corner) and
       ``function_corners`` (mismatch samples at every corner).
   * - S2
     - Conversion time was measured only at a mid-supply common mode.
     - serious
     - The converter bench also converts three levels at VDD/2 - 0.1 V and VDD/2 + 0.1 V, and
       ``conversion_ns`` is the longest of all its conversions.
     - Converter bench (``conversion_time``).
   * - S3
     - Nothing required OUTP to reach the register's data pins before the capture edge.
     - serious
     - The capture clock is READY_N through a delay cell. The setup margin is measured at the
       data pin of every code and result flop against that flop's own clock, and for each
       decision at the pin that stores it, so a late OUTP cannot pass by being paired with a
       later edge.
     - Converter bench, ``setup_margin_ns`` (at least 0.1 ns at every corner).

Review of the first converter
-----------------------------

The first converter that converted (every block as first-cut transistors, the logic as kit cells)
was read again, and single conversions were run at corners outside the three of the sign-off,
at levels that are not code centres and through mode changes. The numbers follow that review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - RST_N released while CLK was low started a conversion with no sample edge, on a sample
       taken before the reset.
     - serious
     - The sequencer stays cleared after a reset until CLK has been seen high and has fallen
       again (the ``armed`` flop), so only a real sample edge starts a conversion.
     - Reset bench at every corner: ``reset_clocks`` (no CLKC edge after the release, at most 0).
       Logic bench (``logic_bench``): releases with CLK low after power-up and in a conversion.
       Reset test (``logic_reset``).
   * - 13
     - At power-up with RST_N held low and released with CLK low, the comparator was clocked on
       plates never sampled, hung and drew about 110 uA. An empty one-hot select register never
       set ``fin``, so CLKC could run freely with CLK low.
     - serious
     - The ``armed`` flop of finding 12, and ``fin`` set once nothing is left above bit 0, so
       every state of the sequencer's flops reaches standby within eight captures.
     - Reset bench at every corner: ``reset_current`` after a power-up release and
       ``empty_select_current`` from a start with the select register emptied by .ic, both under
       the 500 nA standby limit. Logic bench (``logic_bench``): a start from each of the 4096
       states of the sequencer's flops with CLK low, on the behavioural model.
   * - 14
     - Setup and settling margins failed the project's rows at crossings of the range, because
       the setup was one slow-library figure at every corner and the DAC-ready replica sped up
       with supply faster than the Di precharge and drivers.
     - serious
     - Setup is read from the Liberty of the nearest corner. The replica was resized so that it
       follows supply (see the design failure notes on the setup library and on the replica).
     - ``make crossings``: the converter bench at the eight crossings, table in
       ``doc/crossings.md``.
   * - 15
     - The end codes read one high or low at ff, 1.98 V, -20 C, and with a trimmed offset's
       residue one mismatch sample sat on the 2 LSB limit of function_corners.
     - serious
     - A smaller input pair (7.2 um2 a side, which the trim covers) took 19 fF of gate off each
       top plate, and Ch was re-centred for the drawn core at 495 units. The switch's channel
       charge cannot shrink further, so the gain is still 0.12 % over the plan's budget at
       ff_1v98_85C (``vetsar:spec:sampled_gain``, pending).
     - Row ``sampled_gain`` (dac_gain bench) at every corner; ``function_corners`` at every
       corner; ``make crossings``.
   * - 16
     - The dac bench took Cs with the comparator in reset, so a model fed from it would carry a
       gain bias.
     - moderate
     - The dac bench also samples +127 LSB and -128 LSB through the switch, as the logic drives
       it, and reads the residues 1 ns into a decision. Read in reset, the same residues agree
       within 0.03 %, so the gain is set while sampling, not by the deciding state.
     - Row ``sampled_gain`` (dac_gain bench, pending with its best figure); converter bench,
       ``code_difference_lsb`` (model_agreement) at every corner. The model takes Cs from a known
       charge with the comparator in reset and the sampled gain from residues read 1 ns into a
       decision.
   * - 17
     - A trimmed-bench mismatch run timed out at its 30-minute limit while other work shared the
       cores, because its back-to-back deck held a 0.1 ns step through 2 us of mostly idle time.
     - serious
     - The back-to-back decks pace the step: fine only inside each conversion window, coarse
       while tracking (design failure note on the long transient). Every bench's limit is at
       least three times its idle run.
     - CI wall time in the README, idle and with four cores kept busy.
   * - 18
     - The lock ran every row with samples at the typical corner alone.
     - serious
     - function_corners and dnl_mid_sigma name all three corners; offset_trimmed and trim_step
       moved, with the same limits, to the drawn core's own configuration at all three corners.
     - ``signoff run`` of both configurations in CI.
   * - 19
     - A CLK rise just before the end loaded a word that was neither the old nor the new one, or
       gave a DONE pulse under 1 ns.
     - serious
     - The result clock gate alone decides whether the result is loaded. The sequencer sees CLK a
       delay cell later, so the code register stands until the result is in, and DONE has its own
       flop whose clear waits until DONE has been out for one delay cell.
     - ``make clk_rise_sweep`` at tt_1v80_27C and at ff, 1.98 V, -20 C, its table in
       ``doc/clk_rise_sweep.md``; the logic bench (``logic_bench``), 91 rises in 0.1 ns steps on
       the behavioural model.
