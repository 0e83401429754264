Design notes
============

Each failure met while the first cut was built is kept here with its cause and its fix. Every
figure is from the schematic with estimated wire loads, simulated with ``signoff sim`` on one
testbench at one corner, unless the note says otherwise.

Wide single-finger PMOS
-----------------------

A first M6 of W = 80 um in one finger needed V_SG near 0.85 V for 350 uA. A sweep of the kit's
sg13_lv_pmos showed that one finger wider than about 10 um carries less current than a narrow one
(at V_SG = 0.5 V, W = 40 um in one finger gave 2.7 uA, four fingers of 10 um gave 71 uA). Every
device is therefore drawn with fingers of 10 um or less.

Bias currents off by 30 to 50 %
-------------------------------

With the reference unit at L = 1 um, the sinks that feed the PMOS diode and the M3 stacks sat at
up to 0.75 V against 0.25 V on the reference diode. Channel-length modulation raised their
currents by 30 to 50 % (the pfold diode took 14 uA for 10 uA), which raised the folding current
to 70 uA and V_D1 of both stacks by about 2 phi_t. The reference unit was made longer, and the
sink that feeds the PMOS diode is cascoded from a second diode stacked on the reference. The bias
currents are now within 2 % of 10 uA at tt.

Bias starved at slow_cold
-------------------------

The stacked reference put ncas near 0.6 V. At slow_cold the NMOS series switch in the ibias path
then had less gate drive than its threshold, the bench mirror ran out of compliance and every
current fell to about a tenth. The switch is now a transmission gate whose PMOS has its well on
ibias.

No room for both cascodes at 125 C
----------------------------------

With M1p at i_f near 7, M2p and M2n at i_f near 5 and the N of each M3 rounded up, V_D1 came to
about 0.34 V on the PMOS side and 0.41 V on the NMOS side at 1.08 V and 125 C. The cascode M2p on
the out1 side then had 85 mV across it at fast_hot, and the open-loop gain fell to 46 dB. Three
changes recovered the window:

- M1p and M1n were moved to i_f near 2, which lowers V_DSsat1 and so the V_D1 that the method
  sets.
- M2p and M2n were put in weak inversion (M = 12 and 8 on a 10 uA branch), which lowers their own
  V_DSsat, and M was chosen so that the rounded N lands close to the solved one.
- The sink of the M3p stack was cascoded like the pfold sink, and the tail reference was made
  4 um long. At fast_hot the tail had carried 70 uA and the M3p stack 12 uA, so the cascode
  branch fell to 6 uA and V_D1 of the PMOS stack came out 0.34 V against the solver's 0.27 V.

After these and a narrower M6 (V_SG6 of 0.56 V at slow and 0.47 V at fast_hot), the whole
``signoff run`` gives an open-loop gain of 71.3 dB at fast_hot and 71.6 dB at slow. The margin over
the 70 dB row is small, and the series M3 stacks still sit 20 to 30 mV above the solver's V_D1
(the inner units work near V_DS = 0, where the kit's threshold is higher).

Mirror offset when fast and hot
-------------------------------

With M1n at i_f near 2, the diode side of the mirror sat at V_DS = 0.09 V at fast_hot against
0.35 V on the cascoded side, and vout came out 9 mV high, outside the function window. A test run
with an ideal 0.24 V source between the diode's drain and its gate brought vout back to 0.901 V,
which showed that the diode was too close to its own saturation edge, while lengthening M1n had
not helped. M1n is now at i_f near 8 (two units of 9 um by 3 um a side), so the diode keeps
0.18 V when fast and hot. The cascode branch was also cut from 20 to 10 uA, which halves the
current error that a given V_DS difference makes. In the whole ``signoff run`` vout is now
0.9021 V at fast_hot and 0.8987 V at slow_cold.

Phase margin at fast
--------------------

With Rz near 2/gm6 (500 Ohm) the phase margin was 52.6 degrees at fast. The folding node (about
2 pF of drain and gate against 0.3 mS of M2p) and the mirror diode put poles near 20 to 30 MHz,
against a crossover of 8 MHz. Rz of 1.5 kOhm moves the compensation zero to about 10 MHz, where
it offsets them. In the whole ``signoff run`` the phase margin is 70.5 degrees at worst (fast_hot)
and the gain margin 17.8 dB at worst (slow_cold). A lead capacitor across Rf gained only 0.5 degree and was left out.
