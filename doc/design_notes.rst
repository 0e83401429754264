Design notes
============

Each failure met while building the first cut is kept here with its cause and its fix. Figures
are from the schematic, simulated with ``signoff sim`` on single testbenches.

Wide single-finger PMOS
-----------------------

A first M6 of W = 80 um in one finger needed V_SG near 0.85 V for 350 uA. A sweep showed that a
single sg13_lv_pmos finger wider than about 10 um carries less current than a narrow one (at
V_SG = 0.5 V, W = 40 um in one finger gave 2.7 uA, four fingers of 10 um gave 71 uA). Every
device is therefore drawn with fingers of 10 um or less, and the unit devices are one finger of
4 or 5 um where possible.

Bias currents off by 30 to 50 %
-------------------------------

With the reference unit at L = 1 um, the sinks that feed the PMOS diode and the M3 stacks sat at
up to 0.75 V against 0.25 V on the reference diode. Channel-length modulation raised their
currents by 30 to 50 % (the pfold diode took 14 uA for 10 uA), which pushed the folding current to
70 uA and raised V_D1 of both stacks by about 2 phi_t. The reference unit is now L = 2 um, and the
sink that feeds the PMOS diode is cascoded from a second diode stacked on the reference. The bias
currents are now within 2 % of 10 uA at tt.

Bias starved at slow_cold
-------------------------

After the cascode diode was added, the reference stack put ncas near 0.6 V. At slow_cold the NMOS
series switch in the ibias path then had less gate drive than its threshold, the bench mirror ran
out of compliance and every current fell to about a tenth. The switch is now a transmission gate
whose PMOS has its well on ibias.

Open at the first cut
---------------------

The items below are still open and stand in ``signoff/pending``.

- At fast_hot the PMOS cascode M2p on the out1 side has 85 mV across it and is in triode, so the
  open-loop gain falls to about 46 dB. At slow the NMOS side has about 0.19 V and the gain is
  about 61 dB. Both stacks need about 0.35 V each for V_D1 at 125 C with A = 20 and a 5 phi_t
  margin, which leaves less than the 0.10 V spread of V_SG6 between ss and ff.
- At fast_hot the diode-side M1n sits at V_DS = 0.13 V against 0.36 V on the cascoded side. Its
  current is 15 % lower, and the output is 7 mV high. Lengthening M1n to 6 um did not change it,
  because most of the difference comes from the diode being too close to its own saturation at
  ff and 125 C.
