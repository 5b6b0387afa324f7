Design review
=============

The plan was read before any design work by reviewers who had no part in it, each working
concrete cases through it by hand. The eight faults below (DR-1 to DR-8) were fixed in the plan
before the first circuit was drawn. A second reading of the plan and the specification later
found four more cases (SR-1 to SR-4), each checked here by the shortest simulation that could
show it. The first transistor loop was then reviewed with its netlists and runs, which gave
DR-9 to DR-16, and a reader of the revised plan found DR-17 to DR-21. The review of the
calibrated loop gave DR-22 to DR-46, and a reading of the logic against its own circuits gave
DR-47 to DR-71. Those below carry the bench or run that covers each today,
and what is still missed stands on the open list in ``signoff/pending``.

The last column names the bench or run that covers each finding today. Where nothing covers it
yet, the part is on the open list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - DR-1
     - breaks lock, DJ, spur
     - The tracking loop holds DIV on REFD, so a sampler clocked by REFD sees the same sign
       whatever TRIM is. Trim runs to a rail and injection is turned off.
     - EARLY compares FB with REFP through dummy mux inputs. TRIM moves REFD only, by 6-bit
       successive approximation.
     - Superseded by DR-14: EARLY samples the real mux output. Trim from both rails runs in the
       logic bench around its plant (``cold_n15``, ``cold_n8`` and the sweep of
       ``make logic-sweep``). Trim in the ngspice model is not built.
   * - DR-2
     - breaks lock and loss-of-lock detection
     - SLIP sampled from the PFD outputs is set at zero error by the reset pulse, and a fast
       ring is never flagged.
     - Two-sided window on the PFD inputs, W held in 12 to 26 ps.
     - ipd bench (also ``make ipd``; ``slip_ok``, ``slip_w_pos_ps``, ``slip_w_neg_ps`` at every corner).
   * - DR-3
     - breaks DJ and spur
     - A SEL window one ring period wide holds two FB edges, so one SEL edge lands on an FB
       edge or sets an output edge.
     - SEL is half a period wide, opened and closed by the phase 90° either side of the
       replaced edge.
     - selgen bench (``sel_margin_ps`` at N = 8 and 15, every corner). Loop bench
       (``min_half_period_ratio``).
   * - DR-4
     - breaks loop bandwidth
     - The bandwidth K_f·I_cp/C_t spreads with the capacitor corner and with K_f at the lock
       point.
     - I_cp is mirrored from the ring's current, so K_f·I_cp depends on G alone. G is now a
       continuous resistor (see SR-2), with a calibrated pump DAC for the R·C spread.
     - Superseded by DR-9: the pump DAC is set from the loop's own gain. ``bw_mhz`` (model,
       blocks bench, every corner).
   * - DR-5
     - breaks lock, hangs the sequencer
     - Band search keeps a band whose reach stops short of the target, and acquisition has no
       timeout.
     - Count both neighbours and keep the nearest. Time out acquisition, step one band, retry
       once, then CAL_FAIL.
     - Logic bench cases ``between_bands``, ``out_of_range``, ``out_of_range_acq``,
       ``slip_in_trim`` and ``manual_kept``.
   * - DR-6
     - breaks the fail-safe state
     - Clearing INJ_EN without setting ACQ leaves a type-II loop with R1 shorted, which
       oscillates near 23 MHz.
     - Every path that clears INJ_EN sets ACQ at the same SEL boundary or parks the loop.
     - Logic bench cases ``inj_force_off`` and ``force_off_early``, and a check on every REF edge that injection is never
       off with the pump on and R1 shorted. The planted bug ``logic_force_off_acq`` is caught by
       it.
   * - DR-7
     - breaks DJ and spur
     - A 5-bit DCDL cannot give both a fine LSB and ±30 ps. The DJ budget left out the sampler
       offset and the mux mismatch.
     - 6-bit DCDL, chopped sampler, DJ budgeted as a linear sum of 4 ps.
     - refpath bench (``dcdl_lsb_min_ps``, ``dcdl_lsb_max_ps``, ``dcdl_range_lo_ps``,
       ``dcdl_range_hi_ps``). Chopping was dropped by DR-14. ``dj_seed_ps`` needs trim in the
       model, not built.
   * - DR-8
     - misses the CI time aim
     - Settling from 30 ps, the step response and the mismatch seeds in one transistor run take
       over 30 minutes a corner.
     - Start from the model's V_c with a 10 ps error, 40 REF cycles in all, and measure the rate
       first.
     - Loop bench log (``steps``, ``cpu_s``, ``ref_cycles``), recorded in the CPU cost section
       of the datasheet. A 2 ps step limit halves the whole loop's time steps, cuts its CPU time
       to about 60 % and holds DIV − REFD within 0.21 ps of the 1 ps run at tt_25c
       (``make step-check`` repeats the pair), so CI runs the whole transistor loop at every
       corner instead of the two-run form.
   * - SR-1
     - breaks start-up
     - At power-up every stage can hold both outputs equal, alternating low and high round the
       ring. The main inverters hold this state and the weak cross-coupled pairs cannot upset
       it, so band search counts no edge. Seen in the ring's start-up bench at every corner: the
       ring stays latched with SEL low.
     - Hold SEL high with REFP low and REFN high, then release it. This starts the ring in the
       same bench. selgen still needs a force input for the sequencer's BIAS state.
     - selgen bench (also ``make selgen``; ``force_open_ok``: FORCE opens SEL against a held latched
       ring, every corner), start-up bench (``startup_ok``, every corner), logic bench (cold
       starts from a latched ring in the plant). The start-up bench holds the latch until FORCE
       (``latched_before_force`` at every corner).
   * - SR-2
     - breaks the spur or the bandwidth
     - A switched-capacitor V-to-I draws one packet a REF cycle. A smoothing pole low enough for
       a −40 dBc spur (about 1 MHz) leaves the 11 MHz loop with 17° of margin. No simulation was
       run, because that V-to-I was never built.
     - G is a continuous resistor (R_G = 10 kΩ × rscale) in the bias. A pump DAC set in
       calibration is to take out the R·C spread.
     - cp bench (I_cp at all 16 codes) and ``bw_mhz`` (model, blocks bench, every corner). R_G is
       now 5 kΩ, so the fastest band still gains speed at the top of the window at ss (DR-10).
       ``spur_dbc`` needs trim in the model, not built.
   * - SR-3
     - breaks DJ and spur
     - Dummy mux inputs copy the real mux's systematic delay but not its random offset. With
       50 mV on the NMOS of the real mux's REF input the injected edge moves 2.14 ps (tt),
       2.90 ps (ss) and 1.80 ps (ff), and EARLY sees none of it (ipd bench, review cases).
     - Sense after the real mux, with injection on and off in turn, and give the real and the
       sensing paths their own mismatch in the model.
     - EARLY samples the real mux output (DR-14). The ipd bench moves the real mux's REF input
       by ±25 mV and shows the split follow it at every corner. Independent draws in the model
       are not built.
   * - SR-4
     - breaks DJ after trim
     - A chopped one-bit sampler splits its decisions evenly over a band as wide as its raw
       offset. With 25 mV on one sampler input the trip points are −1.10 ps (CHOP = 0) and
       +0.80 ps (CHOP = 1) at tt, so a fixed tie rule can leave about 1 ps (ipd bench, review
       cases).
     - Search with CHOP = 0, repeat the last bits with CHOP = 1 and load the mean code. Model
       each decision with the raw offset.
     - Superseded by DR-14: SDLY and TRIM are searched with the same sampler on the same mux
       output, so no chopping is needed.
   * - DR-9
     - breaks loop bandwidth at every corner
     - The lock transient at tt decays by 0.51 a cycle (g = 0.49), and K_f spreads 0.40 to
       3.95 /V over corners while I_cp stays near 20 µA, so g spans 0.07 to 1.15.
     - Pump DAC PDAC[3:0] in ×1.2 steps, set in calibration from the loop's own gain.
     - cp bench (I_cp at all 16 codes, ``cp_icp_code00_ua`` to ``cp_icp_code15_ua``),
       ``bw_mhz`` (model, blocks bench), the loop bench's pump code and its own g
       (``pump_code``, ``pump_gain``, ``bandwidth_mhz``) at every corner; the logic bench
       (PDAC chosen in every case).
   * - DR-10
     - breaks range and lock at ss
     - The fastest band reached 4.71 GHz at ss, so the lock point sat at the window top.
     - fmax ≥ 5.0 GHz at ss and both lock points in the middle 60 % of the window.
     - ring bench (``fmax_ghz``, ``ring_n8_*`` and ``ring_n15_*`` with their place in the window,
       every corner). Doubled wire loads are not run.
   * - DR-11
     - breaks DJ, leaves trim no headroom
     - At mid TRIM the DIV path was about 23 ps slower than the REFD path.
     - REFD passes a copy of selgen's DIV flip-flop.
     - refpath bench (``refpath_path_difference_mid_ps``) and selgen bench
       (``selgen_div_path_ps``) at every corner; loop bench ``dj_ps`` at mid TRIM.
   * - DR-12
     - ring rows judged on a stand-in
     - The ring bench loaded each phase with a gate pair matched at one point.
     - The ring bench carries the core's divider, selgen, prescaler, ipd and clkbuf.
     - ring bench (``benches/ring_loads.sp``); ``benches/ring.py core_check`` against the core.
   * - DR-13
     - thins supply jitter
     - K_s was 1.26 /V at ss and −0.83 /V at ff against a 0.6 /V budget.
     - Hold the budget in the bias.
     - ring bench (``ring_n8_ks_per_v`` and ``ring_n15_ks_per_v`` at the two lock points) and
       ``supply_pp_ps`` (model) at every corner. The budget is still missed at two lock points
       (see Ring supply sensitivity, first attempt).
   * - DR-14
     - breaks DJ and spur
     - Dummy mux inputs miss the real mux's offset, and a chopped sampler leaves a dead band.
     - EARLY samples the real mux output at REFP through SDLY. SDLY is searched with injection
       on, then TRIM on the skipped cycles.
     - ipd bench (also ``make ipd``; the split against SDLY with injection on and off, and with ±25 mV
       on the mux's REF devices with injection on, every corner); logic bench (SDLY then TRIM with SKIP in ``cold_n15`` and ``cold_n8``).
       ``dj_seed_ps`` is not built.
   * - DR-15
     - lock_typical read 0 in CI
     - The correction check took zero as its target while the loop settled at −2.5 ps.
     - Whole transistor loop in CI with a coarser step, judged about its own settled error.
     - ``lock_typical`` and ``lock_corners`` (loop bench); the step-limit table in the datasheet.
   * - DR-16
     - risks random jitter
     - The ring draws 0.1 mW of its 2 mW share.
     - The noise budget decides.
     - ``rj_ps`` with its share by source (``noise_ring_ps``, ``noise_mux_ps``, ``noise_vc_ps``,
       ``noise_refpath_ps``, ``noise_clkbuf_ps``, at the worse N), estimate, blocks bench, every
       corner.
   * - DR-17
     - breaks loop bandwidth at ss or ff
     - A 3-bit DAC in ×1.25 steps spans 4.8, and the measured spread needs 7.9.
     - PDAC[3:0] in ×1.2 steps over ×15; bw_mhz as the sampled loop's closed-loop −3 dB.
     - cp bench (worst adjacent step ``cp_icp_step_max`` and range ``cp_icp_range``, every
       corner); ``bw_mhz`` (model); the logic bench's PDAC choice.
   * - DR-18
     - breaks start-up
     - FORCE retimed by the ring never reaches SEL from a latched ring.
     - FORCE opens SEL directly, only its release is retimed; held N + 2 REF cycles after the
       bias settles.
     - selgen bench (also ``make selgen``; ``force_open_ok``, release timing), start-up bench
       (``startup_ok`` and ``latched_before_force``, also with FORCE held 17 cycles in ``make
       startup``), logic bench (FORCE held N + 2 cycles after BIAS in every cold start).
   * - DR-19
     - breaks loop bandwidth at ss
     - A DIV count changes too little at ss for ten counts, and REF duty moves a half-period pulse.
     - Counts from a transistor prescaler of a ring phase; GCAL pulses timed rising edge to
       rising edge.
     - prescale bench (also ``make prescale``; count against the ring's own frequency,
       ``prescale_count_error_worst``, every corner); logic bench (g after calibration within
       0.148 to 0.259 in every case and in the sweep, with prescaler counts in the plant).
   * - DR-20
     - breaks DJ on silicon
     - A TRIM decision carries REF and free-running ring jitter, and a re-centring loop shows
       0.64 of the offset.
     - V_c held during the SKIP decisions; 24 decisions for the last three TRIM steps; a random
       timing term in the model's sampler.
     - logic bench (held V_c and decision counts in the trim states, plant with 2 ps rms on
       skipped decisions); the jitter bench gives the term (``noise_decision_ps``). The ngspice
       model's sampler is not built.
   * - DR-21
     - breaks cold start
     - The cold-start budget left out a band count, a GAIN retry and every handover.
     - Budget in REF cycles with every handover.
     - logic bench (REF cycles of each state and the total, every case). ``coldstart_us`` from the
       model with the logic co-simulated is not built.
   * - DR-22
     - CI cannot take the circuit faults
     - A clean-clone CI run took 97 minutes: the whole transistor loop 74 to 80 minutes a corner,
       the ring bench's 32 bands 83 minutes and the prescaler 64 minutes, and a circuit fault
       would rerun a bench of that length at every corner.
     - The specification's two-run form in CI, the whole loop kept as ``make loop-full``. The ring
       range from ten tuned bands and the band code's period law (``ring`` bench), prescaler gates
       of one REF cycle, and shorter start-up and select runs in the ``blocks`` bench. The
       ``blocks`` bench tunes only the bands about the lock points, and the delay line's,
       divider's and pump's sweeps that no row or check reads are make targets
       (``make block-sweeps``).
     - CI time and each bench's and fault's minutes in the README, from the CI run named there;
       the ring fault ``ring_msb_units`` caught by ``band_overlap``.
   * - DR-23
     - breaks lock at ff (CAL_FAIL)
     - At ff_m40c the lowest pump code gave 6.2 µA, GAIN at the reset code read g of about 0.93
       and asked for a code below 0, and the logic failed.
     - PDAC clamped to 0 to 15 and flagged in STATUS (bit 4); CAL_FAIL only for a count change
       of zero or of the wrong sign. The plant takes the ring and pump tables of a CI run at
       each corner.
     - ``logic`` bench cases ``ff_pump`` (locks at code 0, clamp flagged) and ``fast_n8`` to
       ``fast_n15`` on the ff_m40c tables of the CI run of 0399a9b.
   * - DR-24
     - breaks loop_bandwidth, injected_dj and random_jitter at ff
     - The pump table was read at VCTRL = 0.325 V only, while I_cp follows the bias's V-to-I,
       and PDAC 0 gave g = 0.31 at N = 15 at ff_m40c.
     - The pump's currents and steering switches halved (PDAC 0 at 2.8 to 3.1 µA); the cp bench
       sweeps VCTRL in 25 mV steps and the model reads I_cp at each lock point's VCTRL, with
       K_f taken from the ring bench's lock runs at N = 8 and 15.
     - cp bench (I_cp at every code at 0.20, 0.25, 0.325, 0.40 and 0.45 V, every corner);
       ``bw_mhz`` (row ``loop_bandwidth``) at every corner in CI.
   * - DR-25
     - breaks lock for a large path offset
     - Trial codes 16 and 8 LSB from the settled one put the skipped REF edge outside SEL, and
       SLIP was not watched in SDLY or TRIM.
     - TRIM walks from mid in settled 8-LSB steps until EARLY flips, then halves; SLIP is
       watched in SDLY and TRIM and falls back to ACQ.
     - ``logic`` bench cases ``path_low_n15`` and ``path_high_n15`` (±21 ps), ``trim_low_n8`` and
       ``trim_high_n8``. ``trim_low_n15`` (+33 ps) and ``trim_high_n15`` (−36 ps) are listed
       misses that end in CAL_FAIL (``trim_range_n15`` on the open list). The co-simulated
       cold start at N = 15 ends in CAL_FAIL at a 19.2 ps FB-path lag (``trim_late_n15``).
   * - DR-26
     - thins injected_dj
     - Both searches kept a bit while the edge was early, so DJ lay between −2 LSB and 0.
     - SDLY ends one code past its last kept code and TRIM on its last early code, so the two
       roundings cancel; 25 REF cycles of settling after moves of 8 LSB.
     - ``logic`` bench cases ``dj_sweep`` (every point of a ±18 ps sweep within one LSB, mean
       0.12 ps) and ``dj_noise`` (with decision noise, mean −0.02 ps, worst 1.30 ps).
   * - DR-27
     - random_jitter measured at the wrong point
     - The noise bench ran its own band from a typed tt table, N = 15 only, with g fixed, the
       reference path's share set equal to the ring's, no resistor noise, and flicker summed
       before the ISF projection.
     - The budget runs at the model's calibrated band, VCTRL, K_f, PDAC and g at N = 8 and 15;
       the reference path and mux from their own kicks and .noise; R_G, R1 and the band bleed
       resistors included; each ring device projected on its own node's ISF.
     - ``blocks`` bench: ``rj_ps``, the worse of ``noise_n8_rj_ps`` and ``noise_n15_rj_ps``, with
       each source by name, at every corner (estimate).
   * - DR-28
     - model misses the loop's static offset
     - The model's pump carried only mismatch times the reset width, while the transistor loop
       settled at −4.2 ps (ss) and +5.0 ps (ff).
     - The pump bench measures the net charge a REF cycle at lock with the real bias block, at
       PDAC 0 and 12 in the blocks bench and at the loop's own code and lock point in the loop
       bench; the model's pump carries it as a steady current and starts at its settled offset.
     - loop bench: ``model_pre_error_ps`` beside ``settle_error_ps`` and
       ``transistor_pre_error_ps`` at every corner. At ff_m40c the transistor run still reads
       +9.0 ps against +2.9 ps in the model (``loop_start_lock``).
   * - DR-29
     - CAL_FAIL at N = 8 (likely)
     - SDLY's range was tested in band 00000 only, where the mux delay is about 18 ps.
     - The ipd bench runs EARLY's split at the N = 8 and N = 15 lock bands; SDLY has 6 fins a
       code after a fixed clock delay. The N = 15 split lies inside the range at every corner;
       the N = 8 split does not at ff_m40c, and sits on the last code at tt_25c, so the
       detector needs a range bit from N or a ring-biased SDLY (a port change, not made).
     - ``checks`` bench (ipd part) and ``make ipd``: split code and room at both lock points;
       ``sdly_range_n8`` on the open list.
   * - DR-30
     - block figures from light loads
     - SEL drove 24 fins against the mux's 52, the divider's sweep stopped below 1.25 × fmax on
       kit-buffer edges, and the mux skew compared two identical copies.
     - The selgen bench drives the real inj_mux; the divider is swept from the ring bench's own
       fmax on edges from a ring-stage copy; the mux skew is taken between refpath's REFP/REFN
       and stage 3 in the ring at both lock points; the detector's P0/N0 inputs are 8 fins.
     - selgen bench (clearance 47.0, 44.6 and 48.2 ps against 43.3 ps); ``make divider`` (1.5 ×
       fmax passed at every corner); ``ring`` bench ``mux_skew_ps``. The REF path is 5 to 13 ps
       faster than the FB path, which TRIM takes up.
   * - DR-31
     - logic edge cases
     - A write to NDIV during FORCE could miss the exit test, manual codes were replaced by the
       retry and the refine, inj_force_off before lock still gave one injection, and one bench
       check read the plant before the logic acted.
     - FORCE restarts on an NDIV write; no band step or GAIN pass in manual mode; ACQ hands over
       to PLL mode under inj_force_off; the plant check removed.
     - ``logic`` bench cases ``ndiv_in_force``, ``manual_kept`` and ``force_off_early``.
   * - DR-32
     - figures that mislead
     - A typed tt band table was said to come from this revision, the datasheet gave a PDAC
       range its table did not hold, the whole loop's bandwidth was g/(2πT) under the row's
       name, and flow figures named two runs.
     - The tt table is labelled a search seed, scaled by the same run's probes; ``make
       loop-full`` gives the closed-loop −3 dB; the datasheet's PDAC range and every flow figure
       come from the CI run named beside them.
     - Reading of the README, the datasheet and the benches.
   * - DR-33
     - breaks cold start and lock at N = 15
     - With SLIP watched through TRIM, the cycle after a skip shows the trial's whole error and
       trips SLIP, so TRIM repeats the same trial.
     - SLIP masked on the cycle after a skip; CAL_FAIL on a second fallback; 20 REF cycles of
       settling after moves of 2 and 4 LSB.
     - ``logic`` bench cases ``path_low_n15``, ``path_high_n15`` and ``slip_in_trim`` (two TRIM
       visits, one fallback, then CAL_FAIL with VCTRL settled).
   * - DR-34
     - breaks cold_start at ff
     - The gain refine after a second ACQ added about 280 REF cycles.
     - Refine before ACQ on 32-cycle counts; 8 SDLY decisions a step; lock count 16.
     - ``logic`` bench cold starts at N = 8 to 15 on the three plants, worst 694 REF cycles
       (2.22 µs); ``make logic-sweep`` (144 cold starts). ``coldstart_us`` in the model waits on
       the co-simulation.
   * - DR-35
     - breaks loop_bandwidth at ss
     - Cutting the floor to a third with four bits in ×1.2 steps would drop the top code below
       the 41 µA that ss needed.
     - The ×15 range moved down by half, four bits kept: PDAC 0 at 2.8, 2.8 and 3.1 µA and PDAC
       15 at 41, 39 and 46 µA at 0.325 V; ss uses up to PDAC 13. The CAL_FAIL clause for an
       out-of-range reading is struck (clamp and STATUS flag, DR-23).
     - cp bench at every corner; ``bw_mhz`` at N = 8 and 15 in the bands used.
   * - DR-36
     - four binding rows fail on a split
     - The range rows read ``blocks.*``, so a separate ring bench would leave them without a
       figure.
     - The locked limits read ``ring.fmin_ghz``, ``ring.fmax_ghz`` and ``ring.overlap_pct``; the
       noise budget stays in the blocks bench beside its calibration.
     - ``signoff lock`` on the copied limits; the ``ring`` bench at every corner.
   * - DR-37
     - model agreement barely judges the loop
     - Normalised by the transistors' peak of DIV − REFD, the response is the 20 ps step itself,
       which injection passes straight through.
     - The response compared is the loop's own, VCTRL's deviation and DIV − REFD from the first
       correction after the step, each about its own run's pre-step value. The transistor run is
       ten REF cycles: one to start, two counted, the step and six of response.
     - ``loop`` bench: ``step_err_pct``, ``vctrl_err_pct``, ``div_err_pct``, ``locked`` (count
       and sign of the first correction) at every corner. The pump now starts a REF cycle before
       the first injection, and the response is the run less an unstepped twin of it, because
       the pump's own start transient lasts two to five REF cycles. At ff_m40c the ten cycles
       still start off the core's own lock point (``loop_start_lock`` on the open list). At
       ss_125c the model's first correction after the step falls short of the transistors' by
       about 0.8 ps, 23.7 % (``model_agreement`` on the open list).
   * - DR-38
     - breaks start-up in the slowest bands
     - selgen powered up with SEL open, so with REF static the mux held stage 0 and the ring
       never started in band 11111 at tt_25c and ff_m40c.
     - An idle clear, from a NOR of INJ_EN and FORCE with a slow fall, holds the held-force
       and armed flip-flops at rest while both are low, and its timing node starts at 0 V, so
       SEL stays closed from power-up until FORCE.
     - ``checks`` bench (start-up part): ``powerup_ok`` in bands 11111 and 00000 at every corner,
       then ``latched_before_force`` and ``startup_ok``. ``make loop-full N=8`` locks at ff_m40c;
       tt_25c is recorded with ``loop_full_n8``. Within a 1 ns supply ramp SEL still peaks at
       160 to 176 mV at ff_m40c (``powerup_ramp``).
   * - DR-39
     - breaks lock on a supply droop
     - A 20 mV droop in the locked transistor loop read about 1.1 /V of supply sensitivity in
       the first cycle, against 0.245 /V in the ring bench.
     - Most of it came from the loop deck, which held the band codes on a stimulus supply that
       the droop did not move; each band capacitor's switch then follows the ring node only up
       to the code level. With the codes on the IP's supply the whole core reads the ring
       bench's K_s, and no slow path shows over 30 REF cycles. The design for a droop is not
       met yet (DR-43).
     - ``make droop`` (``benches/droop.py``) at ±20 mV at every corner with the transistor ipd,
       recorded in the datasheet with its failures; ``supply_droop`` on the open list.
   * - DR-40
     - CI time unreachable as written
     - The faults run after the rows, one after another, so the plan's bench caps summed to about
       73 minutes.
     - At most 60 minutes with every fault, each fault's minutes recorded.
     - The README's CI time table, from the CI run named there.
   * - DR-41
     - the two-run form loses the loop's own gain
     - A transistor run started in lock shows its gain only after the step, and either comparison
       alone could be picked.
     - ``g_loop`` = 1 − e[k+1]/e[k] over the response beside the model's g at the same code; the
       larger of the two comparisons is the row's figure.
     - ``loop`` bench: ``g_loop`` and ``g_model`` at every corner, both taken on the response
       against the unstepped twin.
   * - DR-42
     - loop bench over its cap
     - Ten transistor cycles at N = 8 as well would double the bench.
     - The fitting pass starts the core in the N = 8 and N = 15 lock bands; the ten transistor
       cycles stay at N = 15.
     - ``loop`` bench log (fitting figures at N = 8 and 15). ``make loop-full N=8`` locks at
       ff_m40c; at tt_25c it first stopped on a 48 ps MOUT pulse in band 11111, now mended in the
       first 2/3 cell, and the whole run there is on the open list (``loop_full_n8``).
   * - DR-43
     - the droop budget keeps injection but not lock
     - At ss_125c the first cycle after a 20 mV droop is already beyond T/8 and injection is
       lost; at tt_25c SLIP in six cycles sets LOL.
     - A lower K_s rather than a lock rule that rides through a droop, because no lock rule
       keeps injection once the first cycle passes T/8. The band switches make K_s run from
       +0.90 to −0.29 /V over the lock bands, so the bias alone cannot reach 0.25 /V in every
       band; not met (Supply droop, first attempt).
     - ``make droop`` with SLIP per cycle at every corner; ``supply_droop`` on the open list.
   * - DR-44
     - the supply row could be eased
     - A settled K_s from a long closed-loop run tends to zero.
     - ``ring_ks_per_v``, which the model reads, is the largest per-cycle K_s of a 20 mV droop
       held 30 REF cycles at the N = 15 lock point with VCTRL held. VCTRL is held by the bench's
       source rather than the real filter, because the whole core with the pump in hold read the
       same K_s (1.54 against 1.59 /V at tt_25c, codes on a fixed supply). The model's first-cycle
       droop error lies within 20 % of make droop's at every corner (17.0, 14.3 and 6.3 %).
     - ``blocks`` bench: ``ring_supply_ks_*`` and ``supply_pp_ps``; ``model_droop_first_ps``
       against make droop.
   * - DR-45
     - DR-38's fix could cut SEL short
     - A SEL gated by the REF-domain INJ_EN would change inside SEL's window.
     - SEL opens only through selgen's ring-clocked armed flip-flop; the idle clear only forces
       levels that the ring would clock in, so it moves no SEL edge.
     - selgen bench: ``enable_ok`` at every corner, INJ_EN raised on a DIV-timed edge, first window
       0.50 T wide with its edges at least T/4 − 10 ps from every FB edge.
   * - DR-46
     - the model-row fault cannot be caught yet
     - loop_bandwidth failed at ff, and calibration re-centres a pump mirror of the wrong ratio.
     - With loop_bandwidth met at every corner, the fault ``filter_c1_decade`` types C1 as 25 fF
       instead of 250 fF: g grows 5.5 times, the pump code asked for at tt_25c and ff_m40c lies
       below 0 and is clamped, and the bandwidth leaves the window.
     - faults check: ``filter_c1_decade`` caught by ``loop_bandwidth``.
   * - DR-47
     - breaks calibration at every corner
     - EARLY's sense differed between the ipd, which reads 1 at SDLY 0, and the logic and its plant.
     - One sense, given in the port table: EARLY = 1 when the delayed REFP reaches the sampler before the stage-0 edge. The logic and the plant read it so.
     - ipd bench ``retime_ok`` (EARLY 1 at SDLY 0, 0 at SDLY 31, every corner, checks bench row ``detector_retimed``); logic bench ``detector_sense`` and every cold start.
   * - DR-48
     - breaks TRIM on half of all power-ups
     - selgen's skip phase ran free, so the first skipped cycle after SKIP depended on the cycles since power-up.
     - The skip phase is held at its skip state while the retimed SKIP is low, so the first armed cycle after SKIP is skipped.
     - selgen bench ``skip_first_ok`` with SKIP launched 0 and 800 ps after DIV at N = 8 and 15 (checks bench row ``skip_first_cycle``); logic bench skip-parity check in every case and cold starts from both power-up phases.
   * - DR-49
     - breaks TRIM at ff, biases GAIN
     - TRIM decided with the pump in hold, which drifts 0.18 to 0.34 mV a cycle.
     - TRIM decides with the pump running (DR-68). GAIN's counts are still taken in hold.
     - logic bench plant with the measured hold drift; ``pump_hold_drift`` on the open list for GAIN.
   * - DR-50
     - may hang ACQ
     - With I_acq a tenth of I_cp, a net charge leaves a static error that SLIP never clears.
     - ACQ still ends on SLIP clear; a pinned V_c is found by two short counts and the timeout fails directly.
     - logic bench ``acq_error_fast_n15`` (+10 ps) locks; ``acq_50ps_fast_n15`` is a listed miss and ``acq_net_charge`` is open.
   * - DR-51
     - breaks cold_start on some paths
     - Some successful paths took 1,010 to 1,665 REF cycles against 937.
     - A pinned V_c found by short counts, a fallback that resumes from the last settled codes, and every path without a fallback held to 937 cycles.
     - logic bench (each case's cycles printed beside 937, worst 914 on between_bands); ``coldstart_us`` in the model bench, worst of N = 8 and 15.
   * - DR-52
     - intermittent decisions
     - SLIP and EARLY reached next-state logic unsynchronised, and two state codes hung.
     - EARLY and SLIP retimed in the ipd on REFD's falling edge; codes 14 and 15 go to S_FAIL; the SDC times both from clk's falling edge.
     - ipd bench ``retime_settle_min_ps`` (checks row ``detector_retime_after_fall``); ``tb/tb_states.sv`` in the logic bench; flow rows.
   * - DR-53
     - the logic bench proves little
     - The plant's tables were typed by hand.
     - ``tb/plant_tables.py`` writes the tables from a corner's bench logs, and the co-simulated model judges the cold start.
     - Partly: the script and its tests; the plant does not include its output yet (``plant_tables`` on the open list). The model bench's cold start reads the benches of its own run.
   * - DR-54
     - breaks injection on a droop at ss
     - Top-plate band switches make the band capacitance follow the supply.
     - Bottom-plate switching.
     - Not built: ``band_switches`` on the open list.
   * - DR-55
     - sets K_s at ss
     - The bias's mirror copy and V-to-I run short of headroom, and its fixed share does not follow VDD.
     - A replica-feedback bias or a regulated ring supply.
     - Not built: ``bias_supply`` and ``supply_droop`` on the open list.
   * - DR-56
     - costs random-jitter margin
     - The bias and R_G set most of the random-jitter estimate.
     - Low gm/ID or degenerated mirrors and a filtered fixed share.
     - Not built: ``bias_noise`` on the open list; ``rj_ps`` by source in the blocks bench.
   * - DR-57
     - breaks PDAC under mismatch
     - Weak-inversion mirrors can make the codes non-monotonic at a 25 mV threshold offset.
     - Strong-inversion mirrors or unit cells from one mirror.
     - Not built: ``pdac_matching`` on the open list.
   * - DR-58
     - hides a short top code at ss
     - PDAC 15 falls at the top of the window at ss_125c.
     - The up stack sized for the top code at 0.665 V.
     - Not built: ``pump_headroom`` on the open list.
   * - DR-59
     - start-up rests on one path
     - selgen's power-up state rests on small capacitors.
     - A reset from the logic in place of ramp-rate capacitors.
     - Not built. ``benches/supply_sweep.sp`` (no row) keeps SEL at or below 7.3 mV at tt_25c with the ring latched; ``powerup_ramp`` on the open list.
   * - DR-60
     - a row shown met that is not built
     - injected_dj left the open list while the transistor run used the bench's TRIM and SDLY.
     - Open until the transistor run starts from the co-simulated model's codes.
     - ``injected_dj_codes`` on the open list.
   * - DR-61
     - lock judged on two cycles
     - The N count covered two cycles and no cycle's error was bounded.
     - Every cycle counted, the twin within W of the settled target, the half period at least 0.4 T, the sign on the run less its twin.
     - ``tests/test_lockcheck.py`` (a steady ±80 ps, a miscount in cycle 7, a wrong sign and a short half period fail); loop bench ``count_ok``, ``window_ok``, ``half_period_ok``, ``sign_ok`` at every corner.
   * - DR-62
     - an unsettled run can pass
     - The settling run stopped after 40 cycles whether settled or not, and the preset fell back silently.
     - An unsettled run or a missing lock voltage fails the loop bench.
     - ``tests/test_settling.py``.
   * - DR-63
     - the model passes on missing inputs
     - The model filled a missing pump table, net charge or divider count with a typed law, zero or a note.
     - The model's rows refuse a set without the whole pump DAC, a net charge, the trim line and right divider counts, naming the input.
     - ``tests/test_model.py`` (each input removed). The loop bench's step comparison still takes a partial set by design.
   * - DR-64
     - checks that never run
     - The checks bench had no row, so signoff never ran it.
     - Rows of the project's own configuration on its pass figures.
     - checks bench rows at every corner in CI.
   * - DR-65
     - N = 8 start at ff
     - The fitting pass could not start N = 8 at ff_m40c, and the start-up bench tried 0.25 V only.
     - Start-up checks at both ends of the window in the slowest and fastest bands. The fitting pass's N = 8 start with FORCE works, but costs up to 48 minutes a corner, so it is not merged.
     - checks bench rows ``powerup_*`` and ``force_*`` at every corner; ``fitting_force_start`` on the open list.
   * - DR-66
     - the model's loop gain off at ss
     - g_loop is 0.254 at ss_125c against the model's 0.183.
     - The model's K_f at ss was 0.90 against the core's 1.0 to 1.06 /V, and the injected edge moves with the ring's own lead against REF (±0.31 ps for 20 ps), a path the model lacked. The loop bench now times both on three pump-off core runs, and the model takes them.
     - loop bench log: g_loop beside the model's g at every corner (ss_125c 0.254 / 0.264, ff_m40c 0.186 / 0.197 on 104b805); ``model_agreement`` 7.7, 4.6 and 20.1 % at tt_25c, ss_125c and ff_m40c in the clean-clone run of 0002a8c, and 19.4 % at ff_m40c in that of 440f029 on another machine, so the row is open.
   * - DR-67
     - breaks TRIM at some N or corner
     - SKIP and EARLY raced the edges that retime them.
     - SKIP retimed at the arm edge before it releases the skip phase; EARLY and SLIP retimed on REFD's fall.
     - selgen bench with SKIP launched 0 and 800 ps after DIV (``skip_release_margin_ps``, checks row ``skip_release_margin``); ipd retiming run.
   * - DR-68
     - biases TRIM, breaks DJ
     - A pump held only on the skipped cycles leaves an offset that TRIM zeroes.
     - TRIM takes each decision on one skipped edge in a frame of 6 REF cycles with the pump running; 8 decisions a step, 16 on the last.
     - logic bench ``dj_sweep`` (mean 0.02 ps, worst 1.10 ps) and ``dj_noise`` (mean −0.31 ps, worst 1.80 ps).
   * - DR-69
     - cold start ends in CAL_FAIL at ff
     - Ending ACQ on frequency hands INJECT a large static error.
     - ACQ ends on SLIP clear; the net charge in ACQ must keep the error inside W.
     - logic bench ``acq_error_fast_n15`` and the listed miss ``acq_50ps_fast_n15``; ``acq_net_charge`` on the open list.
   * - DR-70
     - CI within 60 minutes unreachable
     - Every model row was in the blocks bench, so a model-row fault reran the noise budget and the held droop.
     - A model bench carries bw_mhz, spur_dbc, coldstart_us and dj_seed_ps; blocks keeps supply_pp_ps and rj_ps.
     - signoff lock; ``filter_c1_decade`` reruns the model bench only; CI time by bench in the README.
   * - DR-71
     - lock rows would fail
     - A W bound on the step cycle itself would read a healthy loop as unlocked.
     - The W bound on every cycle of the unstepped twin.
     - ``tests/test_lockcheck.py`` (a healthy run whose step cycle lies beyond W passes); loop bench at every corner.
