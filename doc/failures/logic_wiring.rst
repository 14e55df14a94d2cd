Logic simulated without its wiring
==================================

The transistor netlist of the logic had no wire load, and the 16 DAC lines between the logic and
the drivers had no estimate, although the thinnest margins (capture 0.264 ns at ff_1v98_85C, DONE
after DATA 0.82 ns at ff_1v98_85C and 0.85 ns at ss_1v62_m20C) are taken on that netlist.

Cause. The flow bench routed the logic and extracted its wiring with OpenRCX for its own timing
reports, but nothing fed the extraction back, and the generator wrote cells alone.

Fix. ``make logic`` now places and routes the synthesised netlist with the stock flow (the flow
bench's configuration, every cell kept), writes the extracted wiring as SPEF, and the generator
writes each net's lumped capacitance as a capacitor to VSS. A net of the netlist with no SPEF
entry, a SPEF net that the netlist lacks, or an unreadable SPEF stops the build. The synthesised
Verilog keeps Yosys's internal names (``write_verilog -norename``), so that the SPEF names the nets
as the gate netlist does. The largest loads are the capture clock (14.8 fF), the sequencer clear
(14.4 fF), ``fin`` (15.1 fF) and OUTP inside the logic (9.8 fF). The top level adds the DAC lines
(2.1 to 12.2 fF from the floorplan) and revised estimates on SETTLE_START, SETTLE_END and CLKC.
The flow bench still routes on its own, because sign-off's benches share no results. The flow
adds about 45 s on two cores to ``make logic``, 67 s of CPU (user plus system, ``/usr/bin/time
make logic``), and the planted fault on the logic pays it once more.

The margins of the converter bench moved as follows (schematic, nominal devices,
``VETSAR_JOBS=2 signoff sim signoff/vetsar.toml converter --corner C``). Before is the design
of commit cfc66a2 (the README's idle CI run, reproduced exactly at ss_1v62_m20C). Wired is this change's
wiring alone, and final adds the delay cells of the note on standby at the slow corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Wired
     - Final
   * - capture margin (ns)
     - tt / ss / ff
     - 0.375 / 0.662 / 0.264
     - 0.463 / 0.833 / 0.326
     - 0.453 / 0.812 / 0.324
   * - setup margin (ns)
     - tt / ss / ff
     - 0.527 / 0.289 / 0.439
     - 0.573 / 0.353 / 0.480
     - 0.541 / 0.621 / 0.469
   * - settle margin (%)
     - tt / ss / ff
     - 85.9 / 68.1 / 43.9
     - 75.6 / 54.2 / 44.5
     - 74.2 / 51.1 / 43.2
   * - DONE after DATA (ns)
     - tt / ss / ff
     - 1.13 / 0.85 / 0.82
     - 1.16 / 0.91 / 0.85
     - 1.18 / 1.90 / 0.89
   * - conversion (ns)
     - tt / ss / ff
     - 62.2 / 101.5 / 48.2
     - 63.9 / 104.3 / 49.5
     - 63.2 / 107.3 / 49.2

Every margin row holds at every corner, and the codes are unchanged. Three moved by more than a
fifth:

- The capture margin grew by 21 to 23 % at every corner. It runs from the capture clock to the
  fall of CLKC, and the wiring loads the phase flop, the CLKC gate and CLKC itself more than the
  capture clock's own edge.
- The settle margin at ss fell from 68.1 % to 54.2 % with the wiring and to 51.1 % with the slower
  capture delay cell. The new loads on the settling path are the DAC line estimates on the
  drivers' inputs, which the DAC-ready replica does not carry; the two were not separated by a
  run. The share also falls when the capture delay grows, because the margin is counted from
  the fall of READY_N and the delay cell lengthens the time it is divided by.
- The setup margin and DONE after DATA at ss more than doubled with the delay cells, which are
  slower at ss than the dlygate4sd3_1, whose ss model runs fast through the same leaking bin
  (see the note on standby at the slow corner).

The power bench at tt_1v80_27C gives 60.5 uW against 56.6 uW before, from the wiring and the new
delay cells together.

At the eight crossings (``make crossings`` at commit ab0ab93, with the wider sampling switch as
well, ``doc/crossings.md``) every margin row holds. The tightest are capture 0.305 ns and DONE
after DATA 0.82 ns at ff, 1.98 V, -20 C, setup 0.390 ns at ss, 1.98 V, -20 C, and settling 42.1 %
at ff, 1.98 V, 85 C. Against the crossings of commit ce5035e, setup at ss, 1.98 V, -20 C grew from
0.234 ns and DONE after DATA there from 0.58 ns, for the reason given above for ss.
