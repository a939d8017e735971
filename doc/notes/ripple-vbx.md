# Ripple spur at ss_cold with the near-threshold line stage

The last stage of each delay line is starved by an NMOS whose gate, vbx, is a fixed fraction
of vdd_f. At ss_cold that device runs near threshold, so a supply ripple on vbx moves the pulse
end strongly. A whole-circuit `signoff run` in the working tree (schematic leaves, extracted
core, vdd_f filter of 17.4 ohm) read -29.19 dBc of ripple spur at ss_cold against -30 dBc, with
the path moving 0.288 ps/mV at the vdd pin.

## What was tried

- vbx filtered at its source: the divider RX1/RX2 (about 6.5 kohm Thevenin) got 3.6 pF of MOS
  decoupling (MCX, 40 um by 10 um), a 25 ns filter. `signoff sim ... ripple --corner ss_cold`
  then read -29.57 dBc.
- A 29.5 ohm vdd_f filter on top of that: the next whole-circuit run read -29.62 dBc, so it was
  dropped again, and the filter stays at 17.4 ohm, which keeps the drop under 40 mV at ff_cold.

The final CI run, which also carries the smaller code legs and the 2.1 um stage-2 NMOS, reads
-30.04 dBc at ss_cold, met by 0.04 dB. Those sizing changes and the vbx filter were not
separated, and the stage that carries the 0.288 ps/mV has not been found, so this row has almost
no margin.

With the window moved past the settling of vdd_f (note "Ripple spur from a settled supply"), the
same circuit reads -31.22 dBc at ss_cold and the path 0.300 ps/mV, so the row has 1.2 dB to spare.
