Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and recomputed its budgets, and the plan was fixed where a case failed. A second
reading of the plan and the specification added DR10 to DR14; those were found by reading, and we
ran the shortest simulation that would show each where its part exists. The first lane and the
trained lane were read the same way (DR15 to DR30 and DR31 to DR52), each finding with a short
run or a reading of recorded figures. DR53 came from the logic run from its reset codes around a
plant built from transistor runs. No limit was eased.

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
     - Logic bench cases ``long_plus200ppm`` and ``long_minus200ppm``: a boost write at word
       3829 (+200 ppm) and 2231 (-200 ppm) starts a relock of 555 words that lands across the
       wrap, held over 17 more wraps with no checker error and the words equal to the bits sent
       (CI run of ec9b284). The first lock is not steered across the wrap. The short channel at +200 ppm
       locks only after one acquisition time-out (5056 words, pending ``cdr_short_ppm``).
   * - DR2
     - One-step bang-bang dither with a loop delay of 3 to 5 words, plus 5 MHz PJ peaking, takes
       the margin from 0.163 to about 0.08 UI.
     - blocks timing_margin_long, timing_margin_short
     - State D; proportional path of at most 1/(D+1) step a word through an accumulator;
       crossover at most 0.6 MHz; phase spread and residual PJ measured on the plant.
     - D = 6 words stated in ``rtl/cdr_mm.sv``, proportional step 1/8 a word. The logic bench
       prints the phase spread (3.0 steps peak to peak at 0 ppm, 4.3 at +-200 ppm, over the
       budget's 0.023 UI, pending ``cdr_phase_spread``) and the residual 5 MHz PJ (41 ps of
       40 ps). ``make cdr-delay-fault CORNER=ss_hot`` runs the model bench on a copy with one
       more word of delay in cdr_mm (``tests/faults/cdr_loop_delay.patch``): timing_margin_long
       moved from 0.2174 to 0.2074 UI, the phase spread from 29.1 to 30.8 ps peak to peak and the
       lock from 896 to 1024 words, and the trained delay code from 14 to 16 (model). The row
       stays met, so the patch is a recorded run and not a ``[[fault]]`` of the configuration.
   * - DR3
     - Linear weights on near-sine quadrature phases leave 11 ps of INL.
     - eats the timing slack
     - 128 steps a period; unit weights predistorted and fitted to the measured phase.
     - ``make pi`` prints INL and DNL at clk at every code (schematic, 8.6, 18.5 and 20.5 ps at
       tt, ss_hot and ff_cold, pending ``pi_inl``). The model-row fault and the extracted run are
       not built yet (pending ``fault_model_row``, ``pi_layout``).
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
     - ``tests/test_plant.py``: codes 126, 127, 0, 1 and back, the bit index advances exactly
       16 a word and the sampling time one measured step a code; the +-200 ppm logic cases.
   * - DR6
     - The operating point charges the 100 nF coupling capacitors to the first bit's level, so
       ones land near 0 V in a 0.2 us lane.
     - blocks the lane rows
     - Coupling capacitors explicit outside the fit; driver at zero difference through the
       operating point and 8 UI before the pattern.
     - Channel test (droop under 1 % over 7 UI, 0.03 % measured); the lane prints the mean
       slicer-input difference over each whole PRBS7 period (``mean_diff_period0_mv`` and
       ``mean_diff_period1_mv``, -1.2 and 2.5 mV at tt, schematic). The comparison with the
       model's value is DR29.
   * - DR7
     - cal at the CTLE output hides the CTLE offset, and trims go stale after a boost or mode
       write.
     - eats the offset budget
     - cal ties the CTLE inputs to vcm behind the termination; trim covers CTLE and slicer
       together; seq recalibrates on any mode or boost write.
     - ``slicer`` bench (CTLE with cal asserted ahead of the data slicer, mismatch in both,
       20 samples); logic bench case ``boost_write`` (recalibration with the CDR held, relock
       in 320 words). The boost 0 to 15 stale-trim run is not built yet (pending
       ``slicer_stale_trim``).
   * - DR8
     - 300 UI cannot compare 254 bits once the first word, pipeline and flight time are counted.
     - blocks prbs_bits
     - 322 UI a lane, from the flight time, a 28 UI latency allowance and the first word
       skipped; faults aimed at short benches, never at the lane.
     - The lane prints ``bits_simulated`` and ``bits_compared`` and fails when the words hold
       fewer than 254 bits; CI prints each bench's time and its own CPU total.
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
     - ``make startup`` prints the settling time (5.1 ms at tt, 5.8 ms at ss_hot); the WAIT
       register resets to 2^20 words (8.4 ms); logic bench case ``startup_wait``.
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
     - Logic bench cases ``silent_input`` and ``dlev_far``: no lock, and the acquisition
       time-out status.
   * - DR13
     - The logic needs a clock to reset, but a held divider or illegal pi controls stop it.
     - hang at power-up
     - Asynchronous reset to a legal pi code, released synchronously; the demux rstn comes from
       the external reset.
     - ``tests/test_rtl.py``: word_2to1 through a reset with clk250 stopped (no unknown output),
       and pi_decode's reset pattern equal to that of code 0; the logic bench's
       ``reset_clock_stopped`` case and row ``logic_reset`` for the whole logic top. The lane
       drives the demux rstn from the bench's reset.
   * - DR14
     - No timing is agreed between the demux outputs and the routed logic, so hold can be missed
       by 0.6 ns at the fast corner.
     - corrupted words
     - The demux launches on the rising edge of clk250 and the logic captures on the falling edge;
       the measured clock-to-output delays become the flow's input delays.
     - The ``demux`` bench prints the minimum and maximum clock-to-output delay at a corner
       (0.141 ns at ff_cold to 0.391 ns at ss_hot). The flow constraints are not built yet
       (pending ``flow``).

Review of the first lane
------------------------

The first lane was read as a review reads it (netlists, benches, measurement code and one whole CI
run), short block runs confirmed the circuit findings, and the changed plan was read again for
faults. Each finding below keeps its failing case and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR15
     - The MM lock point, where h1 crosses zero, leads the eye centre by 0.18, 0.19 and 0.07 UI at
       tt, ss_hot and ff_cold with boost 4, leaving about 0.03 UI of timing margin at tt.
     - blocks timing_margin_long and _short
     - The data slicers' mean sampling phase within 0.04 UI of the bathtub centre, by the boost
       of each mode, a fixed data-clock delay or a training step, weighed on the model.
     - Built: a 6-bit delay line (``circuits/ckdelay.sp``) clocks the data slicers and the demux,
       a copy of it at code 0 clocks the error slicers, ``LOCK_POINT`` holds a starting code per
       mode (12 long, 40 short), and a training step in seq moves the code onto the data slicers'
       own eye centre after each lock. The ``ckdelay`` bench gives the table at every code, the
       logic bench checks the trained phase against its plant's eye centre at 0 and +-200 ppm, the
       model bench prints the trained code, the lock point, the centre and the margin at its
       corner, and the lane prints ``sample_offset_ui``.
   * - DR16
     - The error slicer's threshold reached 273 mV at tt and 230 mV at ff_cold behind the real
       ckbuf, against data levels up to 417 mV and CTLE limiting near 590 mV.
     - blocks dlev_span
     - Static threshold from a second input pair, twice the signal pair, on a current DAC whose
       common mode follows a copy of the CTLE's output load.
     - ``dac`` bench rows ``dac_err_low`` and ``dac_err_top`` at every corner (1008, 1081 and
       785 mV at code 63 against 725 mV); ``dlev_span`` on the model bench.
   * - DR17
     - The DAC ranges followed the clock edge, and the slicer bench clocked the slicer harder
       than the lane (data trim 108 mV with the bench's driver, 62 mV behind the ckbuf).
     - undermines slicer_offset_trimmed
     - Static thresholds, and every slicer bench clocked through the real ckbuf with the lane's
       load.
     - ``slicer`` bench through the ckbuf, 20 samples at each corner; ``dac`` rows
       ``dac_trim_reach_neg``, ``dac_trim_reach_pos`` and ``dac_trim_step``.
   * - DR18
     - dlev was set from one held level as a straight line, so code 44 gave 114 mV where the line
       said 262 mV.
     - corrupts dlev_span and the codes
     - Both DACs tabulated at every code for each corner by clocked bisection at six codes with
       ref differences between them.
     - ``jeweleye/dac.py`` (tests in ``tests/test_dac.py``), called by ``jeweleye/extract.py``.
   * - DR19
     - The demux bench's slicer stand-ins switched 100 ps after clk, while the slowest error
       decision comes about 480 ps after clk at ss_hot; the lane never compared err bits.
     - corrupts the MM votes unseen
     - Real slicers and ckbuf in front of the demux bench, even bits retimed on a clock about
       260 ps after clkb, err bits compared in the lane.
     - ``demux`` bench rows ``demux_setup_spare`` (at least 100 ps at every corner) and
       ``demux_hold``, with the delay line at codes 0 and 63, and the lane row ``lane_err_bits``
       (``err_bit_mismatches`` 0). Timed to the phase flip-flops' earlier edge, the retimed even
       bits keep 73.5 and 63.3 ps at ss_hot (pending ``demux_setup_spare``).
   * - DR20
     - The interpolator's phase was read at its output with the ckbuf unloaded, and its weights
       were fitted at tt only.
     - eats the INL term
     - Phase read at clk with the lane's slicers and demux as load; weights fitted over the three
       corners (``benches/pi_fit.py``).
     - ``make pi`` prints ``inl_ps`` and ``dnl_ps`` at each corner. The weights were refitted
       for the low-Vt clock buffer and the delay lines. The schematic aim of 5 ps is not met
       (pending ``pi_inl``), and the drawn block's row comes with its layout.
   * - DR21
     - The lane cost 5.8 CPU s a bit.
     - CI over its time
     - KLU, ``xtrtol=7``, a 10 ps step limit, abstol 1e-10 and vntol 1e-5 (the 20 ps limit moved
       clk edges by 3 ps).
     - ``make lane-settings`` compares the clk, clk_d and clk_e edges and the decisions of a
       short lane under both settings (clk within 1.04 ps, clk_d and clk_e within 1.81 ps, all on
       the clock buffer's start-up edge, against 1 ps); the lane prints ``lane_seconds``,
       ``cpu_seconds_per_bit`` and ngspice's own counters (2.35, 2.19 and 2.31 CPU s a bit at
       tt, ss_hot and ff_cold in the CI run of 996912f, against 2.5, after ten settings tried and
       held stand-ins for the slicer DACs and delay lines); CI prints each bench's time.
   * - DR22
     - The lane printed stored tt values (flight time, decision delay, main cursor, dlev step) as
       measured at every corner.
     - figures not from the corner's simulation
     - The lane measures what it prints at its corner.
     - The lane bench runs the extraction's lane subset and the RTL's acquisition on its own
       corner's plant, takes the codes from it, measures its flight time in its own deck and
       prints ``flight_ps``, ``decision_delay_*_ps`` and ``code_*``. The code file and the
       typical search are gone.
   * - DR23
     - The co-simulation wrapper was generated by splitting ports by name, so a swapped control
       group passed.
     - a wrong lane could pass
     - Hand-written wrapper ``rtl/lane_logic.sv`` and one port table in the lane.
     - ``tests/test_rtl.py`` walks a one through every input and checks c0..c127 and the words.
   * - DR24
     - Measurement tests could not catch window or worst-case bugs.
     - a wrong figure could pass
     - Known-answer tests with unequal cases in both orders and inputs that must fail.
     - ``tests/test_lane.py`` and ``tests/test_measure.py``.
   * - DR25
     - A matched threshold pair cannot reach beyond the CTLE's swing.
     - blocks dlev_span
     - Threshold pair twice the width of the input pair, biased from a copy of the CTLE's output
       load.
     - As DR16.
   * - DR26
     - A weighted vote cannot move the lock point, because h-1 is zero where h1 crosses zero.
     - the planned fix would have failed
     - Levers weighed on the model instead (boost, data-clock delay, training step).
     - The model bench prints each lever's lock point and margin. The vote offset that
       ``LOCK_POINT`` first held is gone; the register now holds the data-clock delay codes.
   * - DR27
     - A decision instant searched at every code costs 52 CPU minutes a corner.
     - CI over its limit
     - clk edges at every code from one stepped transient, decision delay from one swept run.
     - ``jeweleye/pi_phase.py`` and ``jeweleye/extract.py``; the same stepped run gives the
       data-clock delay at every code, with only the demux cells on its clocks as load. The
       5 CPU minutes a corner are not met (1142 to 1277 CPU s in the CI run of f2494b7, pending
       ``model_cpu``).
   * - DR28
     - The CI budget did not close on 2 cores.
     - CI refused on a 2-core machine
     - A CPU table per bench, and the lane's model part only acquires.
     - CI prints each bench's time; the whole CI run on a clean clone of 996912f took 1964 s on 8
       cores (1312 s for the rows and 641 s for the three planted faults, the DAC slip rerunning
       the model bench at every corner), within the 35 minutes, and 11,245 CPU s, over the 9,500.
       A run of fe95982 with the same benches took 2308 s and 13,088 CPU s (pending
       ``ci_wall_time`` and ``ci_cpu_time``). Its run on 2 cores is not measured.
   * - DR29
     - A first-and-last window check cannot fail while the bits pass, since a start error decays
       alike in both windows.
     - eye and agreement rows rest on an unchecked start
     - Mean over whole PRBS7 periods against the model's value within 5 mV, driver at zero
       difference through the operating point.
     - The lane prints the mean over each whole period, the model's value from the extracted
       pulse and ``mean_diff_error_mv`` (project row ``mean_diff_error``, at most 5 mV), and
       ``pad_diff_at_start_mv``; ``tests/test_lane.py`` checks the driver's hold at zero.
   * - DR30
     - A 1010 clock pattern satisfies a lock rule that counts only votes and transitions.
     - false lock
     - Lock also needs informative samples (d[n-1] differs from d[n+1] at d[n] = +1) in each
       window.
     - Logic bench case ``clock_pattern``: no lock and the acquisition time-out status.
   * - DR31
     - The CDR's mean rate for a frozen phase came from a modulo-128 code difference over 256
       words, which reads only up to 64 steps (0.25 step a word), so training at +240 ppm ended
       with a wrong code and no failure bit.
     - a wrong code reported as good
     - The rate is a signed sum of the steps applied over 256 words, in a 26-bit register that
       cannot wrap at any rate the integral allows.
     - Logic bench cases ``train_long_plus250ppm`` and ``train_long_minus250ppm``, with the
       centring measured at the sent symbol. The trained data slicers sit -3.9 ps and -3.0 ps
       from the eye centre against 7.9. The -250 ppm case had read 10.6 ps because the bench
       wrapped the phase at the receiver's UI after 100 slipped cycles. The same correction
       showed ``train_long_minus200ppm`` 8.6 ps from the centre, because the integral had not
       settled when the scans ran. seq now runs the CDR 2048 words with the acquisition's
       integral step before the first scan, and the case trains to -1.7 ps.
   * - DR32
     - Beyond +-250 ppm the loop never locked, and at -300 ppm it settled on a rate of the wrong
       sign, because the integral was limited at 0.25 step a word.
     - no guard band over the 200 ppm design point
     - The integral's limit is 0.5 step a word (490 ppm). The time-outs restart the integral at
       -0.2, +0.2 and 0 step a word, which with the proportional path's 0.125 covers 317 ppm.
     - Logic bench cases ``long_plus300ppm`` and ``long_minus300ppm`` (training off). They lock in
       4864 and 1856 words and hold over three pi wraps with no checker error, and their words
       equal the bits sent. With restarts at +-0.15, ``train_long_minus250ppm`` never locked once
       the plant's offset sign was corrected (DR39).
   * - DR33
     - Delay training needed true-polarity PRBS7, and a failed retrain discarded the trained code.
     - the lane de-centres itself on live traffic
     - The checker locks to either polarity. A scan starts only when the checker is clean at
       offset 0, otherwise the training is skipped with the code in use and STATUS bit 11 set. A
       failed training keeps the code in use.
     - Logic bench cases ``prbs15_while_tracking``, ``inverted_prbs7`` and
       ``mode_write_under_prbs15``; ``tests/test_rtl.py`` checks the checker's lock on both
       polarities and its refusal of PRBS15.
   * - DR34
     - Lock and the acquisition time-out could fire in one word, and a slipping lock was never
       dropped, because TRACK's drift limit equalled its integral step times the window.
     - a lane that reports lock while it slips
     - The time-out yields to a window that declares lock in its word. TRACK judges the net of
       words steered early and late (within +-32 of 64), and a passing window takes back one
       failure rather than clearing the count.
     - Logic bench cases ``lock_on_timeout_word`` (time-out set to the lock word, lock at the
       same word, no time-out status, words equal the bits sent) and ``forced_slip`` (a +300 ppm
       step of the sender's rate while tracking drops lock after 767 words).
   * - DR35
     - rx_logic had no data output, so the synthesised IP delivered no word.
     - the IP does not do its job
     - rx_logic outputs the 16-bit word beside the word clock.
     - The reset test lists the word among the outputs checked for unknowns, and every case
       judged error-free compares the words with the bits the plant sent.
   * - DR36
     - Freeze took precedence over hold, so with ENABLE bit 1 cleared during training the frozen
       phase kept moving.
     - a register write corrupts training
     - A hold wins over the freeze, and training stops with the code in use when the CDR is
       disabled.
     - Logic bench case ``cdr_disabled_in_training`` at +200 ppm: no pi code move while disabled,
       training left, one delay code from the write on, STATUS bit 11 set.
   * - DR37
     - The pi's INL entered the bathtub unmirrored, while the CDR spread entered mirrored, so one
       quadrant 18 ps late moved the centre 3.72 ps the wrong way.
     - margin rows optimistic by up to 0.015 UI
     - INL lines, being offsets of the sampling instant, enter the edge distribution mirrored.
     - ``tests/test_model.py::test_inl_enters_the_edge_mirrored``: codes 0 to 31 18 ps late put
       the centre at -3.72 ps. It failed with the INL unmirrored (the change applied once and
       reverted).
   * - DR38
     - Margin tests passed with a factor of 2 or 0.5 on DCD or residual PJ, the error slicers'
       DCD in place of the data slicers', or a lock code found without the delay code.
     - wrong margins can pass
     - Pinned answers.
     - ``tests/test_model.py``: 40 ps of DCD with 10 ps RJ, centred, gives 160.63 ps; 40 ps pp of
       residual PJ gives 162.83 ps (a quadrature of the same tail gives 162.829 ps); odd delay
       table 40 ps behind the even one gives 160.63 ps; clkb late only near the code that holds
       the data slicers at delay code 40 gives 160.63 ps. Each of the six slips named in the
       finding was applied to ``jeweleye/model.py`` once, and reverted, and made at least one of
       these tests fail.
   * - DR39
     - The calibration offset has opposite signs in the extraction and in the plant, so a +10 mV
       reading trims the plant to code 28 and the transistor slicer to code 36.
     - trims off by the CTLE offset twice over
     - One convention, the offset taken as a signal at the slicer input.
     - The plant's data threshold is the trim DAC's less the cal offset.
       ``tests/test_plant.py::test_cal_reading_trims_to_the_transistor_slicers_side``: seq's
       search on the plant trims +11 mV to code 36 and -11 mV to code 27 at 2.5 mV a code; with
       the old sign both fail.
   * - DR40
     - The slicers' output latch pulls q up only through its keeper, so a 0 decision arrives 85 to
       90 ps after a 1.
     - sets the demux's setup spare
     - Push-pull output latch.
     - Not built (pending ``slicer_latch``).
   * - DR41
     - The demux bench places its slow decisions 1 and 4 mV from 0 V, not from each slicer's
       threshold, and fails nothing on an untoggled decision.
     - the setup row does not cover what it says
     - Each slicer's threshold bisected in the bench, slow decisions at +-0.03, +-0.1 and +-1 mV
       from it, every decision checked, late or wrong ones a project row.
     - Not built (pending ``demux_slow_decisions``). The bench's CPU was cut first (285, 247 and
       286 CPU s a corner), and its near-threshold spares do not repeat to 1 ps between decks
       that differ only in their time steps (pending ``demux_repeatability``). A rebuilt bench
       with each slicer's thresholds bisected in its pattern gave 66.2 ps of setup to spare and
       -51.5 ps of hold at ss_hot and wrong decisions within 0.1 mV of threshold at every corner,
       and is not kept until those are traced (Design failures).
   * - DR42
     - The DAC tables are read before the threshold refs settle (tau 3 to 9 ns).
     - dac rows, trims and model tables off by up to about 7 mV
     - Tables read after 5 tau or from the periodic state, carries bisected.
     - Built. Every bisection runs in one transient after a 45 ns settle, waits for the refs after
       each code change and reads the second decision after each step. The data DAC is bisected
       on both sides of its carries into codes 16, 32 and 48. Read early, the thresholds lay up to
       57 mV (error DAC, code 56) and 31 mV (data DAC, code 0) from the settled ones, which the
       dac bench prints side by side. Every dac row stays met at tt, ss_hot and ff_cold (dac
       bench, schematic; largest trim step 6.21 mV at ss_hot, 5.07 before).
   * - DR43
     - The data-clock delay meets its step and range rows by hundredths, with no wire loads on its
       internal nets and no supply term.
     - rows that any parasitic breaks, an unbudgeted jitter term
     - Re-weighted or segmented upper bits, wire loads, a +-5 % supply step in the ckdelay bench
       and the term in the model.
     - Not built (pending ``ckdelay_margin`` and ``ckdelay_supply``). The delay run now times
       every code in one divider state of the demux, which took 0.8 ps of the divider's pattern
       out of the steps (largest step 6.76 ps at ss_hot in a scratch run, 7.99 ps before).
   * - DR44
     - Energy per bit is 5.11 pJ at ff_cold, and the error clock's copy of the delay line draws
       0.72 to 0.83 mW only to cancel the line's code-0 delay.
     - stretch row missed at ff_cold
     - A shorter code-0 delay and a cheaper copy.
     - Not built (pending ``energy_ff_cold``).
   * - DR45
     - The slicer mismatch bench clocks both slicers on one edge, where the lane's data clock
       trails the error clock by 38 to 170 ps inside the error slicer's kickback.
     - the trimmed-offset row is not judged under lane conditions
     - Bench clocked as the lane, or calibration after training.
     - Not built (pending ``slicer_bench_timing``).
   * - DR46
     - CI does not fit a 2-core machine.
     - nothing lands on such a machine
     - CPU budget per bench, and CI prints its CPU total.
     - ``.ci/run`` prints the user and system CPU of everything it starts, and its wall time,
       each against its budget. The figures of the last run are in the README and, while over
       budget, in pending ``ci_cpu_time``.
   * - DR47
     - The training trace shows pi offsets of -1 as code 127 and leaves out the delay code.
     - the plot cannot be read
     - Signed offset, delay code, dlev and state against words.
     - ``doc/plot_model.py`` draws the pi code unwrapped over its wrap as steps from the first
       word, the data-clock delay code, dlev of both phases and the state against words, from
       the model bench's trace, which now keeps the delay code (``doc/training_tt.png``).
   * - DR48
     - A host moving from PRBS7 to traffic would drop lock and rescan live data if checker errors
       dropped lock.
     - every start of traffic toggles lock
     - The checker's errors never drop lock, and a scan needs the checker clean at offset 0.
     - Logic bench case ``prbs15_while_tracking``: lock held, no scan, the words equal the bits
       sent across the switch.
   * - DR49
     - Keeping a failed training's code across a MODE or BOOST write would keep the other mode's
       delay.
     - binding margin rows on the untrained case
     - A MODE or BOOST write clears the trained code, so the new mode's LOCK_POINT code is used
       for the relock.
     - Logic bench case ``mode_write_under_prbs15``: trained short (code 14), then MODE long under
       PRBS15, the relock holds code 12 with STATUS bit 11 set.
   * - DR50
     - The plan said the lane's model part ran only the acquisition, which would leave the
       transistor lane at LOCK_POINT's code.
     - the trained code unproved on transistors
     - The lane's model part runs the acquisition and the delay training, as built.
     - The lane prints ``code_delay`` (the trained code) and ``sample_offset_ui``.
   * - DR51
     - A 300 CPU s model part cannot hold its runs.
     - the CPU table would not close
     - Model part 450 CPU s with the decision sweep cut, layout fault aimed at LVS, 9,500 CPU s
       in all now and 11,500 at release.
     - The model part now runs an INL run and a delay run in place of the stepped run, and a
       narrower decision sweep. The delay run holds the slicers' DACs and the code-0 copy's bank
       still as stand-ins, the pulse decks leave out the slicers' output latches, the sweep leaves
       out the delay lines' bank capacitors, and the closed loops run in one Verilator simulator.
       It stays over 450 CPU s a corner (709, 678 and 742 CPU s in the model bench of the CI run of
       e60f945, pending ``model_cpu``), in part because the DAC tables are now read settled.
   * - DR52
     - A checker that locks to either polarity hides a swapped pair.
     - the only on-chip sign of a swapped pair lost
     - STATUS bit 13 shows the polarity, and POLARITY bit 0 inverts the received word.
     - Logic bench case ``inverted_prbs7``: training centres within 0.2 ps, bit 13 set, the words
       equal the inverted bits sent before the write and the true PRBS7 after it.
   * - DR53
     - The short mode from reset (boost 0, delay code 40) never locks, its MM point lying after
       the eye centre.
     - no short mode from reset
     - BOOST resets the short mode to code 1.
     - Model bench rows ``short_reset_*`` and ``mode_write_short_*``, every corner.
   * - DR54
     - No document gave iref's current or the clocks behind the pi INL, which holds for one
       swing only.
     - figures not repeatable
     - The README gives 100 uA into iref and the 0.9 to 1.5 V clocks.
     - Documents only; no run.
