Design review
=============

The plan was reviewed before any design work by hand analysis of concrete cases (headroom,
range, stability and start-up at the worst corner; the logic's sequences; the CPU time of the
longest run). Each finding below was worked through with the plan's own numbers; the
architecture carries its fix. A second reading of the plan and the specification added
cases S1 to S3, a review of the first circuit R14 to R23, a review after the model, the
logic and the drawn core R24 to R42, and a fault of bench tz R43. The last column names the
bench and row of ``signoff/azumo.toml`` that covers each case, or the pending row where that
test comes later.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The loop's start by ``.ic`` of 20 V on Cm drives 27.8 uA of DC through Rm and Lm: 97x the
       target current instead of a tenth.
     - blocker
     - Normal operating point, then a 100 ps, 2.65 uA current pulse across Cm at t = 0
       (``bench/resonator.spice``).
     - bench ``kick``, row ``kick_current`` (28.7 nA +- 5%); ``loop`` prints ``im1_na``.
   * - R2
     - Lm and Cm typed rounded put f0 68 ppm high.
     - serious
     - Lm and Cm are ``.param`` expressions of f0, Q and Rm.
     - bench ``res``, row ``res_f0`` (+- 5 ppm).
   * - R3
     - A follower conducting only at the crest sits below its DC replica; the trip falls at
       253-324 mV, above the frozen maximum.
     - blocker
     - Both followers in weak inversion at equal W/L, replica at about 6x the sink current;
       hold node discharged while en is low. The cell refines the ratio to 4.5x with the gate
       at 7/9 of vref, where the residue of the crest deficit stops moving with temperature
       (6x left 13 mV of drift over the corners).
     - bench ``trip``, rows ``trip_sine`` (192 mV +- 3% since R19 and the folded output
       stage, all corners) and ``trip_mismatch`` (10 samples at every corner).
   * - R4
     - Comparator offset of 2.5 mV sigma is 5.2% of amplitude at 3 sigma.
     - serious
     - sigma(offset) <= 1.7 mV; each follower WL >= 30 um2.
     - bench ``cal`` (bench ``cmpoff``'s deck in each run), row ``cmp_offset`` (sigma over 10
       mismatch samples at every corner, 1.0 mV since R19); bench ``trip``, row
       ``trip_mismatch`` (every sample); bench ``cal``, rows ``frozen`` and ``lock`` with each
       sample's detector and comparator.
   * - R5
     - A binary degeneration array steps 12-40% a code.
     - serious
     - 15 thermometer lines; 15 segments for equal ratio steps of 1/gm + Rs, in the main and
       the replica arrays.
     - bench ``tz``, rows ``code_step`` (<= 0.8 dB) and ``code_monotonic``.
   * - R6
     - No soft limit; the clip moves 240 mV over the supply range.
     - blocker
     - One soft limit at a level set by a current and a resistor ratio; the cascode gate
       referred to vdd through an RL replica.
     - bench ``ltz``, row ``sat_drive`` (245 +- 15 mV at every corner).
   * - R7
     - The output stack has 40 mV spare at 1.2 V and none at 1.08 V.
     - serious
     - RL about 1 kohm with a PMOS source carrying part of the DC; >= 100 mV beyond Vdsat.
     - bench ``vdsat``, row ``headroom``.
   * - R8
     - A PMOS pseudo-resistor at VSG = 0 is 4 Gohm: the main gate can't follow the replica.
     - blocker
     - Gate-biased pseudo-resistor of about 1 Mohm; a kit switch precharges the gate while en
       is low.
     - bench ``step``, row ``code_step_current`` (3%); bench ``start``, row ``gate_track``
       (5 mV).
   * - R9
     - The frequency is pulled while the oscillation grows: 176 degrees gives -344 ppm.
     - serious
     - Code-15 phase 188-198 degrees and the code-15 transimpedance within 2.6 dB over corners.
     - bench ``loop``, row ``loop_freq``; bench ``tz``, rows ``phase_min``/``phase_max``.
   * - R10
     - A restart after en low takes the old peak for the new amplitude.
     - serious
     - Hold node discharged while en is low; 512 clocks of blanking; 16 consecutive samples
       above; increments saturate at 15.
     - bench ``logic`` (cases en_pulse_long, en_pulse_short, supply_kick, supply_kick_long),
       row ``logic_bench``.
   * - R11
     - SETTLE can wait forever near the threshold.
     - serious
     - Step down only on 16 of 16 above; lock on 8 of 16; a failed SETTLE raises the code.
     - bench ``logic`` (cases at_threshold, sag_in_settle), row ``logic_bench``; bench ``cal``
       (seeded comparator noise), rows ``frozen`` and ``lock``.
   * - R12
     - en does nothing while the clock is stopped.
     - serious
     - en low asserts the asynchronous reset with rst_n; release is synchronous.
     - bench ``logic`` (case stopped_clock and the Icarus reset test), rows ``logic_bench``
       and ``logic_reset``.
   * - R13
     - The TIA's transimpedance is 0.3 dB short at A = 18.
     - minor
     - Open-loop gain >= 30, and the j w Rf Cin term kept in the budget.
     - bench ``tz``, row ``tz_full``.
   * - S1
     - One constant-gm bias sets the output stage's current, so its limiting level I*RL
       follows absolute temperature (190 mV at -40 C, 292 mV at 85 C); cold, code 15 can't
       reach the trip and the logic never leaves WAIT.
     - blocker
     - The output stage's current comes from vbn, a current whose product with an rppd
       resistance is flat over temperature and supply; the first two stages keep the
       constant-gm bias.
     - bench ``ltz``, row ``sat_drive`` at every corner.
   * - S2
     - The trip is bisected with a sine, but at lock the detector sees the limited, lopsided
       wave of the output stage; the model's describing function joined to a sine trip can
       pass while the real trip sits 35 mV higher.
     - serious
     - Bisect the trip with azumo_amp driven into limiting, feeding the transistor detector,
       and record the fundamental at D as the trip; the cal bench takes that trip.
     - bench ``cal``, row ``trip_limited`` (184-216 mV, every mismatch sample): the output
       stage's own limited wave on the transistor detector, less the comparator's offset. The
       chain's wave on the detector is bench ``triplim`` (``make cross``, not in CI).
   * - S3
     - The highest allowed trip (216 mV) can lie above the lowest settled code-15 amplitude:
       saturated drive is the limit for very large x, not the amplitude at x = 1.7.
     - serious
     - Budget the least settled code-15 amplitude at least 3% above the highest trip; the
       cal bench prints that margin at the 3-sigma trip.
     - bench ``ltz``, row ``settle_margin`` (>= 223 mV); bench ``cal`` prints ``margin_mv``,
       the settled code-15 amplitude less the sample's trip and three noise sigmas.
   * - R14
     - The output stage limits one-sided: at the settled point D swings +123 / -301 mV about a
       mean 73 mV above rest, the fundamental folds over past 0.15 uA, and the positive-peak
       detector never trips.
     - blocker
     - Matched soft catches on both excursions of the stage current, each set by vbn's
       current times rppd, with the cut-off room beyond them; a pseudo-resistor whose gate
       follows the midpoint of its terminals; a slow servo that holds the mean of D.
     - bench ``ltz``, rows ``mean_shift``, ``no_fold_over``, ``settle_margin``; bench
       ``cal``, row ``trip_limited``.
   * - R15
     - The replica loop of the output stage has no stability row, and its gain moves with the
       switched replica array.
     - serious
     - A double-injection probe at the replica OTA's input, at codes 0 and 15.
     - bench ``stab``, row ``pm_rep``.
   * - R16
     - The mid stage's stability was judged with a 0.3 pF stand-in load, while the output
       stage's input is an 8 pF coupling cap into its gate and pseudo-resistor.
     - serious
     - The stab bench loads the mid with azumo_out itself (its own bias and kit-buffered gain
       lines) at codes 0 and 15, each with its own probe.
     - bench ``stab``, row ``pm_mid`` (the worse of the two codes, every corner).
   * - R17
     - With a tanh limit, a crossing at x = 1.25 leaves a 24% step to the code below, and
       A(15) at x(15) = 1.7 clears the highest trip by 2%.
     - blocker
     - Calibration must cross the trip at x >= 1.4 with a step <= 12%, and x(15) >= 1.9, so
       Tz(15) within 122.5-128 dBohm at every corner.
     - bench ``cal`` (the model at every mismatch sample), rows ``cross_x``, ``cross_step``
       (transistor legs: bench ``cross``, ``make cross``, not in CI); bench ``tz``, row
       ``tz_margin``.
   * - R18
     - A two-slope limit never saturates: at x = 2.14 its crest passes the cut-off room.
     - serious
     - The limit has a ceiling: crest <= 0.24 V at any drive.
     - bench ``ltz``, row ``crest``.
   * - R19
     - On the limited wave the crest moves 0.4-0.7 times as much as the fundamental, so
       offsets at the comparator's input count 1.5-2.4 times more.
     - serious
     - Sine trip re-centred where the chain's limited wave trips at 200 mV, 189 mV (+-3%),
       followers of 64 um2, comparator pair of 96 um2 with its gates sampled so that its
       kickback stays off the hold nodes. The folded output stage's flatter wave trips near
       its sine value, so the divider's gap went from 178 to 181 mV and the sine trip to
       192 mV (+-3%).
     - bench ``trip``, rows ``trip_sine`` and ``trip_mismatch`` (186.2-197.8 mV, every
       corner); bench ``cal``, rows ``trip_limited`` and ``cmp_offset`` (sigma <= 1.0 mV,
       every corner).
   * - R20
     - Read as a PMOS source at D, the plan's source beside RL leaves saturation on the crest
       and pulls the crest down by up to 46 mV.
     - serious as read; not in the circuit
     - The source feeds the cascode's source node x, never D, as the first circuit already
       did.
     - bench ``vdsat``, row ``headroom``; bench ``ltz``, row ``crest``.
   * - R21
     - Near the crossing the tanh envelope relaxes in 30-80 us at x = 1.14-1.25, so the logic
       can step one code too far and climb back through two SETTLEs.
     - minor
     - The crossing sits at x >= 1.4, where relaxation takes <= 20 us; the overshoot stays a
       sequence that the logic bench expects.
     - bench ``cross``, row ``cross_x``; bench ``logic`` (case overshoot), row
       ``logic_bench``; the ``lock`` row is pending.
   * - R22
     - The code-step check assumed a 1 us gate time constant, where 1 Mohm with 8.6 pF is
       8.6 us and leaves 3% of a step after 10 us.
     - minor; not in the circuit
     - The pseudo-resistor is about 0.25 Mohm (2 us against the coupling cap); R*C <= 3 us.
     - bench ``step``, row ``code_step_current`` (+-3% after 10 us).
   * - R23
     - The worst transimpedance, phase and code step lie between the corners' supply and
       temperature ends (fast at 1.08 V and 85 C gives the lowest Tz(15)).
     - serious
     - The budget holds at both supply ends and both temperature ends of each corner.
     - bench ``tz`` with ``at``, rows ``tz_full_ends``, ``tz_low_ends``, ``phase_min_ends``,
       ``phase_max_ends``, ``code_step_ends``.
   * - R24
     - Tz(15) spans 120.6-129.4 dBohm over the twelve ends against 122.5-128: the mid's T
       network works above its zero, so its gain follows R*C (+1.72 / -1.87 dB with rppd), the
       catches' rest current grows sixfold hot (0.6 to 1.6 dB), the supply moves the output
       stage +-0.45 dB; at fast_hot 6 of 10 model samples never lock.
     - blocker
     - The output stage folded (below, R25) with its PMOS source's current rising about as T,
       so gm*RL holds over temperature (+0.29 / -0.49 dB), and the catches' rest loss 0.30 dB
       at tt. Two redesigns of the mid were built and not kept (doc/notes.md): its passive
       share stays, and Tz(15) spans 122.45-128.77 dBohm over the ends.
     - bench ``tz`` at the corners and ends, rows ``tz_margin``, ``tz_full_ends``,
       ``tz_low_ends``, ``code_step``, ``code_step_ends``; bench ``cal``, rows ``frozen`` and
       ``lock`` at every sample.
   * - R25
     - The built limit grows as x^0.58 near the trip, so x(15) = 1.9 settles near 200 mV, not
       223 mV.
     - serious
     - A folded cascode: RL's current is I_F less the cascode's, bounded to [0, I_F], so the
       ceiling is +-I_F/2*RL about the rest, with the catches as the soft knee below it.
     - bench ``ltz``, rows ``settle_margin``, ``sat_drive``, ``crest``; bench ``cal``, row
       ``cal_margin`` (>= 10 mV at every sample).
   * - R26
     - Each model sample was a patchwork of output-stage copies, each its own mismatch draw:
       code steps of 0.19-1.14 dB against 0.64-0.76 dB on one copy; the limit fit landed on its
       grid's edge.
     - serious
     - One chain a sample, stepped through the codes and drives with ``alter``; later runs of
       the same netlist repeat the code-15 AC point and void the sample if it moved; the fit
       prints its residual, and a fit or bisection that ends on its grid's edge fails.
     - bench ``cal`` (``fit_residual_db``); ``tests/test_blocks.py``.
   * - R27
     - A calibration that never locks still printed a frozen amplitude.
     - serious
     - The frozen amplitude is read only once lock has risen and held over the window.
     - ``tests/test_measure.py`` (a record that never locks, one whose lock falls).
   * - R28
     - The model's trip sat 5.7 mV above the transistors': the output stage's wave alone through
       300 ohm, harmonics scaled from the leg nearest 200 mV, the comparator's input pair as a
       stand-in load.
     - serious
     - The trip leg is the chain itself at the crossing code, driven to a 200 mV fundamental;
       its wave drives the detector with the clocked comparator in the secant runs.
     - bench ``cal``, row ``trip_limited``; doc/calrun.md.
   * - R29
     - With its wiring resistance the drawn core reads 118.6 dBohm and 168.3 deg at code 15 and
       collapses at code 0.
     - blocker for silicon
     - The redrawn output stage puts its switches beside the input device with a Metal2 strap
       on the code-15 path (0.7-1.2 dB under the capacitance-only figures at code 15).
     - pending ``rc_extraction`` (the drawn core's next redraw).
   * - R30
     - The replicas and the catch pairs are not drawn to match; the servo pair has no dummies.
     - serious
     - Matching by construction in the layout's redraw.
     - pending ``layout_matching``.
   * - R31
     - Capacitor bottom plates sit on gates (the 8 pF coupler on gm, the catch couplers, the
       mid's Cc).
     - minor
     - The output stage's couplers (8 pF input, catch couplers, pseudo-resistor gate caps)
       have their bottom plates on the driving side; the mid's Cc does not yet.
     - bench ``amp``, row ``amp_tz_full``; pending ``mid_cc_plate``.
   * - R32
     - CI took 154-252 CPU-minutes on this machine, up to 126 minutes on two cores.
     - serious
     - CI <= 170 CPU-minutes, the median of two clean-clone runs, each bench's CPU time listed
       (``scripts/cputime.py`` in ``.ci/run``).
     - ``.ci/run``'s CPU lines; pending ``ci_budget`` while it misses.
   * - R33
     - Small holes in the logic's checks (the flow's warning filter, the timer's width, the
       reset test's sampling, a missing sentence in the logic's document).
     - minor
     - The next change to the logic.
     - pending ``rtl_timer_width``.
   * - R34
     - Two netlists of one drawn core, and a fold test that cannot fail.
     - minor
     - The next change to the extraction.
     - pending ``one_folded_netlist``.
   * - R35
     - The limit's level (vbn's I*R) and the trip (a ratio of vref) came from different
       references; I*R moved -5.6% at fast, 1.08 V, 85 C.
     - serious
     - vbn's current is vref/8 over a 38-square rppd, forced by an OTA and copied by a
       cascoded mirror: I*R within -0.08 / +0.07% at every corner, end and crossing.
     - bench ``biasflat``, rows ``bias_flat`` and ``bias_flat_ends`` (+-1%); bench
       ``biasstab``, row ``pm_bias``.
   * - R36
     - One lead section at w*tau = 0.4 moves the gain 0.26 dB over the passive corners; the
       27 deg of lead that the T network gave needs two or three.
     - serious
     - Tried: the mid's gain by resistor ratios with two zeros above f0 (phase 155-164 deg),
       and a zero across Rin with a follower (phase 186-191 deg, 104 uA more); neither kept
       (doc/notes.md).
     - bench ``tz`` at the ends; bench ``stab``, row ``pm_mid``.
   * - R37
     - Raising the built limit's level breaks sat_drive and crest further.
     - serious
     - No raise; a hardened tanh-like limit with a ceiling (R25).
     - bench ``ltz``, rows ``sat_drive``, ``crest``, ``settle_margin``.
   * - R38
     - A flat rest current and a flat onset cannot both hold in weak inversion.
     - serious
     - The catches' onsets stay a flat current times rppd; their rest loss is 0.30 dB at tt
       and the output stage's temperature share +0.29 / -0.49 dB.
     - bench ``tz`` at the temperature ends.
   * - R39
     - 150 CPU-minutes was below what the kept benches cost.
     - serious
     - The budget set at 170 CPU-minutes, each bench from its measured CPU time.
     - ``.ci/run``; pending ``ci_budget``.
   * - R40
     - The wiring rule did not name the path that fails: the switches sit at the far end of the
       row from the input device.
     - serious
     - The code-15 path's wiring <= 3 ohm, each segment's <= 5% of it, in the layout's redraw.
     - pending ``rc_extraction``.
   * - R41
     - The 12 dB top of the range assumed equal steps; the built largest step is 1.026 times
       the mean.
     - minor
     - The array 1.15 times the first cut's lengths, for Tz(0) at slow_cold; the largest
       step is 0.82 dB at fast_hot (listed).
     - bench ``tz``, rows ``code_step``, ``code_step_ends``.
   * - R42
     - The plan's relaxation time near the crossing was short (24.5-33.5 us measured).
     - minor
     - The plan's figure corrected; 256 us is still over seven time constants.
     - bench ``cal``, row ``lock``; doc/calrun.md.
   * - R43
     - Bench tz drove sixteen chains on one bias; one chain alone reads Tz(0) 116.03 dBohm
       at slow_cold.
     - serious
     - One chain a code; the code-0 end segment 1.25 times the first cut's.
     - bench ``tz``, row ``tz_low``.
