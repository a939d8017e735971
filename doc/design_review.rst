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
       conduction of every code. It reads 0.120 at tt, 0.157 at ss_hot and 0.168 at ss_cold,
       so the duty_best row is still open at ss_cold.
   * - R3
     - Seven CMOS stages on a rippled supply move the pulses by 0.55 to 0.73 ps/mV, so a
       10 mV ripple gives spurs of -27.6 to -25.2 dBc against -30 dBc.
     - serious
     - The whole LO chain runs from vdd_f, an RC-filtered copy of vdd (kit rppd of 29.5 ohm,
       1.2 nF of MOS decoupling, RC of 36 ns, drop near 30 mV at tt). The first filter
       (RC of 14.6 ns) left -25.9 dBc at ss_cold.
     - Runs now: the ripple bench at every corner prints ``spur_dbc`` (-31.2 dBc at ss_cold,
       the worst) and the LO path's ``path_ps_per_mv`` at the vdd pin (0.20 at ss_cold).
   * - R4
     - The code-0 pulse never reaches the rail, so a width-and-edge model misses the
       transistors by 15 to 25 dB and the span rests on feed-through.
     - serious
     - Each code is defined by its effective conduction (switch conductance integrated over
       a period over its full-on value). Code 0 is a pulse of about 40 ps at ss_cold that
       conducts at every corner.
     - Runs now: the codes bench prints the effective conduction of every code at every
       corner, and ``dead_codes``. Codes 0 and 1 do not conduct at ss_hot and ss_cold,
       because the driver chain swallows pulses under about 100 ps, so R4 is still open
       there. Not built yet: the Fourier model and the model_agreement row.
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
     - The carrier is referenced to cg3 of the same sample times 200 mV.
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
       at vcm +/- 100 mV, so the model can take both.
     - Runs now: ``duty_hi_K`` and ``duty_lo_K`` of the codes bench at every corner. Not built
       yet: the model's use of them and its comparison at code 0, ss_cold.
   * - S2
     - No bench holds the extracted mixer core to the carrier or gain rows, so a 3 fF
       asymmetry in the crossed A/B wiring (carrier near -28 dBc) would pass.
     - serious
     - The mixer_core configuration will run the sideband and balance benches on the whole
       circuit with the extracted core, held to the same limits.
     - Not built yet: the layout and that configuration (listed in ``signoff/pending``).
