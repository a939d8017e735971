# Ripple spur at ss_cold with the near-threshold line stage

The last stage of each delay line is starved by an NMOS whose gate, vbx, is a fixed fraction
of vdd_f. At ss_cold that device runs near threshold, so a supply ripple on vbx moves the pulse
end strongly. The first CI run of the revised path (schematic leaves, extracted core, vdd_f
filter of 17.4 ohm) read -29.2 dBc of ripple spur at ss_cold against -30 dBc, with the path
moving 0.288 ps/mV at the vdd pin.

## Fix

vbx is filtered at its source: the divider RX1/RX2 (about 6.5 kohm Thevenin) now has 3.6 pF of
MOS decoupling (MCX, 40 um by 10 um), a 25 ns filter. A 29.5 ohm vdd_f filter was tried as well
and moved the spur by only 0.4 dB, so the filter stays at 17.4 ohm, which keeps the drop under
40 mV at ff_cold. The final CI run reads -30.04 dBc at ss_cold, met by 0.04 dB. The stage that
carries the remaining 0.288 ps/mV has not been found, so this row has almost no margin.
