Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and recomputed its budgets, and the plan was fixed where a case failed. A second
reading of the plan and the specification added DR10 to DR14; those were found by reading, and we
ran the shortest simulation that would show each where its part exists. No limit was eased.

A finding whose covering test does not exist yet keeps a row on ``signoff/pending`` until it does.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR1
     - Lock judged on the raw pi code never passes at 200 ppm: the code ramps 13 steps in 64 words
       against a two-step rule, and a plain difference reads the wrap as 127 steps.
     - blocks logic_bench, cdr_lock
     - Lock from the loop (votes over 64 words within a threshold, integral moving at most one
       step), code differences signed modulo 128.
     - Logic bench cases at 0 and +-200 ppm across the wrap. Not built yet (pending ``logic``).
   * - DR2
     - One-step bang-bang dither with a loop delay of 3 to 5 words, plus 5 MHz PJ peaking, takes
       the margin from 0.163 to about 0.08 UI.
     - blocks timing_margin_long, timing_margin_short
     - State D; proportional path of at most 1/(D+1) step a word through an accumulator;
       crossover at most 0.6 MHz; phase spread and residual PJ measured on the plant.
     - Logic bench phase spread and residual PJ, model bench, a fault adding a word of delay.
       Not built yet (pending ``logic``, ``model``, ``fault_cdr_delay``).
   * - DR3
     - Linear weights on near-sine quadrature phases leave 11 ps of INL.
     - eats the timing slack
     - 128 steps a period; unit weights predistorted and fitted to the measured phase.
     - ``make pi`` prints INL and DNL at every code (schematic). The linear-decode fault and the
       extracted run are not built yet (pending ``fault_pi_linear``, ``pi_layout``).
   * - DR4
     - Codes found on the pi output phase sample 100 ps or more late, because ckbuf and slicer
       delays come after it.
     - blocks prbs_long, model_agreement
     - Sampling phase taken from ck0 to the slicer's decision instant, with a data step swept
       against the clock through the loaded ckbuf.
     - The lane measures the decision instant that way and prints ``sample_offset_ui``. It reads
       0.133 UI at tt, 0.207 UI at ss_hot and 0.457 UI at ff_cold (schematic lane runs with the
       typical codes), so the 0.05 UI target is not met and stays listed
       (``lane_sample_offset``). The MM point of the boost-4 pulse leads the eye centre, and the
       typical pi code is used at every corner.
   * - DR5
     - A plant that maps the code straight to a phase drops or repeats two bits at every wrap.
     - blocks logic_bench frequency cases
     - Unwrapped sampling time moved one signed step per code step, same pipeline as the RTL.
     - Plant test over codes 126, 127, 0, 1 and back. Not built yet (pending ``model``).
   * - DR6
     - The operating point charges the 100 nF coupling capacitors to the first bit's level, so
       ones land near 0 V in a 0.2 us lane.
     - blocks the lane rows
     - Coupling capacitors explicit outside the fit; driver at zero difference through the
       operating point and 8 UI before the pattern.
     - Channel test (droop under 1 % over 7 UI, 0.03 % measured); the lane prints
       ``mean_diff_first_mv`` and ``mean_diff_last_mv`` (3.3 mV apart at tt, schematic).
   * - DR7
     - cal at the CTLE output hides the CTLE offset, and trims go stale after a boost or mode
       write.
     - eats the offset budget
     - cal ties the CTLE inputs to vcm behind the termination; trim covers CTLE and slicer
       together; seq recalibrates on any mode or boost write.
     - ``slicer`` bench (CTLE with cal asserted ahead of the data slicer, mismatch in both,
       20 samples). The boost 0 to 15 stale-trim run and the logic case are not built yet
       (pending ``slicer_stale_trim``, ``logic``).
   * - DR8
     - 300 UI cannot compare 254 bits once the first word, pipeline and flight time are counted.
     - blocks prbs_bits
     - 360 UI a lane; faults aimed at short benches, never at the lane.
     - The lane prints ``bits_simulated`` and ``bits_compared``; CI prints each bench's time.
   * - DR9
     - The power plan was over its stretch row (10.3 mW).
     - minor
     - 9.0 mW plan with ckbuf 1.3 mW, CTLE 3.5 mW, pi 2.2 mW.
     - The lane prints power per block and ``energy_pj_per_bit``.
   * - DR10
     - Calibration starts before the 100 nF coupling capacitors have charged, and the bad trim is
       kept.
     - wrong trims at power-up
     - seq waits for vcm to settle before it calibrates (timer sized from the start-up bench).
     - ``make startup`` prints the settling time (5.1 ms at tt, 5.8 ms at ss_hot). The seq rule
       is not built yet (pending ``seq_startup_wait``).
   * - DR11
     - pi code changes are never simulated on transistors; binary weights with quadrant selects
       can glitch the clock by half a UI or add an edge.
     - repeated errors with a frequency offset
     - Registered controls; one unit moves per code step and polarity is fixed by the pair, so
       it never switches under current.
     - ``rtl/pi_decode.sv`` is registered and moves one unit a step (checked on its Icarus table).
       The transistor bench over all 128 transitions with pin skew is not built yet (pending
       ``pi_code_step_bench``).
   * - DR12
     - Lock is declared on a dead link, or with dlev outside the data levels, because every vote
       is zero.
     - false lock
     - Also require a minimum number of transitions and both signs of e at d = +1 in each
       64-word window.
     - Logic cases for a silent input and a distant starting dlev. Not built yet (pending
       ``logic``).
   * - DR13
     - The logic needs a clock to reset, but a held divider or illegal pi controls stop it.
     - hang at power-up
     - Asynchronous reset to a legal pi code, released synchronously; the demux rstn comes from
       the external reset.
     - ``tests/test_rtl.py``: word_2to1 through a reset with clk250 stopped (no unknown output),
       and pi_decode's reset pattern equal to that of code 0. The lane drives the demux rstn from
       the bench's reset.
   * - DR14
     - No timing is agreed between the demux outputs and the routed logic, so hold can be missed
       by 0.6 ns at the fast corner.
     - corrupted words
     - The demux launches on the rising edge of clk250 and the logic captures on the falling edge;
       the measured clock-to-output delays become the flow's input delays.
     - ``make demux`` prints the minimum and maximum clock-to-output delay at a corner. The flow
       constraints are not built yet (pending ``flow``).
