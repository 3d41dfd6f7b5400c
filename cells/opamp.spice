* ---------------------------------------------------------------------
* opamp.spice    opamp with its common-mode loops closed
* ---------------------------------------------------------------------
* The drawn cell opamp_core brings the loop points out as pins, so the
* stability bench can open them. This level joins them.

.subckt opamp inp inn outp outn vocm ibias en u1 u2 fix vdd vss
xcore   inp inn outp outn vocm ibias en u1 u2 fix vdd vss cm1 cm1 cm2 cm2 opamp_core
.ends opamp
