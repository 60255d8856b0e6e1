Design review
=============

The plan was reviewed before any design work by hand analysis of concrete cases (headroom,
range, stability and start-up at the worst corner; the logic's sequences; the CPU time of the
longest run). Each finding below was worked through with the plan's own numbers; the
architecture carries its fix. A second reading of the plan and the specification added
cases S1 to S3, and a review of the first circuit R14 to R23. The last column names the bench
and row of ``signoff/azumo.toml`` that covers each case, or the pending row where that test
comes later.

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
     - bench ``trip``, rows ``trip_sine`` (189 mV +- 3% since R19, all corners) and
       ``trip_mismatch`` (10 samples at every corner).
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
       kickback stays off the hold nodes.
     - bench ``trip``, rows ``trip_sine`` and ``trip_mismatch`` (183.3-194.7 mV, every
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
