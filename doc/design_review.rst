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
     - Trimmed bench: ``function_corners`` (mismatch samples at every corner). The nominal row
       ``function_sequence`` on the same deck was dropped to save CI time (finding 31).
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
   * - 20
     - A 906 kHz sine at ss, 1.62 V, -20 C gave 6.89 bits on transistors (7.82 at tt), with a third
       harmonic at -44.6 dBc: the switch's R_on moved from 172 ohm to 1.77 kohm across the input
       range there, and the track time constant with it. The model had no tracking.
     - serious
     - The switch is an lvt NMOS of 24/0.2 um and an lvt PMOS of 24/0.35 um, each with its own gate
       inverter in the cell, and Ch moved to 486 units. The 0.5 ns budget is not met (R_on 67 to
       740 ohm at ss_1v62_m20C), but the sine it stood for is: 7.87 bits at ss_1v62_m20C and 7.86
       at tt_1v80_27C on transistors. The model tracks through the source and R_on(v) from the
       switch deck at the corner. The wider switch moves the untrimmed gain further (design failure
       note on tracking distortion near Nyquist).
     - ``make sine`` (``doc/sine.md``); row ``sine_model_agreement`` at ss_1v62_m20C; ``enob_model``
       with tracking; switch bench (``ron_spread_ohm``).
   * - 21
     - Conversion time and the margins were taken at code centres only. A decision on the MSB
       transition at ss_1v62_m20C takes 10 to 29 ns, and conversions there reached 118.6 ns
       against the 101.5 ns quoted.
     - serious
     - The converter bench bisects the 127 to 128 transition on transistors at VDD/2 - 0.1 V and
       VDD/2 + 0.1 V, with runs stopped after the first decision, to 1 uV, and converts 1 uV above
       it; conversion_time and every margin include those conversions. The datasheet's CLK low
       minimum is T(1 uV) + tau ln(4.7e-4 / P) with P = 1e-9.
     - Converter bench (``conversion_ns`` and the margin rows); offset bench
       (``regeneration_tau_ns``).
   * - 22
     - The logic was simulated with no wire load, and the 16 DAC lines had no estimate, while the
       thinnest margins were taken on it.
     - serious
     - ``make logic`` routes the logic with the stock flow and writes each net's extracted
       capacitance (OpenRCX, SPEF) into the transistor netlist; the DAC lines, SETTLE and CLKC get
       floorplan estimates. Margins moved by more than 20 % at some corners and hold (design
       failure note on the logic simulated without its wiring), and they hold at the eight
       crossings.
     - Converter bench margins at every corner; ``make crossings`` (``doc/crossings.md``); the
       build's check of the SPEF against the netlist.
   * - 23
     - The measurement code behind the converter rows had no tests, so a reversed DATA bit order
       or a DONE window one period off would pass.
     - moderate
     - Tests on synthetic runs of an ideal SAR loop for evaluate, dac_error, decision_setups,
       sequence_codes, sequence_conversions and register_data_map. They found three misses, now
       fixed: a NaN top plate or a missing re-arm gave a DAC error of 0, and a NaN DATA level read
       as 0.
     - The project's tests (``tests/test_converter_measure.py``).
   * - 24
     - Offset after trim was never shown at VDD/2 +- 0.1 V.
     - moderate
     - ``make offset_common_mode`` trims the 20 samples at VDD/2 and reads them at both
       extremes at every corner: -0.19 to +0.62 LSB against +-1.5 LSB.
     - ``doc/offset_common_mode.md``.
   * - 25
     - The drawn leaves of the core were joined with no wire estimate on Di, OUTP and OUTN.
     - moderate
     - Symmetric estimates from a stacked floorplan in the core's netlist (0.9 fF on each Di,
       2.4 fF on OUTP and OUTN). The trim step moved by under 0.005 LSB.
     - Offset and converter benches.
   * - 26
     - The behavioural model's regeneration constant (0.2 ns per e-fold) was a guess.
     - minor
     - 1.55 ns per e-fold, the offset bench's fit at ss_1v62_m20C, nominal devices.
     - Logic bench.
   * - 27
     - Standby at ss_1v62_m20C was 228 nA against 4.1 nA at tt, from a pfet_01v8_hvt bin of the
       kit's dlygate4sd3_1 that fails BSIM4's parameter check and leaks at ss.
     - moderate
     - The logic's six delay cells are clkdlybuf4s50_2, whose devices lie outside that bin (design
       failure note on standby at the slow corner).
     - Standby and reset benches at every corner.
   * - 28
     - Stale statements: the DAC-ready delay's margin, the OUTN dummy's load, the conversion cost
       and the pending items called out of reach.
     - minor
     - Each corrected: the DAC-ready note points at the converter bench's figures, the OUTN
       dummy's note gives both loads, the cost is restated in time points and iterations from
       ngspice's counts, and the pending list names the next step of each item.
     - Reading.
   * - 29
     - The gain-trim budget did not close with the offset that TRIM leaves.
     - serious
     - The tester finds the 127/128 transition first and adds 119.92 LSB, on both back ends of
       ``vetsar/trim.py``.
     - Gain bench, ``trimmed_gain`` at every corner; ``make crossings`` (gain table).
   * - 30
     - A CLK low minimum taken at 1 uV is not a bound, and levels typed from an ideal transition
       miss the transistors' own.
     - serious
     - As in finding 21: the transition is bisected on transistors, and the minimum carries
       tau ln(4.7e-4 / P).
     - Converter bench; offset bench's tau.
   * - 31
     - CI took 117 minutes on two cores, within 3 of CI's limit.
     - serious
     - CPU-minutes tabulated by bench (``doc/simulation_time.md``); the wide-unit fault aimed at a
       nominal trim-step row of three runs; the nominal back-to-back row dropped; converter
       workers follow the CPU affinity. The counter in place of the select register was tried
       and not kept (design failure note on run time).
     - ``.ci/run`` under ``taskset -c 0,1``, its time in the README.
   * - 32
     - The planted faults planned for the DAC layout and the gain trim were aimed at rows that
       cannot catch them.
     - serious
     - Aimed at the dac bench's step of each bit and at the gain steps of GTRIM. The gain-trim
       fault (two groups swapped in the array's generator) is built and aimed at ``gain_steps``;
       the DAC layout and its fault come with the drawn DAC.
     - Fault ``gtrim_swap`` against ``gain_steps`` (dac_gain bench); the layout fault is not built.
   * - 33
     - The top plate's budget, the trim gate's speed, metal4 bridges over bit lines and the
       trimmed gain at the die's process.
     - minor
     - The 16-unit and 8-unit gates are held to 8 and 20 kohm at every corner, the gates' droop to
       0.05 LSB, and the gain after trim at the die's own process by a row of its own. The top
       plate's wiring budget and the metal4 bridges come with the drawn DAC.
     - Switch bench, ``gain_gate_16``, ``gain_gate_8`` and ``gain_gate_droop``; gain bench,
       ``trimmed_gain``; the drawn DAC's parts are not built.
   * - 34
     - A one-time gain trim cannot hold ±0.25 % at ss_1v62_m20C, because every process drifts by
       -0.20 to +0.27 % from its trim point over supply and temperature (the switch's channel
       charge).
     - serious
     - After-trim budget of ±0.4 %. The model carries the drift, since it takes the injection gain
       at the corner and at the trim point. ±0.25 % would need a sampling scheme whose held charge
       does not follow supply and temperature.
     - Gain bench, ``trimmed_gain`` at every corner; ``make crossings`` (gain table); model bench.
   * - 35
     - A four-bit gain trim (-1.06 % to +0.92 %) cannot reach the ff die at its trim point, which
       needs +1.18 %.
     - serious
     - GTRIM[4:0], groups of 1 to 16 units, code 16 untrimmed. The gates' own capacitance is paid
       for by 4 units less in the fixed part of Ch (design failure note on the gain-trim gates).
     - dac_gain bench, ``gain_steps`` and the printed trim-point gain; gain bench.
   * - 36
     - Standby at ff_1v98_85C was the switch's gate inverters: 191 nA of 207 nA with CLK stopped
       low and 538 nA of 555 nA with CLK stopped high.
     - moderate
     - All four inverter devices moved to pfet_01v8_hvt and 0.25 um NMOS, widened to keep the
       gate edges at ss_1v62_m20C.
     - Standby bench, ``standby_fast_corner`` (at most 50 nA at ff_1v98_85C, CLK low and high).
   * - 37
     - Random levels at ff, 1.98 V, -20 C read 2 LSB off on 5 of 16 levels, and function_corners and
       model_transfer sat on their 2 LSB limits at ff_1v98_85C, from the tracking switch's gain.
     - moderate
     - The gain trim of findings 34 and 35.
     - Gain bench, ``trimmed_gain``; ``function_corners`` (trimmed bench, which holds GTRIM at 16
       and so still carries the untrimmed gain).
   * - 38
     - Stale or understated statements: case S1 named a dropped row, the datasheet gave Ch as 495
       units and -1.07 % as the worst untrimmed gain, the block crossings table predated the
       tracking switch, and the CLK-low minimum rested on one side of the transition.
     - minor
     - Each corrected. The CLK-low minimum takes the larger conversion time and regeneration time
       constant over both sides of the transition, and names the span of the fit.
     - Reading; converter bench (1 uV above and below the transition); offset bench's tau.
   * - 39
     - CI on a loaded two-core machine ended SIGNOFF FAIL after 112.6 minutes, the converter bench
       at ss_1v62_m20C stopped at its 40-minute limit.
     - serious
     - Every bench's limit at least three times its wall time in a two-core run; the new rows paid
       for by cheaper transients and searches (``doc/simulation_time.md``).
     - ``.ci/run`` under ``taskset -c 0,1`` with other work on the machine, recorded in the README.
   * - 40
     - The supply-power figure leaves out the standard cells' own junction and internal wiring
       capacitance, which the kit's cell netlists do not carry.
     - minor
     - Stated beside the figure: a chip draws more.
     - Reading.
