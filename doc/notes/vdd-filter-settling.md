# vdd_f settling inside the measurement windows

After the vdd_f decoupling was raised to 1.2 nF for the ripple row, the sideband run at ss_cold
reported its 2.40 GHz product at -30.9 dBc (nominal circuit, sine baseband), where the same run
with the smaller filter had read -52.9 dBc. At tt it rose from -66 to -42.6 dBc.

Cause: the operating point is taken with the LO at rest, so the LO chain draws almost nothing.
Once the LO runs, the supply current steps to about 1 mA and vdd_f falls by about 30 mV with the
filter's 36 ns time constant. At 50 ns a quarter of that step is still settling, so the pulses
drift in time across the window and the two sidebands leak into the neighbouring bins. The
balance and codes windows, which sat between 50 and 80 ns, saw the same drift.

Fix: the balance bench now measures over 150 to 160 ns (baseband at vcm) and 170 to 180 ns
(200 mV DC), and the codes bench holds code 0 until 150 ns and measures each code from 140 ns
on. The ripple bench now runs for 350 ns and measures from 150 ns on (note "Ripple spur from a
settled supply"). The sideband bench keeps the specification's 50 ns discard and 200 ns window,
so its reported carrier and fLO products still carry some of the drift at the slow corners;
the conversion gain moved by less than 0.1 dB. With vdd_f settled, every code still conducts at
tt (code 0 at an effective conduction of 0.022, span 12.8 dB), but with little margin over the
driver's minimum pulse (see the note "Narrow codes did not reach the switches").
