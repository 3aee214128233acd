Design review
=============

The plan went through a review before design work, taken from the specification and the plan alone. It
recomputed headroom, stress, start-up and run time by hand and ran no simulation. A second reading of
the plan added three cases (D1 to D3). A review of the first whole circuit, made on its landed decks,
added eight more (W1 to W8). The review of the step beyond the specification added three (B1 to B3), and
the review of the landed design three repairs (S1 to S3). A review of the run time with the drawn path
added four (T1 to T4), and a review of the drawn clock and data path five (E1 to E5). Start-up runs of
the whole circuit with its drawn blocks extracted and supply edges faster than the start-up bench's
added one (V1). These runs used decks outside the project's benches, and none is committed. Each case is
kept below with the fix that the design carries and the row, test or run that covers it. Rows are judged
by ``signoff run signoff/pailine.toml``, and signoff/pending lists any that are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lane-driver output followers with collectors on VDD see 1.45 V and 1.85 V collector-emitter at
       tt and close to 2 V at ss_cold, so one follower of every lane breaks the 1.6 V limit at any code.
     - Serious
     - Follower collectors hang from the lane driver's common-mode node, 0.5 V under VDD, so VCE runs
       from Vbe to Vbe + 0.35 V.
     - Rows vce_codes and vce_run; project rows on the linearity bench's group maxima
       (vce_followers_v, vce_steering_v, vce_cascodes_v).
   * - R2
     - With only HBTs above them, the sg13_lv tail units see about 1.36 V drain-source at ff_hot.
     - Serious
     - One sg13_hv common-gate device per stage, gate on vcg from the mirror, holds the sg13_lv drains
       near 0.35 V. Steering bases move up to VDD - 1.35 V to leave it room at ss_cold.
     - Project rows lv_vds_codes and lv_vdg_codes (linearity.lv_vds_max_v and lv_vdg_max_v, at most
       1.32 V over the 64 codes, every corner, 10 samples).
   * - R3
     - Before iref arrives the steering emitters float up to about 2.4 V on leakage, across the thin
       oxide of every tail unit.
     - Serious
     - The sg13_hv common-gate gate comes from the mirror and stays low without iref, so the sg13_lv
       drains stay near ground.
     - Start-up bench (VDD ramps to 3.465 V in 100 ns, iref 200 ns later, clocks at common mode) with
       project rows startup_lv_vds, startup_lv_vdg and startup_vce at ss_cold and ff_hot.
   * - R4
     - A staircase at two symbols a code with one instance per unit needs about 45 minutes of CPU, over
       the 30 minutes that a run may take.
     - Serious
     - One symbol a code, parallel HBT copies written with m, fom at tt only, every transient bench sets
       its own minutes, planted faults aimed at short benches.
     - CPU time of each bench at each corner and wall time of the whole CI run in doc/runtimes.md.
   * - R5
     - A cascode base drop made by iref through a resistor moves 10% with the resistor corner and
       leaves an on cascode at 1.585 V cold or 0.45 V hot.
     - Moderate
     - vcas comes from an rppd ratio across the supply, which has no resistor corner.
     - Rows vce_codes at ss_cold and ff_hot with 10 samples; ``make crossed`` at the crossed corners
       (doc/crossed_corners.md).
   * - R6
     - An AC-coupled clock whose source starts at one phase keeps an offset as large as its swing for
       about 1 ns, so the first symbols are lost.
     - Moderate
     - Clock sources start at their common-mode level, the coupling R C is at most 100 ps, and every
       whole-circuit bench warms up for at least 8 symbols.
     - Project row clock_offset (clock_retimer.clk_offset_pct under 5%); swing and pam4 rows at every
       corner.
   * - R7
     - Reading the first full-scale hold during start-up gave 1.54 Vpp at ff_hot.
     - Moderate
     - 8 warm-up symbols, latency measured in each run, levels read over the last two symbols of each
       hold.
     - Row swing at every corner; project row hold_pairs (fullscale.pair_mismatch_pct at most 1%).
   * - R8
     - Retimer latch pairs with 0.4 V swing and 2.5 mA an emitter sit close to saturation.
     - Moderate
     - Latch swing at most 0.3 V and about 1.2 mA or less an emitter.
     - Project row retimer_vce (clock_retimer.retimer_vce_min_v at least 0.45 V, every corner).
   * - D1
     - With the far-end load behind a DC block, the termination alone carries the average current,
       the line sits 0.9 V low and an on cascode saturates. A load to ground is worse.
     - Serious
     - The port table requires each output to have a 50 ohm DC return to VDD. Every bench ties its
       loads to VDD, and the termination carries at most 18 mA.
     - Every whole-circuit, linearity and outport bench; the S22 ports return to VDD.
   * - D2
     - A model that adds each cell's current t_d after the previous one at the load makes false
       glitches, such as 31, 42, 21, 32 on a step from 31 to 32, where the circuit makes one step.
     - Moderate
     - The model delays cell k's switching by (k-1) t_d and its wave by (3-k) t_d, so that the three
       currents arrive together, and its bench checks the 31 to 32 step before it prints any figure.
     - The model bench at every corner and sample of rows model_agreement and sfdr;
       tests/test_model.py (the model's own step, and the checker on a synthetic step both ways).
   * - D3
     - A dead 1-unit lane in one cell passes codes_wrong, RLM and swing, and the linearity bench never
       sees the retimers or the top-level lane wiring.
     - Serious
     - A step error row on the transient staircase. The static decks now take their lane wiring from
       the top level (benches/static_cells.py), so a crossing there reaches the linearity, outport and
       model benches too. They still drive the lane drivers directly, without retimers.
     - Project row step_error (staircase.step_error_lsb at most 0.5 LSB, tt), and the planted fault
       tests/faults/stuck_lane.patch, which it must catch. The planted fault
       tests/faults/crossed_lanes.patch (row sfdr) covers the static decks' top-level wiring.
   * - W1
     - The whole circuit had no operating point at ff_hot, nor in any mismatch sample, because Newton
       started from 0 V and an npn13G2 thermal node went to NaN a second time, which ngspice does not
       repair.
     - Serious
     - Every whole-circuit and clock_retimer deck starts from ``.nodeset`` guesses on the bias nets and
       the clock buffers' nodes that follow the corner, and prints the bias it reached (bias_vbn_v,
       bias_vtail_v, bias_vcg_v, bias_vcas_v). Self-heating stays on.
     - Every transistor row at tt, ss_cold and ff_hot with its mismatch samples.
   * - W2
     - PAM-4 RLM was 0.930 at ss_cold, because steering-base edges under 10 ps excite the line near
       its cutoff and the rppd termination drifts 10% with the resistor corner.
     - Serious
     - A MIM across each lane driver's load pair slows its edges by 6 ps, and each termination is built
       from five short rppd segments whose corner-free contacts carry a third of its resistance.
     - Row pam4_rlm at every corner with 2 samples; fullscale prints overshoot_pct and ripple_mv.
   * - W3
     - fullscale.fom_gbd took the differential swing with 50 ohm, twice the figure of merit.
     - Moderate
     - The differential impedance, 100 ohm, as the InP DAC-driver paper defines it.
     - tests/test_post.py reproduces that paper's 3.1 GBd from 90 GBd, 5.5 Vppd and 1.1 W.
   * - W4
     - Simulation output under build/ was tracked.
     - Minor
     - Removed from git. build/ stays ignored.
     - tests/test_repository.py fails on any tracked file under build/.
   * - W5
     - The linearity deck listed its VCE and sg13_lv nodes by hand, so a device added later is missed.
     - Moderate
     - linearity takes the stress probes that benches/probes.py generates from its instances, and shares
       its lane sources and three cells with outport through benches/static.inc.
     - tests/test_probes.py; rows vce_followers, vce_steering, vce_cascodes, lv_vds_codes, lv_vdg_codes.
   * - W6
     - A deck whose analysis failed still printed figures (zeros kept from a failed meas).
     - Moderate
     - Every deck checks that its analysis reached its end with the bias in range before it prints
       anything, and exits with code 1 otherwise.
     - Every row: a run that fails gives no value and the row is not met.
   * - W7
     - The dead-lane case (D3) was not shown by a run.
     - Serious
     - A planted fault in which cell 3's weight-1 lane is stuck at 0 (case S1 replaces the first form).
     - The fault's [[fault]] entry in signoff/pailine.toml (row step_error).
   * - W8
     - ``make eye`` ran its two benches one after the other, about 40 minutes.
     - Minor
     - The two eye benches run side by side.
     - The README states the time of ``make eye``.
   * - B1
     - With the clock and data path drawn, each parallel HBT copy becomes a device of its own (306
       instances today, about 414 then). 46% more instances made whole-circuit runs 2.8 times longer
       last time, and the static decks at 0 C and 85 C still run a held-code staircase, so CI would
       go far over its 30-minute aim.
     - Serious
     - CI keeps its 30-minute aim. The static sweep must converge at every corner first, the
       whole-circuit run time is measured after the first drawn block, and the project's own C-only
       extraction may merge parallel copies back into one device with m.
     - doc/runtimes.md from the final CI run, and the CI wall time; ci_time on signoff/pending while
       it is over.
   * - B2
     - RLM is 0.954 at tt sample 1 against 0.95 and the smallest retimer VCE in the full-scale run is
       0.4506 V against 0.45 V, while drawing output_core alone moved code 21 by 14 mV. Any further
       drawn block can fail a row that is met today.
     - Serious
     - Margin targets of 0.97 for RLM and 0.50 V for the retimer VCE are reached before any block other
       than output_core goes into the whole circuit, and the blocks come in one kind at a time, the
       retimer first.
     - Project rows rlm_margin, retimer_vce_margin and retimer_vce_run_margin at every corner with
       2 samples.
   * - B3
     - The cascode carrying one unit sits near 1.50 V collector-emitter at 3.465 V in steady state, and
       vcas is its only lever, so a start-up target of 1.50 V cannot be met together with the
       conducting cascode's 0.5 V at 3.135 V.
     - Moderate
     - The start-up target is 1.55 V. The specification's 1.6 V limit is unchanged.
     - Project row startup_vce_margin at ss_cold and ff_hot.
   * - S1
     - The dead-lane fault pasted cell 3's weight-1 inputs onto the weight-4 nets, so that stage
       followed the weight-4 lane. It was a misrouted lane, not the dead lane it was described as.
     - Minor
     - The planted fault now ties cell 3's weight-1 inputs off at a fixed CML low (n input on vdd, p
       input on a divider 0.3 V under it), so nothing floats and that stage never steers.
     - tests/faults/stuck_lane.patch, caught by row step_error.
   * - S2
     - The eye benches played 256 symbols of PRBS7, whose PAM-4 and PAM-8 symbol sequences both repeat
       every 127 symbols, so ``make eye`` drew every trace twice.
     - Minor
     - The eye benches play one period of 127 symbols after the warm-up.
     - tests/test_stimulus.py checks that the pattern is one period and no shorter; the README gives
       the eye heights and the time of ``make eye``.
   * - S3
     - CI took 53 minutes against its 30-minute aim, and 113 minutes on a clean clone while other runs
       shared the cores, 7 minutes short of the time after which a landing fails.
     - Serious
     - The static decks' sweep at 0 C and 85 C, the planted faults aimed at short benches, and the
       whole-circuit run time measured after the first drawn block (case B1).
     - doc/runtimes.md from the final CI run; ci_time on signoff/pending while it is over.
   * - T1
     - Magic's netlist of output_core holds 328 devices a cell, 32 of them shorted dummies, where the
       schematic writes a few devices with m. Loading them took about two thirds of a whole-circuit
       transient, pam4 took 449 to 525 s a sample with 8 runs on 8 cores, and every further drawn block
       would add to it.
     - Serious
     - benches/merge_devices.py merges each group of parallel copies into one instance with m (junction
       areas per copy, drain and source either way), leaves out the shorted dummies and keeps every
       capacitor; pailine simulates output_core from that netlist through signoff's ``extracted`` key,
       and every drawn block goes into pailine the same way.
     - tests/test_merge_devices.py; signoff's match of the merged netlist in every pailine run; fullscale
       at tt on both netlists with equal figures (design notes, "Merged extractions").
   * - T2
     - The kit scales an m-instance's threshold and mobility mismatch by 1/sqrt(m W L), but draws its
       width, length and HBT area once an instance, unscaled by m. A merged stage therefore carries its
       fingers' width and length error unaveraged.
     - Moderate
     - None in the netlist: the merged form is the pessimistic one. Its DNL and INL on the linearity
       bench at tt about doubled (mean DNL 0.031 to 0.058 LSB, worst 0.111 against 0.5), with the swing
       unchanged within 4 mV a sample, and the figures are reported from it.
     - Linearity at tt with 10 samples on both netlists, with and without the width and length sigmas
       (design notes, "Mismatch of merged instances"); rows dnl and inl.
   * - T3
     - reltol 1e-3 in place of 1e-4 runs the transients about 1.4 to 2.1 times faster, but moves pam4's RLM
       by up to 24% of its margin on the 0.97 target and fullscale's retimer VCE by 1.5% of its margin.
     - Moderate
     - reltol 1e-3 only where no figure moved by 1% of its margin at any corner (linearity and startup);
       fullscale, pam4 and every bench not compared keep 1e-4.
     - The tolerance table from tools/compare_runs.py (design notes, "Transient tolerance");
       tests/test_compare_runs.py.
   * - T4
     - The five configurations ran one after another, so the last long runs of each left cores idle.
       CI took 85 minutes in the run of 9d03ecd (with ``make eye`` on two of the cores for 50 minutes),
       and ``make eye`` 48 minutes.
     - Serious
     - Merged netlists, the tests beside the sign-off, and pailine on 6 ngspice jobs beside the block
       configurations on 2, so at most 8 runs share the 8 cores.
     - doc/runtimes.md and the CI wall time from the final CI run (7.9 minutes); the time of ``make eye``
       in the README (5.4 minutes).
   * - E1
     - Each clock-buffer follower pair's 3.3 mA reached its sink through the 0.8 um clock bar, one
       0.8 by 0.8 um via and 20 um of the 0.8 um Metal4 clock line (3.75 mA per um), so the clock
       output line carried the followers' DC. The rails were 1 um stacks with 5 to 6 mA along them.
     - Serious
     - Each sink sits under the two followers that it carries, so the clock lines carry no DC. Rails
       are 2 um stacks, and the vdd and vss lines and pins 6.5 um of Metal4. Every path of the six
       drawn blocks over 0.5 mA is tabulated against the process specification's current densities,
       and every one over its limit was widened or given more cuts.
     - The current-density table (design notes, "Current density of the drawn blocks", currents from
       benches/held_currents.sp at ff_hot); DRC, LVS and the block rows in signoff/clock_buffer.toml,
       signoff/retimer.toml, signoff/lane_drivers.toml and signoff/output_core.toml.
   * - E2
     - kit.mos() gave only the drains a Metal2 riser, so an inner source stripe of a 20 uA/um sg13_hv
       sink carried 0.4 mA on 0.16 um of Metal1 (limit 0.36 mA), and the clock buffer's sg13_lv pair
       1.7 mA at the peak. The x16 driver's 0.8 um tail bar carried its whole 1.7 mA for a held code.
     - Serious
     - Source risers like the drains' in kit.mos(), with bare Metal1 sources kept only where an inner
       stripe carries under 0.36 mA. The clock buffer's pair is split into ng=12 with stacked risers
       and its sinks into ng=20. The x16 tail bar is 1.8 um.
     - The same table; tests/test_layout.py checks the stripe currents of the clock buffer's pair,
       sink and tail against the Metal1 line limit.
   * - E3
     - lane_drive drove the lane drivers with 0.25 V from 110 ohm, the former retimer. retimer_window
       clocked the extracted retimers from the clock buffer's schematic, without its drawn output
       wiring, on the early side that bounds the window. dac_cell's 30 fF spine and 15 fF
       retimer-to-driver estimates ignored the pin sides.
     - Moderate
     - lane_drive drives the drivers from three retimers on a clock buffer, both from their merged
       extractions. retimer_window clocks the retimers from the clock buffer's merged extraction. The wires between blocks come from a floorplan of the cell (tools/floorplan.py,
       README "Cell floorplan").
     - Rows swing_x16 to edge_x1 (signoff/lane_drivers.toml) and data_window (signoff/retimer.toml),
       rerun; tests/test_floorplan.py.
   * - E4
     - Every bench gave the cells' inputs t_d = 7.5 ps, the line's design value, without reading the
       delay of the line with the drawn cells on it.
     - Moderate
     - outport reads the group delay from each tap to the load; the mean section delay over the
       corners is 7.57 ps, so t_d is 7.6 ps in benches/drive.inc and the model. pam4 at t_d plus and
       minus 1 ps at tt and ss_cold gave no wrong symbol and RLM at least 0.968, which the datasheet
       gives as the timing tolerance between the cells' inputs.
     - Rows section_delay_first and section_delay_second (each section within 1 ps of t_d at every
       corner); tests/test_section_delay.py; the tolerance runs in the design notes ("Section delay of
       the drawn line").
   * - E5
     - The lanes are CML from VDD, and the retimer's master data pair takes its emitters from the lane
       levels and its collectors from VDD. With the lanes 100 mV above VDD the smallest retimer VCE
       fell to 0.454 V at ff_hot on the schematic (0.435 V with every block drawn).
     - Moderate
     - The master data pair has one emitter a device and a 250 ohm bleed, which raise its Vbe in
       both phases by about 20 mV each, and the port table gives the lane high level a range of
       VDD - 100 mV to VDD + 100 mV. Shorter master loads gave as much VCE but shrank the data window
       and raised the ripple (design notes, "Lane common-mode range").
     - Rows lane_cm_high_function, lane_cm_high_vce, lane_cm_low_function and lane_cm_low_vce at
       ss_cold and ff_hot with 2 samples.
   * - V1
     - A few-nanosecond supply edge lifts vcascode through xcbias1, taking the clock buffer's sg13_lv
       pair above 1.32 V and a cascode HBT above 1.6 V.
     - Moderate
     - The documents rate ramps of 100 ns or slower.
     - Start-up rows, 100 ns ramp.
