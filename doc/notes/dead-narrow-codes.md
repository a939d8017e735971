# Narrow codes did not reach the switches

With the first angle_gen netlist, the codes bench at tt showed no conduction at all for codes 0
and 1 (effective conduction below 1e-7 of a period, cg3 near -200 dB). The block bench of
angle_gen had shown clean pulses of 84 ps (code 0) and 92 ps (code 1) at pa_n into the first
driver inverters, so the pulses were lost in the driver.

Cause: the driver and the core's last inverter form four stages of fanout about 3 into roughly
200 fF of switch gates. Each stage of this chain has a delay and an edge of 35 to 47 ps at tt
(measured stage by stage with a 300 ps pulse). A pulse must be wider than about two edge times to
cross such a stage, so the chain swallows pulses under roughly 100 ps at pa_n. The code-0 pulse
at pa_n is also nearly triangular, because the trailing edge starts before the leading one has
settled. An ideal 60 ps pulse with 20 ps edges at pa_n did not pull ga_n below 1.15 V, and a
driver twice as wide did not help, since the limit is set by the fanout per stage, not by the
absolute size.

Fix in this first cut: the always-on diode of the code bank was widened from 3 um to 4.2 um and
the bias resistor shortened from 95 um to 80 um. That moves every code up by the driver's
minimum pulse while keeping the code-7 duty near 0.12 at tt. Every code then conducts at tt,
with a span of 12.7 dB (scratch codes run, schematic).

What remains open: at ss_hot and ss_cold the chain is slower and codes 0 and 1 still do not
conduct, and at ss_cold the best-code duty rises just above one-sixth. The codes bench now
prints `dead_codes` and gives no span or step when any code is dead, so these rows stand in
signoff/pending with that reason. The proper fix is a driver with a lower fanout per stage (or a
smaller switch load), so that the minimum pulse falls well below the code-0 width at every
corner. It belongs to the next design step.
