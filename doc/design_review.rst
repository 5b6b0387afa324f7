Design review
=============

The plan was read before any design work by reviewers who had no part in it, each working
concrete cases through it by hand. The eight faults below (DR-1 to DR-8) were fixed in the plan
before the first circuit was drawn. A second reading of the plan and the specification later
found four more cases (SR-1 to SR-4), each checked here by the shortest simulation that could
show it, or by the reasoning given where no circuit exists yet.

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
     - ipd bench (``early_sign_ok`` at every corner). Trim convergence from both rails needs the
       model and the logic, which are not built.
   * - DR-2
     - breaks lock and loss-of-lock detection
     - SLIP sampled from the PFD outputs is set at zero error by the reset pulse, and a fast
       ring is never flagged.
     - Two-sided window on the PFD inputs, W held in 12 to 26 ps.
     - ipd bench (``slip_ok``, ``slip_w_pos_ps``, ``slip_w_neg_ps`` at every corner).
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
     - ``bw_mhz`` comes from the model, which is not built. The pump DAC is not built.
   * - DR-5
     - breaks lock, hangs the sequencer
     - Band search keeps a band whose reach stops short of the target, and acquisition has no
       timeout.
     - Count both neighbours and keep the nearest. Time out acquisition, step one band, retry
       once, then CAL_FAIL.
     - Logic bench, not built.
   * - DR-6
     - breaks the fail-safe state
     - Clearing INJ_EN without setting ACQ leaves a type-II loop with R1 shorted, which
       oscillates near 23 MHz.
     - Every path that clears INJ_EN sets ACQ at the same SEL boundary or parks the loop.
     - Logic bench, not built.
   * - DR-7
     - breaks DJ and spur
     - A 5-bit DCDL cannot give both a fine LSB and ±30 ps. The DJ budget left out the sampler
       offset and the mux mismatch.
     - 6-bit DCDL, chopped sampler, DJ budgeted as a linear sum of 4 ps.
     - refpath bench (``dcdl_lsb_min_ps``, ``dcdl_lsb_max_ps``, ``dcdl_range_lo_ps``,
       ``dcdl_range_hi_ps``). ``dj_seed_ps`` needs the model, not built.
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
     - ``make startup`` (ring bench from the latched state, every corner). The force input and
       the sequencer are not built.
   * - SR-2
     - breaks the spur or the bandwidth
     - A switched-capacitor V-to-I draws one packet a REF cycle. A smoothing pole low enough for
       a −40 dBc spur (about 1 MHz) leaves the 11 MHz loop with 17° of margin. No simulation was
       run, because that V-to-I was never built.
     - G is a continuous resistor (R_G = 10 kΩ × rscale) in the bias. A pump DAC set in
       calibration is to take out the R·C spread.
     - ``bw_mhz`` and ``spur_dbc`` need the model. The pump DAC is not built.
   * - SR-3
     - breaks DJ and spur
     - Dummy mux inputs copy the real mux's systematic delay but not its random offset. With
       50 mV on the NMOS of the real mux's REF input the injected edge moves 2.14 ps (tt),
       2.90 ps (ss) and 1.80 ps (ff), and EARLY sees none of it (ipd bench, review cases).
     - Sense after the real mux, with injection on and off in turn, and give the real and the
       sensing paths their own mismatch in the model.
     - Not built. The trim sensing and the model are on the open list.
   * - SR-4
     - breaks DJ after trim
     - A chopped one-bit sampler splits its decisions evenly over a band as wide as its raw
       offset. With 25 mV on one sampler input the trip points are −1.10 ps (CHOP = 0) and
       +0.80 ps (CHOP = 1) at tt, so a fixed tie rule can leave about 1 ps (ipd bench, review
       cases).
     - Search with CHOP = 0, repeat the last bits with CHOP = 1 and load the mean code. Model
       each decision with the raw offset.
     - Not built. The trim logic and the model are on the open list.
