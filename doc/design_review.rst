Design review findings
======================

The plan was reviewed before any design work, by reading and hand calculation against the
specification. A second reading of the plan added two cases (S1 and S2). Each row gives the
failing case, how serious it is, the fix that the design carries, and the run that covers it.
"Runs now" means the run exists in this repository and is executed by ``make check``. A run
that does not exist yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Pulse A cut by a NAND and pulse B by a NOR and an inverter: B lands about 54 ps late
       and 27 ps narrow at tt, so 2fLO reads near -20 dB against the -35 dB limit.
     - serious
     - Both pulses are cut by identical NAND2 gates fed from balanced true and complement
       splitters (an inverter against a transmission gate), so every pulse edge passes the
       same gate types and stage count.
     - Runs now: the balance bench prints ``offset_ps`` and ``width_difference_ps`` for each
       of 20 mismatch samples at tt, with ``lo2_db`` held to the lo2 row. Not run yet: lo2 at
       the sf and fs crossings.
   * - R2
     - The best-code duty of 0.14 at tt grows to 0.19 to 0.21 at the slow corners, because
       the starved delay scales as R·C·(vdd/2)/(vdd - VGS) and the gates slow too.
     - serious
     - D7 is aimed near 0.11 at tt. The starved delay takes its current from vdd_f through
       a kit rppd resistor, together with a threshold-referenced rppd loop that partly
       offsets the slow corners.
     - Runs now: the codes bench at every corner prints ``duty_best`` and the effective
       conduction of every code. With the conduction locked it reads 0.083 at tt, 0.080 at
       ss_hot, 0.079 at ss_cold and 0.086 at ff_cold in the CI run of commit 42e7e7e (extracted
       mixer_core), so the row is met with a wide margin.
   * - R3
     - Seven CMOS stages on a rippled supply move the pulses by 0.55 to 0.73 ps/mV, so a
       10 mV ripple gives spurs of -27.6 to -25.2 dBc against -30 dBc.
     - serious
     - The whole LO chain runs from vdd_f, an RC-filtered copy of vdd (kit rppd of 29.5 ohm,
       1.2 nF of MOS decoupling, RC of 36 ns, drop near 30 mV at tt). The first filter
       (RC of 14.6 ns) left -25.9 dBc at ss_cold.
     - Runs now: the ripple bench at every corner prints ``spur_dbc`` (-31.4 dBc at ss_cold,
       the worst, CI run of commit 42e7e7e) and the LO path's ``path_ps_per_mv`` at the vdd pin
       (0.33 at ss_cold, against the 0.19 budget, open in ``signoff/pending``).
   * - R4
     - The code-0 pulse never reaches the rail, so a width-and-edge model misses the
       transistors by 15 to 25 dB and the span rests on feed-through.
     - serious
     - Each code is defined by its effective conduction (switch conductance integrated over
       a period over its full-on value). Code 0 is a pulse of about 40 ps at ss_cold that
       conducts at every corner.
     - Runs now: the codes bench prints the effective conduction of every code at every
       corner, ``dead_codes``, and the model's cg3 beside the transistors' with
       ``model_error_db`` (model_agreement row). Every code conducts at every corner since
       the pulses are cut at the switch gates (C1).
   * - R5
     - The switches load the tank to a Q near 3, which rejects 2fLO by only 8.6 dB, and the
       old LO duty allowance alone nearly filled the A/B offset budget.
     - serious
     - The A/B offset budget is 8 ps, split as LO duty of +/-0.25 %, path skew of 3 ps and
       width difference of 5 ps.
     - Runs now: the balance bench prints the LO duty, A/B offset and width difference of
       each sample. The LO duty stays within 49.76 to 50.09 %, but the width difference
       spreads over +/-20 ps and the offset reaches 13.7 ps, so lo2 is still open.
   * - R6
     - The 3fLO tone of the 200 mV DC run is twice the sideband of a 200 mV sine, so a
       carrier at -26 dBc would read -32 dBc and pass.
     - moderate
     - The carrier is referenced to cg3 of the same sample times the pins' differential
       peak (N8).
     - Runs now: a pytest case in ``tests/test_tones.py`` that fails on the factor of 2.
   * - R7
     - Each output swings its full common mode on every pulse, so the carrier is first
       order in the mismatch of the eight core devices. Minimum-length feet give -36 to
       -33 dBc for the worst of 20 samples.
     - moderate
     - The feet are 1 um by 4 um (4 um² of gate), far weaker than the switches, so the
       common mode they pull on each output is small.
     - Runs now: the balance bench with 20 samples, carrier and carrier_stretch rows. The
       worst sample reads -32.5 dBc, which meets the carrier row but not the -40 dBc stretch.
   * - R8
     - The power lines did not add up.
     - moderate
     - The power budget is 2.5 mW, with the drivers and the baseband pins counted.
     - Runs now: the sideband bench prints ``power_mw`` at tt (power row), 1.24 mW.
   * - S1
     - At code 0 and ss_cold the switch on the high baseband pin conducts much longer than
       the one on the low pin, so one effective width underestimates the drive and the
       model misses by about 10 dB at code 0.
     - serious
     - The codes bench measures the effective conduction with the switch source at vcm and
       at vcm +/- 100 mV. The model goes further and solves each switch at its own pin
       voltage from a table of current against gate, drain and source (V4).
     - Runs now: ``duty_hi_K`` and ``duty_lo_K`` of the codes bench, and ``model_error_db_0``
       at every corner (-0.33 dB at ss_cold and -0.38 dB at ss_hot in the CI run).
   * - S2
     - No bench holds the extracted mixer core to the carrier or gain rows, so a 3 fF
       asymmetry in the crossed A/B wiring (carrier near -28 dBc) would pass.
     - serious
     - mixer_core is drawn, and signoff/upmix.toml gives it its layout key, so every bench
       of the whole circuit, sideband and balance included, runs the extracted core against
       the same limits. The coupling terms of the crossed wiring are printed from the
       extracted netlist.
     - Runs now: every row of signoff/upmix.toml on the extracted core, and the
       gate_coupling and input_coupling rows of signoff/mixer_core.toml.

Review of the first circuit and of the revised plan
---------------------------------------------------

The first circuit's CI run and a reading of the revised plan gave the findings C1 to C8 and V1
to V8 (V4 came with the Fourier model). Building the revised path gave five
more, N1 to N5, and the model and the datasheet two more, N6 and N7. Figures named "CI run"
are from the last ``signoff run`` of the whole circuit on
the extracted mixer_core, which the README tabulates; figures named "scratch" come from netlists
run outside CI, as the notes describe.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The driver chain swallowed pulses under about 100 ps, so codes 0 and 1 did not conduct
       at ss_hot and ss_cold, and the span was 3.6 dB at ff_cold.
     - serious
     - The pulses are cut at the switch gates by two identical NAND2 narrowers inside
       mixer_core, fed by four 50 % squares through four identical driver chains.
     - Runs now: the codes bench at every corner prints the conduction of every code and
       ``dead_codes``. Every code conducts at all four corners in the CI run.
   * - C2
     - A and B were not built alike: 79 ps against 61 ps at code 0, a mean offset of 6.6 ps
       over 20 samples and -31.1 dB of 2fLO.
     - serious
     - A splitter, then per phase a lead and a delay line taken from the same splitter output.
       Each width is the rising-input delay of one line less its lead, so the splitter's
       branch mismatch moves only the A/B offset (see N3). Lines, chains and NAND2 gates are
       copies.
     - Runs now: ``width_a_ps_K`` and ``width_b_ps_K`` of the codes bench (0.3 ps apart at
       tt in the CI run), and the balance bench's offset, width difference and lo2 for each
       of 20 samples (lo2 met).
   * - C3
     - D7 = 0.120 at tt gave 0.168 at ss_cold.
     - serious
     - The code range is set so that the top code step stays positive at ss, which puts D7
       at 0.084 at tt and 0.130 and 0.132 at ss_hot and ss_cold in the CI run (below the
       plan's 0.100 to 0.105 at tt, see N5).
     - Runs now: duty_best at ss_hot and ss_cold (met in the CI run).
   * - C4
     - Code 0 carried the whole span, and the top steps were 0.24 dB.
     - serious
     - The code legs are binary in diode width, so the delay rises linearly with the code.
       The span still rests on code 0, which does not track the switch turn-on (N5).
     - Runs now: the codes bench prints every step. cg3_monotonic is met at every corner;
       cg3_span is open in ``signoff/pending`` with its figures.
   * - C5
     - The ripple row had 1.2 dB to spare at ss_cold.
     - moderate
     - The near-threshold bias vbx is filtered at its source (3.6 pF with its divider, 25 ns).
       The vdd_f filter is 17.4 ohm, so its drop stays under 40 mV at ff_cold. Before the vbx
       filter the spur read -29.2 dBc at ss_cold; with it and the later code-leg sizing the CI
       run reads -30.04 dBc, met by 0.04 dB only (note "Ripple spur at ss_cold with the
       near-threshold line stage"), and the path moves 0.288 ps/mV at the pin there, above the plan's 0.19.
     - Runs now: the ripple bench at every corner prints ``spur_dbc`` and
       ``path_ps_per_mv``.
   * - C6
     - The carrier holds but the stretch does not, and the contributors were not ranked.
     - moderate
     - Ranked with mm_ok=0 on all but one group, same seeds, extracted core. The core
       switches alone give the whole carrier (-30.5 dBc worst of 20 against -31.1 dBc with
       every device), the feet -43.0 dBc, and the blocks ahead of the core leave it at the
       systematic -76 dBc. The switches mismatch through the kit's 2 nm length variation per
       finger, so the stretch would take about nine times the fingers or a longer switch, and
       the core was not changed then (note "The carrier comes from the core switches"); N8
       later doubled the finger count.
     - Runs now: the balance bench, carrier and carrier_stretch rows. The ranking ran once,
       outside CI.
   * - C7
     - The LO duty follows the MOS skew (49.11 % at sf, 50.94 % at fs).
     - serious
     - Not fixed after three attempts (note "LO duty follows the MOS skew"). A duty loop
       around lo_input could not be both stable and fast enough. A splitter sized to track
       the skew removed 7 ps of the 26 ps sf-to-fs spread for 37 ps of extra delay. A replica
       bias of the input inverter held 50.05 +/- 0.01 % at tt, sf and fs, but widened the
       offset spread over mismatch from 4.0 to 5.3 ps, so it was not merged. At the switch
       gates the offset of the built circuit is -13.4 ps at sf and +12.4 ps at fs, and lo2 is
       -36.2 and -37.3 dB against the -35 dB row.
     - Run outside CI: the startup bench's duty and the balance deck at sf and fs (note
       "Crossings" and note "LO duty follows the MOS skew"). Open in ``signoff/pending``.
   * - C8
     - The starved delay followed the resistor corner; the crossings with passives against
       transistors lost codes 0 to 3 or the span.
     - serious
     - Code 0 is set mainly by logic stages and the near-threshold last stage, not by the
       resistor. The code range still follows rppd.
     - Run once outside CI: the codes bench at ss with bcs passives and ff with wcs passives
       (note "Crossings").
   * - V1
     - Four starving devices of 2.2 and 4.4 um² give about 5.5 ps of width σ.
     - serious
     - Each line has its own starving devices of 12 um² (NMOS) and 6.4 um² (PMOS); sharing
       them failed (N4).
     - Runs now: the balance bench, lo2 and width difference for each of 20 samples.
   * - V2
     - The first path moved 1.6 ps/mV at vdd_f at ss_cold.
     - serious
     - As C5.
     - Runs now: the ripple bench, ``path_ps_per_mv`` at every corner.
   * - V3
     - A shallow code-0 runt dies at ss_cold.
     - serious
     - Code 0 is a runt by design (N2); its depth is held at ff_cold and ss_cold by the
       near-threshold last stage of each line.
     - Runs now: the codes bench at ss_cold and ff_cold prints ``duty_0``: 0.045 and 0.0064
       in the CI run.
   * - V4
     - One effective width per code missed the first circuit's code 0 by 3.7 dB.
     - serious
     - The plan's fix, each switch's conductance at its own source level with the recorded
       common mode, is not enough here. The outputs' common mode swings from -0.22 V to
       1.12 V, so each switch turns on with about 1 V across it. A linear conductance model
       read 0.9 to 1.7 dB low. The model now solves the core as a nonlinear periodic circuit
       from device tables, gate charge and the outputs' capacitance against voltage, all
       taken at the same corner by the codes bench (note "A linear switch model reads 1.5 dB
       low"). The gate waveforms come from the codes transient itself. Code 0 agreed first
       at ss_cold and ss_hot (-0.33 and -0.38 dB).
     - Runs now: ``model_error_db`` of the codes bench at every corner (model_agreement
       row), 0.46 to 0.62 dB in the CI run.
   * - V5
     - Mirroring NAND A onto NAND B doubles the coupling term.
     - serious
     - Each NAND2 is drawn on the axis and symmetric about it; NAND B is the vertical
       mirror of NAND A.
     - Runs now: gate_coupling and input_coupling rows of ``signoff/mixer_core.toml`` (0 fF
       on the extracted core), and the carrier row on the extracted core.
   * - V6
     - D7 of 0.10 to 0.11 at tt gives 0.154 at ss_cold.
     - moderate
     - As C3.
     - Runs now: duty_best at ss_cold.
   * - V7
     - Starving devices sized for V1 slow the code bias to about 13 ns.
     - moderate
     - The bias diode bank carries about 30 to 120 uA, so vbn settles with τ near 2 ns.
     - Runs now: ``settle_ps_K`` of the angle_gen_widths bench (a block bench, run by
       ``signoff sim``; the width 2 ns after a code change less the width 6 to 10 ns after it,
       -1.8 to -3.0 ps at tt, run once outside CI for the note "Crossings"). The figure also
       holds the 25 ns settling of vbx after power-up, so it overstates the code bias's own
       settling; a longer hold at one corner has not been run.
   * - V8
     - The splitter branches differ, so the systematic width difference is balanced at one
       corner only.
     - moderate
     - Removed at its root by N3: the widths do not pass through the splitter's skew.
     - Run once outside CI: width_a and width_b at sf and fs (note "Crossings").
   * - N1
     - Foot stacks in one fixed order (ga_n on top) make A and B different: -28.5 dB of
       2fLO at D near 0.01 with ideal, matched squares.
     - serious
     - Two stacks per output, one in each order (note "Foot stacks in one order made A and
       B different").
     - Runs now: the balance bench's lo2 and width difference.
   * - N2
     - The plan's code 0, a pulse that reaches within 0.1 V of ground with 25 ps edges,
       conducts about 0.02 of a period, which limits the span to 8 to 10 dB.
     - serious
     - Code 0 is a runt whose conduction must sit between 0.005 and about 0.009.
     - Runs now: the codes bench, ``duty_0`` and the span at every corner.
   * - N3
     - With the plan's crossed derivation (A from t and cd, B from c and td), each width holds
       the splitter's branch skew twice.
     - moderate
     - Each pulse comes from one phase: ga_n = nand(t, tdn), with tdn the inverted, delayed t.
     - Runs now: width_a and width_b in the codes bench; 0.3 ps apart at tt.
   * - N4
     - Starving devices shared by both lines act as a charge reservoir that favours one line:
       15 ps of width difference at code 7 (scratch).
     - serious
     - Separate starving devices per line (note "Starving devices shared by the two delay
       lines").
     - Runs now: width_a and width_b in the codes bench.
   * - N5
     - The code-0 overlap follows the MOS speed, but the switch turn-on also follows \|Vtp\|
       and vdd - vcm, so code 0 cannot sit in its 2 ps window at every corner.
     - serious
     - Five attempts recorded in the note "Code 0 does not track the switch turn-on over
       temperature"; the design keeps every code alive and the steps positive instead.
     - Runs now: the codes bench. cg3_span stays open with its figures.
   * - N6
     - With the LO stopped the circuit draws 219 uA (ss_cold) to 1288 uA (ff_cold), because the
       self-biased input inverter and the chains behind it rest near their trip points, and
       there is no power-down input.
     - moderate
     - Not changed. The datasheet states the current and that the supply must be switched off
       to save it.
     - Run outside CI: the standby bench at the four corners (``signoff sim``).
   * - N7
     - The vdd_f filter is one pole near 7.5 MHz, so supply ripple below it reaches the LO path
       unfiltered. The model puts a 10 mV tone at 1 MHz at -18.8 dBc at ss_cold, while the
       ripple row looks at 35 MHz only.
     - moderate
     - Not changed. The datasheet asks for less than about 2 mV of ripple below 10 MHz.
     - Run outside CI: the record "Ripple spur against frequency" (``make records``), from
       the edge modulation in the CI run's ripple waveforms.
   * - N8
     - The carrier was read against cg3 times the source's 200 mV, but the pins see 166 mV, so
       it read 1.6 dB low (truly -29.7 dBc).
     - moderate
     - The pins' peak as reference; switches in 16 fingers of 2 µm.
     - Runs now: the balance bench; a tones case.

Review of the second circuit and of the conduction-loop plan
------------------------------------------------------------

The second circuit's CI run (pulses cut at the switch gates, mixer_core drawn) was read with
runs outside CI, and the plan for a conduction loop was read against it. L5, L6 and D5 belong to
the model's block runs and the carrier margin, which come after the loop. Figures named
"scratch" come from netlists run outside CI, as the notes describe.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The span cannot be held open-loop. The core alone needs 20 ps (ff_cold) to 57 ps
       (ss_cold) of NAND2 input overlap before it conducts, because the gate must first fall
       from vdd to vbb - \|Vtp\|, so code 0 conducted 0.0064 to 0.045 of a period and the span
       read 2.15 to 11.12 dB.
     - serious
     - Lock the conduction: angle_lock senses three core switch fingers on each gate against
       a reference finger held on, and trims the common starving bias of both lines (notes "The
       first conduction loop did not settle" and "The conduction loop: what failed on the way
       to angle_lock").
     - Runs now: the codes bench at every corner (CI run of commit 42e7e7e): code 0 locks at
       0.0045, 0.0051, 0.0054 and 0.0048 of a period at tt, ss_hot, ss_cold and ff_cold, and
       the span reads 14.59, 13.65, 12.97 and 14.16 dB against 12 dB. ss_cold is just under
       the 13 dB aim. Four of the five crossings hold 12.4 to 15.0 dB; at ff with 1.08 V and
       85 °C the loop misreads the conduction and the span is 1.95 dB (note "Crossings", open).
   * - L2
     - The startup bench ramped vdd_f directly. With the filter in the bench the LO took
       72.6 ns at tt to settle within 0.25 % of its duty, against 50 ns, and the old check
       accepted 1 %.
     - serious
     - The bench ramps the vdd pin of the whole top level through the filter and measures to
       0.25 %. A power-up bypass across the filter resistor charges vdd_f (note "Start-up
       through the vdd_f filter"). Its first trigger, an RC from the vdd pin, missed slow ramps
       and was replaced for F7.
     - Runs now: the startup bench at every corner, 15.1 to 23.9 ns for the worse of a 10 ns
       and a 100 ns ramp in the CI run of commit f388c4f. The loop's lock time is printed once
       the loop has locked within the run: 61.0 to 101.1 ns after the 10 ns ramp where it has,
       not at all at ss_hot and ss_cold (CI run of commit 42e7e7e, ``signoff/pending``,
       startup_lock_time).
   * - L3
     - The ripple figure carried the settling of vdd_f. Without ripple the spur bins already
       read -47.8 dBc at ss_cold over 50 to 250 ns, so the -30.04 dBc of the row was decided by
       about 1 dB of settling.
     - serious
     - The ripple bench runs 350 ns and measures over 150 to 350 ns, and prints both spur bins.
     - Runs now: the ripple bench at every corner, with the loop closed (-43.3 to -31.4 dBc,
       CI run of commit 42e7e7e). The same deck with no ripple read the spur bins at or below
       -77.1 dBc at every corner before the loop (note "Ripple spur from a settled supply"); it
       was not rerun with the loop.
   * - L4
     - The top step is 0.027 dB at ss_cold (code 6 to 7), and the model reads it as -0.009 dB,
       so the monotonic row can flip on any small change.
     - serious
     - Conduction targets spaced on the transistors' cg3 curve, code 7 near 0.10 and every step
       at least 0.5 dB. The curve exists (core sweep): 0.10 gives -9.4 to -10.7 dB and 0.005
       gives -25.0 to -26.0 dB at the four corners. The sink legs give sensed conduction
       targets of 0.0039 to 0.084 in steps of 1.56.
     - Runs now: the codes bench prints every step. The smallest step reads 1.41, 0.79, 1.39
       and 1.31 dB at tt, ss_hot, ss_cold and ff_cold (CI run of commit 42e7e7e).
   * - P1
     - Gates held just above conduction from a replica rail: a NAND2 whose pull-ups sit on a
       0.34 to 0.66 V rail cannot pull the gates back up, and with an ideal pull-up a 20 ps
       code 0 still spread 11 dB in cg3 over the corners.
     - serious
     - Dropped in favour of the loop of L1.
     - None needed.
   * - D1
     - Targets taken from the ideal-switch deck misplace code 0, because the transistors give
       more cg3 at small conduction (-22.6 dB at 0.0064 at ff_cold against about -29 dB).
     - serious
     - Targets from the transistors' curve at each corner. The core sweep puts -24 dB at a
       conduction of 0.0066, 0.0072, 0.0062 and 0.0063 at tt, ss_hot, ss_cold and ff_cold, and
       the ss_hot curve from 0.003 to 0.007 was run first.
     - Run outside CI: ``make core_sweep`` (record "cg3 against conduction, mixer_core
       alone"). The sf and fs corners and mismatch were not run.
   * - D2
     - A sense drain 0.45 V below its source reads runts at 0.53 to 0.80 of the bench's
       conduction.
     - serious
     - Sense and reference drains near vcm_s - 10 mV. The first cut showed a second error: a
       sense drain on 0.8 pF settles 3.1 mV above the drain voltage that an ideal source gives
       for the same mean current, because the gate's fall pulls it down during each pulse
       (scratch, tt). The sense must hold the drop during the pulse, not only on average.
     - Runs now: the drop is about 40 mV and is the same for the sense and reference fingers,
       because the reference drain follows the sense node. The bench conduction at code 0 reads
       1.15 to 1.40 times the sensed figure over the corners (codes bench, CI run of commit
       42e7e7e), so runts are weighted 0.71 to 0.87, a spread of about ±10.2 % against ±10 %
       (``signoff/pending``, sense_twins). At code 7 the ratio is 0.97 to 0.99.
   * - D3
     - The loop gain spreads about 5:1 over codes and corners and the loop carries about
       0.55 ns of delay.
     - serious
     - A preset of the bias per code and a gain scaled with the code. The first cut had
       neither and either ran a relaxation cycle or slewed for 100 ns (scratch, tt); at code 0
       the largest error current is the 100 nA sink, so the sense node moves by about
       0.12 mV/ns.
     - Runs now: the preset bank of angle_lock (rppd into a code-weighted diode bank), a
       transconductor tail that follows the preset, and an integrator of 0.7 pF for codes 0 to
       3 and 2.6 pF for codes 4 to 7. The lock bench gives the step responses (CI run of commit 42e7e7e): the step
       from code 7 to code 0 leaves a slow tail at tt and ss_hot (``signoff/pending``,
       lock_time_down).
   * - D4
     - Three bit-weighted legs are linear in the code and cannot make a geometric ladder.
     - serious
     - Eight legs behind a 3-to-8 decoder of series NMOS switches (2, 3, 5, 7, 11, 17, 26 and
       40 units against 200 for the reference in the first cut). Built as 2, 3, 5, 7, 12, 18,
       28 and 45 units against 83.
     - Runs now: the codes bench, every step, at every corner.
   * - D6
     - The codes bench called a code dead below 0.005 of a period, a round number that a
       code-0 band of 0.005 +/- 15 % crosses.
     - serious
     - A code is dead when its cg3 is below -40 dB, 13.8 dB above the largest residue of
       switches that never turn on (-53.8 dB at ss_hot) and at least 13.1 dB below the cg3 at
       0.00425 of a period.
     - Runs now: the codes bench, with short tests of the floor in both orders. The residue per
       corner is in the core sweep record.

Review of the first loop cut
----------------------------

The circuit with the first power-up bypass was read with its clean-clone CI run, the note "The
first conduction loop did not settle", and runs outside CI (``make setup`` under the machine's
system Python, and the startup deck with slower ramps). A second reading, with short kit runs
and a behavioural model of the loop built on the first cut's table of conduction against
current, added G1 to G4. F1 to F5 and G1 to G4 belong to the conduction loop, which is now in
the circuit (angle_lock); their last column gives the CI run of commit 42e7e7e that covers them
and what stays open in ``signoff/pending``. F6 and F7 are closed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The sense signal is too small. One finger at 10 mV gives code 0 about 100 nA, which
       moves a 0.8 pF sense node by 0.12 mV/ns, so the first cut waited tens of nanoseconds
       for its own error after an overshoot into a dead code.
     - serious
     - Three or four core fingers per gate at a 19 to 30 mV drop, at least 0.5 µA at code 0
       at every corner, adding at most a quarter to the switch gate's capacitance. The
       integrating capacitor is not the sense node.
     - Runs now: three fingers per gate at a drop of about 40 mV. The lock bench reads the sense
       current at code 0 as 1.11, 1.07, 0.80 and 1.95 µA at tt, ss_hot, ss_cold and ff_cold.
   * - F2
     - The sense drain read the conduction 1.7 times high. The gate's edges couple charge onto
       a drain on 0.8 pF, which sat about 3 mV off during each pulse, so code 7 locked at
       0.060 instead of 0.10.
     - serious
     - Sensed against bench conduction within ±10 % at each code over the corners, with the
       targets read on the sensed figure. G1 gives the way to hold the drain.
     - Runs now: the codes bench prints both per code. The sense node is the loop's
       integrator and the reference drain follows it, so a kick moves both drops alike. Bench
       over sensed conduction reads 0.71 to 0.87 at code 0 and 0.98 to 1.02 at code 7 over the
       corners, a spread of about ±10.2 % at code 0 (open, ``signoff/pending`` sense_twins).
   * - F3
     - The error current scales 20 to 1 from code 7 to code 0 and the plant's slope 4 to 1,
       so a fixed integrator relaxes at code 0 or slews at code 7.
     - serious
     - The code's decoder scales the error into the integrator, so the crossover spreads at
       most 2 to 1 over codes and corners.
     - Runs now: the integrator is 0.7 pF for codes 0 to 3 and 2.6 pF for codes 4 to 7, whose
       gain is about three times higher, and the sink legs follow the code about 4 ns late, once
       the preset has moved the lines, so a step does not wind the integrator up (note "The
       conduction loop after a code step"). The lock bench (CI run of commit 97a2ccf) reads 30.3 to 49.5 ns up with at
       most 8.4 % overshoot (lock_overshoot met at every corner), and 64.5 to 66.1 ns down at tt, ss_hot and ss_cold;
       at ff_cold the last periods drift 0.16 to 0.20 % and no lock time is printed (open, lock_time_down).
   * - F4
     - A ±20 % trim cannot reach code 0, which needs 42 µA (ss_cold) to 102 µA (ff_cold) of
       starving current with the first cut's lines.
     - serious
     - A per-code preset with a trim of ×0.8 to ×3, the trim device conducting over all of it.
     - Runs now: trims beside all three starving devices of each line (two NMOS, one PMOS), and
       the lock bench prints vtrimn per hold (0.60 to 0.76 V, inside the transconductor's range
       at every corner). A preset of 45 µA was a dead line at ss_cold (note "The conduction
       loop: what failed on the way to angle_lock"), so every preset now sits on the conducting
       side.
   * - F5
     - At the operating point the LO is at rest, the sense carries nothing and the integrator
       rails. The first cut was still 0.2 V short after 200 ns.
     - serious
     - The integrator clamped inside its trim range at rest, code 7 locked within 1 % by
       45 ns from the operating point and every code within 80 ns after a code change.
     - Runs now: a comparator clamp holds the sense node 80 mV below vcm_s at rest, and an
       overrange clamp keeps it 10 mV below vcm_s. Code 7 is not yet locked by 45 ns from the
       operating point: the startup bench reads 61.0 to 101.1 ns after a 10 ns ramp, or no lock by 140 ns at ss_hot and ss_cold, (CI run of commit 42e7e7e), because the
       lines conduct 0.3 of a period before the trim acts and the trim overshoots (open,
       startup_lock_time).
   * - F6
     - ``make setup`` stopped on a machine whose python3 is the system's own, because pip
       refuses to install into an externally managed environment (PEP 668).
     - moderate
     - ``make setup`` makes a virtual environment in the checkout (``.venv``) and installs
       ``requirements.txt`` there. The Makefile puts its ``bin`` first on the PATH that it
       hands to signoff, so the posts and the codes command bench run from it too. The
       klayout step still uses ``$PYTHON_EXE``.
     - Runs now: ``.ci/run`` in a clean clone with an empty HOME, with the system directories
       alone on PATH (commit f388c4f, system Python 3.13) and with the machine's usual PATH
       (README, "Run cost").
   * - F7
     - The power-up bypass fired only on a fast ramp. Its trigger was a capacitor from the vdd
       pin, so a 100 ns ramp lifted pu_sense to about 0.2 V, vdd_f ended the ramp 0.21 to
       0.25 V low, and the LO took 50.2 ns at ss_cold.
     - serious
     - The bypass follows the drop across the filter resistor (leaf ``powerup_bypass``). A
       comparator with hysteresis turns it on above 8 % of vdd and off below about 5 %, both
       above the 31 to 40 mV that the chain's current puts across the filter. The startup
       bench runs a 10 ns and a 100 ns ramp, and the row reads the worse (note "The power-up
       bypass fired only on a fast ramp").
     - Runs now: the startup bench at every corner, both ramps (CI run of commit f388c4f:
       13.8 to 23.9 ns after the 10 ns ramp, 10.1 to 15.1 ns after the 100 ns ramp); the ripple
       bench prints ``bypass_gate_mv`` (at most 0.16 mV) with the spur and path figures of the
       first bypass kept. Run once outside CI: a 1 µs ramp and a drop to 0.6 V at tt and
       ss_cold, settled within 1.4 ns of the ramp's end and 17.7 ns of the return (note
       "Start-up through the vdd_f filter"). Every case is inside the plan's later budget of
       45 ns for every ramp from 10 ns to 1 µs, which replaced the row's 50 ns as the aim.
   * - G1
     - A held drain cannot be both accurate and fast at code 0. A runt on four fingers couples
       7 to 9 fC into the drain per pulse against about 0.7 fC of code-0 signal, so holding the
       drain within 5 % needs about 8 pF and codes 0 and 1 settle in 75 to 180 ns.
     - serious
     - A twin finger on the same gate sourcing the drop the other way, the loop integrating
       the difference, so the coupled charge cancels to first order and each sense node stays
       under about 0.5 pF.
     - Not built as planned: no twins. The sense node is the integrator (0.7 pF, 2.6 pF for codes 4 to 7) and the
       reference drain follows it through an amplifier, so the drop needs no holding. The lock
       bench reads the sense node's swing at code 0 as 4.0 to 6.8 mV over the corners, and the
       sensed-to-bench spread is the one of F2 (open, sense_twins).
   * - G2
     - The phase budget left out the starving-bias node (τ = 0.6 to 1.7 ns), which caps the
       crossover at 29 to 38 MHz and leaves code 0 settling 49 to 69 ns after a step from
       code 7 at the slow corners.
     - serious
     - Every node from the integrator to the delay stages in the phase budget, and a trim
       path with τ ≤ 0.25 ns. The loop's power budget rises to 0.6 mW for it.
     - Runs now: the trims reach the lines through small diodes on 0.25 pF (about 0.5 ns);
       the common bias carries only the preset. The preamplifier ahead of them now has 12 kΩ
       loads (about 0.1 ns), after a 30 kΩ version left the trim 3 to 4 ns behind the sense node.
       The ripple bench runs with the loop closed (-31.4 dBc at ss_cold). Longer trims for matching
       (16u/0.5u, then 4u/0.5u) made the loop ring or moved its range (scratch), so the short
       trims stay; the 2fLO row is met on the draw of the CI run of commit 42e7e7e (-39.4 dB worst). The lock
       bench prints the loop's power (0.19 to 0.49 mW) and the fLO tone on its bias nodes
       (at most 0.070 mV, budget 0.25 mV); the 2fLO tone on vbn is about 6 to 7 mV and moves both lines
       alike.
   * - G3
     - A preset at the geometric centre of code 0's range is a dead line at the slow corners,
       so a step to code 0 starts with the error stuck at the target and the loop slews.
     - moderate
     - Each code's preset on the conducting side at every corner (code 0 near 40 µA), the trim
       reaching up to ×3.
     - Runs now: the lock bench steps 0 to 7 and 7 to 0 at every corner, and the codes bench
       steps up through every code; every code locks on its conducting side.
   * - G4
     - vcm_s sags 4 to 8 mV during the code-7 sense pulses, so code 7 reads 8 % (ss) to 17 %
       (ff_cold) low.
     - moderate
     - At least 20 pF of MIM on vcm_s, unless the twins of G1 hold it within 1 mV.
     - Runs now: vcm_s carries 20 pF of MIM from 300 Ω per pin. At code 7 the bench over sensed
       conduction reads 1.02 at ss_cold and 0.98 at ff_cold (codes bench).
