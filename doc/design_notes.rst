Design notes
============

Each failure met while the buffer was designed and drawn is kept here with its cause and its fix,
in the order in which they were met. Every figure comes from ``signoff sim`` on the testbench that
its note names, run on 2026-12-25 on the design as it stood when the note was written, and a later
note says what has changed since. Up to the note on the sizer's V_D1 the figures are from the
schematic with estimated wire loads, and from the note on the transients on the extracted stage
on they are from the extracted first stage, unless the note says otherwise. From the third
attempt in DC gain standing on 0.1 V of out1 window up to The method at 5 phi_t, the design ran
at a margin of 4 thermal voltages.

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
not helped. M1n was then moved to i_f near 8 (two units of 9 um by 3 um a side), so the diode
kept 0.18 V when fast and hot. The cascode branch was also cut from 20 to 10 uA, which halves the
current error that a given V_DS difference makes. In the whole ``signoff run`` of that cut vout
was 0.9021 V at fast_hot and 0.8987 V at slow_cold. M1n later went to four units a side at i_f
near 4 (DC gain standing on 0.1 V of out1 window, below), where the diode keeps about 0.13 V at
fast_hot.

Phase margin at fast
--------------------

With Rz near 2/gm6 (500 Ohm) the phase margin was 52.6 degrees at fast. The folding node (about
2 pF of drain and gate against 0.3 mS of M2p) and the mirror diode put poles near 20 to 30 MHz,
against a crossover of 8 MHz. Rz of 1.5 kOhm moves the compensation zero to about 10 MHz, where
it offsets them. In the whole ``signoff run`` the phase margin is 70.5 degrees at worst (fast_hot)
and the gain margin 17.8 dB at worst (slow_cold). A lead capacitor across Rf gained only 0.5 degree and was left out.

DC gain standing on 0.1 V of out1 window
----------------------------------------

In the first cut the open-loop gain was 71.3 dB at fast_hot and 71.6 dB at slow, and 70.2 dB
with ss transistors against bcs resistors. At 1.08 V and 125 C the out1 window between the two
stacks was about 0.17 V, while V_SG6 moves about 0.1 V from ss to ff, so M2n came near triode at
slow and M2p at fast_hot. The aim was 73 dB at every corner and crossing, and every cascoded and
cascode device 50 mV or more above the V_DSsat that the kit's PSP model reports (``vdss``), as the
headroom testbench prints them. The attempts, each judged with ``signoff sim`` on the schematic
at the five corners:

#. M1n went from two units a side (i_f near 8) to four (i_f near 4), which lowers its V_DSsat
   and so the V_D1 that the NMOS stack must give. M2n went from eight units of 4 um by 2 um to
   sixteen of 8 um by 4 um, because the short unit's gm/gds of about 25 set the first stage's
   gain at slow, and M3n became three of the new unit with a 7.8 uA feed. The longer M2n cost
   about 4 degrees of phase margin, which an Rz of 2.1 kOhm in place of 1.5 kOhm won back, and
   M6 was narrowed from 80 um to 75 um. DC gain came to 73.5 dB at fast_hot and 75.6 dB at slow,
   with phase margin 70.9 degrees. The margins were still short: M2n 26 mV at slow and M2p
   43 mV at fast_hot.
#. M6 at the minimum length of 0.13 um, for a lower V_SG6 at slow, was tried and gave a lower
   gain at fast_hot, where M6 already runs with V_SD under its V_DSsat at 1.08 V and 125 C.
#. The method's margin went from 5 to 4 phi_t, with the diode feeds lowered to match at N = 3:
   7 uA for the M3p stack (seven fingers of the tail unit) and 6.3 uA for the M3n stack (20 of
   the 32 fingers of the folding-source unit). The margin in phi_t is worth 171 mV at 125 C but
   only 100 mV at -40 C, and both stacks had 145 mV or more to spare when hot. Lowering V_D1 by
   about one phi_t gives the hot corners 30 to 35 mV more out1 window and costs the cold
   corners about 20 mV. Every margin is now 54 mV or more at both input levels of the headroom
   testbench (M2n 58 mV at slow, M1n 72 mV at slow_cold, M2p 76 mV at fast_hot and 54.5 mV there
   with 0.5 V input), and DC gain is 76.0 dB at fast_hot, its worst corner.

The run of all rows at the five corners after the third attempt gave phase margin 71.0 degrees
(fast_hot), gain margin 19.7 dB (slow_cold), noise 16.26 uVrms (slow), settling 579 ns (slow),
wake-up 1.95 us (slow_cold) and power-down current 0.815 uA (fast at 125 C).

Settling lost to Rz
-------------------

Settling at slow rose from 563 ns in the first cut to 582 ns with the first attempt above, and
stands at 579 ns. With the first cut's output stage (M6 of 80 um, Rz of 1.5 kOhm) the same
circuit settles in 560 ns, so the loss comes from the larger Rz, which the phase margin at
fast_hot needs. Three attempts to win both back, at slow, fast and fast_hot:

#. Rz of 1.65 and 1.85 kOhm: settling 569 and 573 ns, phase margin 66.1 and 68.6 degrees.
#. M2n and M3n of 6 um by 3 um, for less capacitance on mir_out: phase margin up 2.2 degrees,
   settling unchanged at 580 ns; with Rz of 1.65 kOhm, 570 ns and 68.1 degrees.
#. M2n and M3n of 4 um by 2 um, sixteen of them: with Rz of 1.5 and 1.35 kOhm, settling 569 and
   566 ns, phase margin 68.4 and 66.9 degrees.

None keeps both the first cut's 70.5 degrees and its 563 ns, so the design keeps Rz of
2.1 kOhm, and settling keeps 421 ns of margin against the first cut's 437 ns. With the stage
extracted, settling is 582 ns at slow and the phase margin 67.5 degrees at fast_hot, about
4 degrees under the schematic because of the wiring on the folding nodes (R17). A fourth
attempt found the slow part of the settling elsewhere, in the sink gate's filter, and won the
margin back (The settling tail of the sink gate, below).

The sizer's V_D1
----------------

In the first cut the sizer's V_D1 was 6 to 19 % under the simulated one, because it took the
unit's ACM parameters for a series stack whose inner units work near V_DS = 0, and the budgeted
currents. ``sizing/stacks.py`` now sweeps each stack of N series units as it is built, and each
cascode unit with its source raised by 0.1 to 0.4 V at V_DS of 0.2 and 0.5 V, and extracts the
ACM parameters of each. The first comparison with the headroom runs read 12 to 17 % high on the
NMOS side. The headroom testbench summed the current of eight M2n units out of sixteen, so the
unit current was half the true one. With that mended, two smaller errors remained. The
folding-source units give 9.6 uA each at their 0.24 V drain against 10 uA in the reference
diode, so the branch carries 8.4 uA and not 10 uA, and the sizer's budget now says so. M2n's V_DS
runs from 0.18 V at slow to 0.59 V at fast, which moved its V_GS by up to 5 mV, so the
prediction takes M2's V_DS from the run and interpolates between the two swept drains. The
sizing report of ``make size`` now puts the predicted and simulated V_D1 side by side, within
2.3 % at every corner (largest -2.3 %, PMOS at fast_hot before the third attempt above; -1.8 %
after it).

Transients stopped on the extracted stage
-----------------------------------------

With the extracted first stage in place of its schematic, every transient testbench (function,
settle, wakeup and supply) stopped at tt with "timestep too small" within the first 25 ns of
power-down, and function at slow did not finish in 30 minutes. No node was moving there, and
ngspice named the vdd and bench source currents as the trouble. Magic extracts the stage finger
by finger, 529 devices against 91 in the schematic. The deck ran past the point where it had
stopped when the extracted junction areas were left out, and also with abstol raised from 1 pA
to 100 pA. The buffer's
configuration now sets abstol to 100 pA for every testbench, a ten-thousandth of the power-down
limit. Function then gave 0.8998 V at tt and 0.9011 V at slow on the extracted stage. Since a
later run at the default abstol (Junction areas of the extracted devices, below), only the
transient testbenches that stop without it set abstol, each in its own deck, and since the
transients start from the released operating point that is the wakeup testbench alone (Time
budget of the testbenches, below).

Junction areas of the extracted devices
---------------------------------------

The kit's sg13_lv subcircuits compute junction areas only where ``as`` is zero, so the extracted
values were checked. Magic writes ``as``, ``ad``, ``ps`` and ``pd`` on every finger device. An
M2n unit (one finger, 8 um by 4 um) gets 2.72 um2 and 16.68 um on both sides, which is its drawn
diffusion of 8 um by 0.34 um and also what the kit computes for an isolated finger. A diffusion
shared by two fingers is split between them (1.52 um2 each for M1p, half of 8 um by 0.38 um). No
device of the signal path has a zero area. Only the dummies, whose terminals all sit on their
rail, carry the rail's whole diffusion on one device (513 um2 on vdd in the first drawing), which
draws no current.

The lump cannot be drawn away. Magic merges a device's source and drain into one terminal when
both lie on one net, gives the second terminal no area of its own, and ext2spice then writes the
net's whole diffusion on the first such terminal that it meets and zero on every later one. A
dummy is dropped by LVS only when its drain, gate and source share one net, so every dummy tied to
its rail meets this. A trial with each dummy on a net of its own (drain, gate and source joined by
metal1, and nothing else) gave every dummy its own area (``as`` of 3.38 um2 on an M1p dummy) and
passed LVS, but those nets float: ``signoff run signoff/folded_cascode.toml`` stopped with
"singular matrix" on a dummy's net at slow_cold and fast, and read -142 and -145 dB of DC gain
there. The dummies stay on their rails (568 um2 lumped on vdd and 444 um2 on vss in the present
drawing).

The kit's subcircuits recompute the junctions of a device whose ``as`` is 1e-50 m2 or less and
take a zero ``ad`` as it is. ``make diffusion`` reads the netlist that signoff extracted and fails
when a zero ``as`` or ``ad`` lies on a device whose drain, gate, source and bulk are not all one
net, and also when the netlist is missing or a MOS device in it cannot be read.

With abstol at the default of 1 pA (a copy of ``signoff/nonquil.toml`` without its options, run
with ``signoff sim`` on 2026-12-25 on the extracted stage), function, wakeup and supply stopped with
"timestep too small" at tt and slow_cold within the first microsecond, and settle at tt, each on
the bench's vbench or vibias branch. Noise, openloop, loop, psrr, offset, powerdown, glitch and
model ran at all five corners with the same figures as before. abstol of 100 pA was then set in the
four transient testbenches that needed it, and no longer for every testbench.

Overshoot of the large step
---------------------------

The 150 mV output step overshoots 6.5 % at tt and 12.5 % at fast (rising), while the 10 mV step
overshoots 0.3 % at both, on the extracted stage (``signoff sim signoff/nonquil.toml settle
--corner tt,fast --samples 0``). The loop is linear for the small step, so the large step's
overshoot comes from slewing. The tail carries 60 uA against 38 uA in each folding source, so
during the step one input device takes more than its folding source gives, the cascode branch
on that side cuts off, and its folding node falls from 0.99 V to 0.73 V at tt (0.26 V). The
settle testbench prints the lowest level of both folding nodes during the large steps beside
their settled level. The input device and M1p stay saturated, and settling to 0.1 % still ends
by 0.45 us at tt and 0.36 us at fast. A folding current above the tail current would end the
cut-off, but would raise the PMOS flicker noise that sets the noise row (R1), so the design keeps
the present ratio.

The settling tail of the sink gate
----------------------------------

The model of the buffer (below) put settling of the 150 mV step at 250 ns at tt and 339 ns at
slow, against 453 and 582 ns on the transistors. The step of the extracted stage ended in an
exponential tail of about 200 ns, and the 10 mV steps settled as slowly, so the cause was linear.
The output stage, measured at its ports, showed 60 pF at vout below 1 MHz falling to 20 pF above
it. M7's gate was fed from ntail through a filter of rhigh (0.5 um by 7.5 um). Below the filter's
corner M7's gate followed vout through its overlap, and M7 then acted as about 40 pF, so the
output node held a doublet near 0.8 MHz, inside the loop's bandwidth. A test run with nsink tied to
ntail settled in 259 ns at tt. The filter is now one square of rppd (2 um by 2 um), which puts its
corner near 40 MHz. In the whole ``signoff run`` on the extracted stage settling is 262 ns at tt
and 387 ns at slow (453 and 582 ns before), wake-up 1.79 us at slow_cold (2.00 us before), the
phase margin 67.6 degrees at fast_hot, and noise and supply rejection are unchanged. This fourth
attempt wins back the settling margin of the note above.

The model against its blocks
----------------------------

The model measures each block at its ports, with the other blocks biasing it, and three
failures were met on the way.

- The output stage alone, driven at out1 at the buffer's level, put vout at 0.912 V against
  0.900 V in the buffer. The bias block feeds the M3 stacks inside folded_cascode, and without
  them its feeds ran into triode and moved ntail and nsink by 1 mV. The output stage's testbench
  now keeps the first stage in, with both inputs at the reference and its own out1 held apart.
  The output stage's out1 is swept to the level that puts vout at 0.9 V, so no block is biased
  from a run of the whole buffer (R21).
- With the rhigh filter in place, vout's capacitance read at 100 kHz was 39.5 pF more than the
  stage's own, for the reason in the note above. The capacitance that sets p2 is now read at the
  loop's crossover.
- The model's mean offset came out with the wrong sign at every corner, because the first stage's
  offset was taken as the input that nulls its current and not as the source in series with inp.
  After that, it read 0.04 to 0.2 mV from the transistors, because the loop-gain error was counted
  twice, once in the offset measured with out1 held at the buffer's level and once in G. The
  offset now goes through the divider alone.

The first loop of the model had the two poles and the zero of Rz of the two-stage Miller
amplifier as P. R. Gray, P. J. Hurst, S. H. Lewis and R. G. Meyer write it in "Analysis and
Design of Analog Integrated Circuits", 5th ed., Section 9.4, with p1 = 1/(R1 gm6 R2' Cc). Its
phase margin read 113 to 136 degrees against 67.6 to 83.8 on the transistors, for two reasons.
The zero of Rz (near 8 MHz) is placed to offset the folding node's pole, which the first stage's
transconductance shows at its ports as 40 degrees of lag at 10 MHz, and which the loop left out.
The divider's 2 kOhm also drives about 1.3 pF of input-pair gates at fb. Both are now measured
at the ports and stand in the loop as poles of their own (p3 where the transconductance lags
45 degrees, 8 to 11 MHz, and pf = 1/(Rfb Cin1), near 60 MHz). The output stage's gain gm6 R2' is
only 3 at slow, so the short form of p1 put the loop's crossover 30 % high. p1 and p2 now come
from the whole first- and second-order terms of the denominator, which carry the factor
A2 / (1 + A2). With both changes the model's crossover lies within 5 % of the loop testbench's at
slow and fast_hot and 16 % above it at fast, and its phase margin 6 to 10 degrees above the
transistors'. The folding and mirror nodes add more lag than one pole gives, which is what
remains.

The method at 5 phi_t
---------------------

The margin had been lowered to 4 phi_t to widen the out1 window (DC gain standing on 0.1 V of out1
window, third attempt). The method is now run at its specified 5 phi_t with A = 20 in every stack.
Each step below was judged with ``signoff sim signoff/nonquil.toml headroom openloop loop
--schematic --samples 0`` at the five corners on 2026-12-25. The margins are V_DS less the PSP
instance's ``vdss`` as the headroom testbench prints them, at 0.6 V input and, where named, at
0.5 V input.

============================================  ===========  ===========  ==============  ==============
step                                          gain, slow   gain,        M2n margin,     M2p margin,
                                              (dB)         fast_hot     slow (mV)       fast_hot (mV)
============================================  ===========  ===========  ==============  ==============
4 phi_t, before                               76.6         76.0         58              76 (55 at 0.5 V)
5 phi_t, N = 4 in both stacks, feeds solved   76.1         74.9         32              58 (37 at 0.5 V)
M1n of eight units a side (i_f near 2)        75.3         74.2         40              60 (38 at 0.5 V)
M2n of 32 units                               76.3         75.0         33              58 (36 at 0.5 V)
M6 of 0.3 um, 110 um wide                     76.8         74.6         52              46 (28 at 0.5 V)
M6 of 0.4 um, 150 um wide                     77.4         74.0         67              32 (16 at 0.5 V)
bias cascode by the method (below), kept      75.4         74.2         25              75 (52 at 0.5 V)
then M1n of six units a side                  75.0         73.8         34              76 (53 at 0.5 V)
then the pfold diode of 33 fingers            76.0         74.6         26              70 (48 at 0.5 V)
============================================  ===========  ===========  ==============  ==============

The extra phi_t lowers the cascodes' V_DS by 26 mV on the NMOS side at slow and by 18 mV on the
PMOS side at fast_hot, and costs about 1 dB of DC gain. None of the means that the sizing offers
wins the window back without a loss elsewhere:

- A lower inversion level of M1n (eight or six units a side) lowers V_D1 of the NMOS stack by 9 to
  12 mV, but the mirror's diode side then sits at 0.09 to 0.12 V at fast_hot, vout moves to
  0.9035 V there (0.9045 V is the limit), the phase margin at fast falls by 2 to 2.4 degrees and
  the DC gain by 0.4 dB.
- A wider M2n gains nothing, because its unit already runs in weak inversion, where the kit's
  ``vdss`` stays near 4.4 phi_t.
- A longer M6 narrows the process spread of V_SG6 only from 94 to 85 mV and moves out1 up at
  both hot corners, which the NMOS stack welcomes at slow and the PMOS stack cannot take at
  fast_hot.

The window is held at 1.08 V and 125 C by the process spread of V_SG6 (95 mV from slow to
fast_hot, almost all of it the threshold's) against about 180 mV of room between the two stacks'
V_DSsat at each corner, and the 0.5 V input of the settle testbench takes another 20 mV at
fast_hot. The design therefore keeps M1n, M2n and M6 as they were. The DC gain row and the
project's 73 dB goal hold at every corner (74.2 dB at fast_hot on the schematic, 74.3 dB on the
extracted stage), and so does every other row. The aim of R10 that every cascode keeps 50 mV above
its ``vdss`` at every corner is no longer met: M2n keeps 25 mV at slow and M2p 52 mV at fast_hot
with 0.5 V input. Both stay in saturation (V_DS of M2n is 5.1 phi_t at slow), which the DC gain
shows.

The margin in phi_t holds at the design corner, tt, as the method sets it. The sizing report's
last column gives it per corner from the headroom run: 5.2 phi_t on the PMOS stack at tt and 4.0
at slow and fast_hot, where the M3p feed, which is not cascoded (below), carries 6 % less than at
tt and the PMOS branch 20 % more. The NMOS and bias stacks keep 4.9 phi_t or more at every corner.

The bias block's own cascode
----------------------------

The pfold and icp sinks were cascoded from a second reference diode (50 um by 4 um) stacked on
the first, which nothing solved. That stacked diode put V_DS of each sink exactly at V_GS of the
reference, so the pfold current matched the bench current within 2 %. With the method, the pfold
sink's cascode (ten tail fingers in parallel) takes its gate from ncas, a diode of N = 4 series
tail fingers with its source at the sink's foot, fed 5.2 uA (k = 1.92). The feed cannot come
from a mirror of pfold, because pfold needs ncas first, and the bias would then hold a state
with no current. It comes from a branch of its own, four tail fingers that are not cascoded and
a PMOS mirror of 13 folding-source fingers, so every current follows the bench current forward.
Four tail fingers carry 5.1 uA at their 0.83 V drain against 4 uA at the reference's 0.25 V: the
kit's lv NMOS changes its current by 13 to 14 % between 0.15 and 0.45 V of V_DS at 4, 8 and 16 um
alike, so a longer unit does not help, and the budget takes the current as run.

Three failures were met, each in the headroom, openloop and loop testbenches at the five corners
(``signoff sim ... --schematic``, 2026-12-25):

- The icp sink's cascode ran in triode at slow (-112 mV of margin), because icp sits only 0.41 V
  above vss there, under V_D1 of a method-biased cascode (0.32 V) and its ``vdss`` (0.18 V). The
  icp sink is now five tail fingers with no cascode. It carries 5.9 uA at tt, 5.5 uA at slow and
  6.4 uA at fast, and the M3p stack is sized on the tt current.
- With the bias header carrying the new feed, its drop rose from 4.4 to about 7 mV, V_SG of every
  M1p rose by the difference, and the PMOS branch carried 10 uA against 8.1 uA at tt. The header
  is now 12 um wide, at the folding header's current density, and both drops agree within 0.2 mV.
- The method puts the pfold sink's drain at V_D1 = 0.19 to 0.32 V, while the reference diode's
  drain is at its own V_GS, 0.32 V at slow_cold and 0.15 V at fast_hot. The pfold current then
  runs from 7 % under the bench current at slow_cold to 11.5 % over it at fast_hot, and the PMOS
  branch from 6.3 to 9.8 uA (6.9 to 9.1 uA with the stacked diode). No arrangement of the method
  gives the reference diode the sink's V_DS, since a cascode on the reference side needs V_GS of
  the reference above V_D1 plus the cascode's ``vdss``, and V_GS is 0.15 V at fast_hot. The spread
  costs 0.7 dB of DC gain at fast_hot, and every row holds with it. A pfold diode of 33
  fingers in place of 32 won 0.4 to 0.8 dB back at the hot corners but cost 2 degrees of phase
  margin at fast and left 5.4 uA in the branch at slow_cold, so the design keeps 32.

In power-down the new feed branch adds about 0.1 uA at fast and 125 C (0.918 uA against 0.815 uA,
``make powerdown_paths``), 0.06 uA of it through the bias header. A clamp that held the feed's
gate at vdd in power-down took the header's share down to 0.016 uA but added 0.14 uA of its own,
so it was left out.

Rail drops
----------

With wire resistance extracted, the first drawing of the stage dropped 10.8 mV on vdd_fold, which
carried the whole folding current along one 0.3 um Metal2 track and a single via, against 4.35 mV
across the header alone (R19). The header now sits at the west end of its row, next to the
channel, and the footers sit at the west end of theirs. Every net that carries a bias current is
drawn as a rail in each row where a device draws from it, 1.5 um wide, or 0.8 um for mir_in,
mir_out and out1, which carry the cascode branch. Its trunk in the channel is as wide or wider,
and each change of layer is an array that fills the overlap (three Via1 cuts down each stripe
under a 1.5 um rail, up to twelve Via2 cuts from rail to trunk). The doubled stage needed the
0.8 um branch rails and 2 um trunks for srct and tail: with 0.3 um branch tracks mir_in dropped
1.73 mV, and with 1.5 um trunks tail dropped 0.92 mV.

``layout/drops.py`` solves each net's drawn wires and cuts as a resistor network. Its resistances
come from the typical block of the kit's Magic extraction table (``ihp-sg13g2-extract.tech``
under ``libs.tech/magic``): Metal1 0.110 Ohm a square, Metal2 and Metal3 0.088 Ohm a square,
9 Ohm a Via1 or Via2 cut. Each stripe draws its share of its unit's current at its first via,
and the Metal1 inside the kit's cells is left out. The currents are the largest of each over the
five corners in the schematic's headroom testbench, all at fast_hot and rounded up: tail 139.5 uA
(tail_ua), cascode branches 18.2 uA (branch_nmos_ua), M3p 6.7 uA and M3n 6.2 uA (diode_pmos_ua
and diode_nmos_ua). The drop of a net is the largest difference of potential between the points
where current enters or leaves it, its pin included. ``make layout`` prints the table and stops at
1 mV or more. On 2026-12-26, for the doubled stage:

===========  ============  ==============  ===============  =========
net          current (uA)  track (um)      trunk (um)       drop (mV)
===========  ============  ==============  ===============  =========
tail         139.5         1.5             2.0              0.845
vdd_fold     182.6         1.5             2.0              0.831
srct         139.5         1.5             2.0              0.826
fold_n       87.9          1.5             1.5              0.806
fold_p       87.9          1.5             1.5              0.799
mir_in       18.2          0.8             0.8              0.616
mir_out      18.2          0.8             0.8              0.551
out1         18.2          0.8             0.8 (east)       0.545
vss          182.1         1.5             3.0 (the rail)   0.503
vdd          182.6         1.5             3.0 (the rail)   0.488
icp          6.7           0.3             0.3              0.419
icn          6.2           0.3             0.3              0.357
foot_mir     42.6          1.5             1.5              0.298
s3n1 to 3    6.2           0.3             none             0.129
s3p1 to 3    6.7           0.3             none             0.098
===========  ============  ==============  ===============  =========

The M1p rows hold two units of one side each, in ABBA order from row to row. Rows of one unit of
each side put both folding tracks side by side along every M1p row, which coupled 277 fF between
fold_n and fold_p against 118 fF with rows of one side, and took 1.2 degrees of phase margin at
fast (63.0 against 64.3 degrees, extracted stage, in drawings otherwise alike).

Wire resistance of the drawn stage
----------------------------------

``make rc`` runs the openloop and loop testbenches at tt, fast and fast_hot with
``parasitics = "rc"`` on the drawn stage (``layout/rc.toml``, which includes
``signoff/nonquil.toml``) and again with capacitance only, and fails when the phase margins lie
more than a degree apart. Fast and fast_hot are the corners where the phase margin is least. Its
output on 2026-12-26 for the doubled stage with Cc at 12.5 pF, with 5826 wire resistors in the
extracted stage and the other blocks as schematics:

========  ============  ===========  ==================  =================  =============
corner    gain rc (dB)  gain c (dB)  phase margin rc     phase margin c     shift (deg)
                                     (deg)               (deg)
========  ============  ===========  ==================  =================  =============
tt        89.77         89.60        68.99               69.29              -0.30
fast      96.24         95.98        63.28               63.55              -0.27
fast_hot  73.03         73.12        65.61               66.20              -0.59
========  ============  ===========  ==================  =================  =============

The DC gain at fast_hot is 73.03 dB with wire resistance, 0.03 dB above the design's goal of
73 dB, which the capacitance-only run holds by 0.12 dB. The same run with Cc at 20 pF, before
the compensation was chosen, gave shifts of -0.49, -0.72 and -0.33 degrees.

Crossings
---------

Every run below is of the first stage at half its current, before the bias-presence detector;
``make crossings`` has not been run on the design as built, whose five corners already give a
wake-up of 3.46 us at slow_cold (whole signoff run on 2026-12-26).

``make crossings`` ran on 2026-12-25 (the same command with eight jobs in place of three) on the
5 phi_t design, with the extracted first stage and the other blocks as schematics. Every binding
row held at every crossing, and so did the project's 73 dB goal. The worst DC gain was 74.5 dB
(ff transistors with wcs passives at 125 C), the worst phase margin 66.1 degrees (fs with bcs at
-40 C) and the worst settling 409 ns (fs with wcs at 125 C). The powerdown row keeps its own
125 C, so each cold crossing repeats its hot twin's figure. The kit has no sf or fs corner for its
diodes, so those crossings take the typical diode models, which no block of the buffer uses. The
first run of that day printed two values of vout at ss_bcs_cold, because the function testbench
ran its transient twice (once for its ``.tran`` line and once for ``run``), and the table script
refused them. The testbench now runs the transient once. The table of that second run was
replaced by the run below.

===============  ===========  ========  =======  ========  ================  ============  ==================  ================  =============  =============  ============  =======================
crossing         transistors  passives  vdd (V)  temp (C)  vout (V)          dc gain (dB)  phase margin (deg)  gain margin (dB)  noise (uVrms)  settling (ns)  wake-up (us)  power-down current (uA)
                                                           0.8955 to 0.9045  min 70        min 55              min 10            max 20         max 1000       max 5         max 1
===============  ===========  ========  =======  ========  ================  ============  ==================  ================  =============  =============  ============  =======================
ss_bcs_hot       ss           bcs       1.08     125       0.9014 met        74.9 met      70.1 met            32.0 met          15.89 met      347 met        1.81 met      0.087 met
ss_bcs_cold      ss           bcs       1.08     -40       0.8990 met        88.4 met      67.9 met            26.0 met          9.87 met       333 met        2.20 met      0.087 met
ff_wcs_hot       ff           wcs       1.08     125       0.9026 met        74.0 met      79.8 met            28.9 met          15.61 met      394 met        1.50 met      0.545 met
ff_wcs_cold      ff           wcs       1.08     -40       0.8997 met        89.7 met      76.8 met            23.5 met          9.71 met       352 met        1.97 met      0.545 met
tt_wcs           tt           wcs       1.2      25        0.9001 met        91.3 met      78.4 met            24.5 met          12.10 met      339 met        1.87 met      0.194 met
tt_bcs           tt           bcs       1.2      25        0.9001 met        90.8 met      67.3 met            27.0 met          11.82 met      298 met        1.83 met      0.194 met
ss_wcs_hot_high  ss           wcs       1.32     125       0.9015 met        87.6 met      78.9 met            27.1 met          16.05 met      377 met        1.71 met      0.103 met
sf_wcs_hot       sf           wcs       1.08     125       0.9017 met        74.8 met      80.3 met            29.1 met          16.07 met      402 met        1.59 met      0.261 met
sf_wcs_cold      sf           wcs       1.08     -40       0.8992 met        89.2 met      78.8 met            22.6 met          10.02 met      362 met        2.08 met      0.261 met
sf_bcs_hot       sf           bcs       1.08     125       0.9017 met        74.4 met      70.3 met            31.4 met          15.76 met      339 met        1.64 met      0.261 met
sf_bcs_cold      sf           bcs       1.08     -40       0.8992 met        88.6 met      68.1 met            25.6 met          9.76 met       324 met        2.00 met      0.261 met
fs_wcs_hot       fs           wcs       1.08     125       0.9022 met        75.9 met      79.2 met            29.5 met          15.77 met      409 met        1.68 met      0.175 met
fs_wcs_cold      fs           wcs       1.08     -40       0.8996 met        89.5 met      76.7 met            23.9 met          9.81 met       364 met        2.19 met      0.175 met
fs_bcs_hot       fs           bcs       1.08     125       0.9022 met        75.3 met      69.2 met            31.8 met          15.44 met      346 met        1.67 met      0.175 met
fs_bcs_cold      fs           bcs       1.08     -40       0.8996 met        89.0 met      66.0 met            26.6 met          9.55 met       331 met        2.04 met      0.175 met
===============  ===========  ========  =======  ========  ================  ============  ==================  ================  =============  =============  ============  =======================

The table above is from ``make crossings`` on 2026-12-26 (six jobs in place of three) on the
replica-fed first stage at half its current, before the bias-presence detector. Every binding
row and the 73 dB goal held at every crossing of that run. The worst DC gain is 74.0 dB (ff with
wcs at 125 C), the worst phase margin 66.0 degrees (fs with bcs at -40 C), the worst settling
409 ns (fs with wcs at 125 C) and the worst wake-up 2.20 us (ss with bcs at -40 C). The same run
before the replica feeds (2026-12-25, the figures that this note gave first) had a worst DC gain
of 74.5 dB, phase margin of 66.1 degrees, settling of 409 ns and wake-up of 1.92 us. The
powerdown testbench took 1111 s at ss_wcs_hot_high, where its Newton iterations grow as the
floating nodes of the power-down state drift: 11,800 in the first 5 us and 86,800 in the first
10 us.

The run before the 5 phi_t margin (same day, 4 phi_t, extracted first stage) gave a worst DC gain
of 76.0 dB, a worst phase margin of 67.9 degrees and a worst settling of 419 ns.

Cascode-bias feeds that follow the branch
-----------------------------------------

The method's margin held at tt but fell to 4.0 phi_t on the PMOS stack at slow and fast_hot and
rose to 6.6 at fast. Each M3 stack was fed by a fixed mirror of the bench current (five tail
fingers into icp, 18 folding-source fingers into icn), while the branch that the stack biases is
the folding current less half the tail, so an error of a few percent in the pfold line reaches
the branch about 4.6 times larger. k, the branch over the feed, ran from 1.03 at fast to 1.70 at
slow. Every figure below is from the headroom testbench and ``make size`` (schematic) and the
openloop testbench (extracted first stage) at the five corners on 2026-12-26, unless it names
another run.

The feeds now come from a replica of one half of the stage in the bias block: 30 folding-source
fingers on pfold, 9 input fingers on vin, 7 tail fingers on ntail and 3 M2p units on icp, so that
the replica's diode carries the cascode branch scaled by about a quarter, with its folding and
tail nodes within 3 mV of the stage's own. Five attempts led there:

- A replica of a whole folding-source unit, 15 tail fingers of half width and a 3 um mirror
  carried 3.7 uA where a quarter of the branch is 2.6 uA. The half-width fingers carried 15 %
  under their share, and the bias header and footer, which now carried the replica too, dropped
  3 mV more than the stage's, so the stage's tail ran 13 % and its folding sources 9 % over the
  reference. The replica now uses whole fingers only (30 to 7, the stage's 128 to 30 within
  0.5 %), and the header (18 um) and footer (8 um) are back at the stage's current density.
- With the replica within 5 to 10 % of a quarter of the branch at every corner, the 3 um mirror
  into icp still moved k from 0.91 (fast) to 1.18 (slow), because icp moves 0.35 V over the
  corners against the diode's 0.15 to 0.3 V, and this kit's NMOS gains 5 % of current a 100 mV of
  V_DS at 3 um and 3 % at 8 or 16 um. The mirror is now 8 um long.
- Fed by the replica alone, the NMOS stack needs 18 % more k hot than cold, which a feed that
  follows the branch does not give: set for 4.9 phi_t at slow_cold it kept 5.8 at slow, where M2n
  then had no margin left (0 mV, M2n at the edge of triode). The M3n feed now takes four fifths
  from 14 folding-source fingers on pfold, which fall against the branch when hot, and a fifth
  from the replica. The NMOS stack keeps 5.2 to 5.9 phi_t and M2n 29 mV at slow.
- With the PMOS stack set to 5.3 phi_t at tt it kept 4.74 at slow and 4.83 at fast_hot, but the
  DC gain at fast_hot fell to 72.4 dB, under the project's 73 dB goal, since M2p kept 48 mV there
  against 75 mV at 4.1 phi_t. The output stage could not win it back: M6 of 65 um (out1 19 mV
  lower) gave 72.4 dB at fast_hot, since the first stage gained 1.1 dB and M6 lost 1.1 dB, and
  73.3 dB at slow; M6 at 0.3 um long gave 72.1 to 72.2 dB; 10 % more current in M7 gave 72.5 dB;
  M6 of 100 um gave 71.0 dB. M6 has only about 0.17 V of V_SD at 1.08 V, so the output stage's
  gain (about 10 dB) is set by its saturation more than by its size. The whole gain at fast_hot
  follows the PMOS stack's margin there, about 2.1 dB a phi_t (72.4 dB at 4.84, 73.2 dB at 4.50,
  73.9 dB at 4.16).
- The 8 um mirror still gave 7.5 % more feed at fast_hot than at slow against the replica, since
  the diode sits at 0.14 V and icp at 0.49 V at fast_hot. The two hot corners need the opposite:
  with a feed in one fixed ratio to the replica (a test with an ideal current-controlled source,
  not kept) the margin at fast_hot lies 0.3 phi_t under slow's. The diode and the sinks now have
  rhigh source resistors of 0.14 V, which cut the difference to 4 %.

- The replica's cascode is off while icp sits at vdd, so a small fixed sink on ntail starts it.
  With a finger of 2 um by 8 um (0.23 uA) icp took 2 us to fall far enough at slow_cold, and the
  wake-up there took 3.2 us against 2.0 us with the fixed feeds. One tail finger (1.2 uA, a fifth
  of the M3p feed) brought it to 2.3 us, and the fixed share, which falls against the branch
  when hot, took the PMOS stack at fast_hot from 4.76 to 4.62 phi_t and the DC gain there from
  73.3 to 73.6 dB.

A pfold diode of 33 fingers in place of 32 takes the branch from 8.4 to 7 uA at tt. With the ideal
feed it gave 73.5 dB at fast_hot at 4.68 phi_t, against 73.1 dB at 4.56 phi_t with 32 fingers, and
the phase margin at fast stayed at 65.8 degrees (loop testbench, extracted first stage), so the
design now uses it. The note on the bias block's own cascode had found the same diode 2 degrees
short at fast with the fixed feeds.
A 34-finger diode gave 74.9 dB at fast_hot but 63.3 degrees at fast and needs a larger feed
ratio, and was not kept.

The sizing report now gives every stack's margin as run at every corner and fails under 4.5 phi_t.
The design as built:

=========  =========  ===========  =========  ==========  ===========  =============  =========  ===========
Corner     PMOS k     PMOS margin  NMOS k     NMOS margin bias margin  DC gain (dB)   M2p (mV)   M2n (mV)
=========  =========  ===========  =========  ==========  ===========  =============  =========  ===========
tt         1.25       5.11         1.29       5.38        5.42         91.1           225        283
slow       1.35       4.68         1.48       5.23        4.95         75.6           149        29
slow_cold  1.20       5.41         1.18       5.37        5.31         89.0           356        168
fast       1.16       5.60         1.11       5.86        6.28         97.6           253        502
fast_hot   1.34       4.62         1.46       5.41        5.21         73.7           57         123
=========  =========  ===========  =========  ==========  ===========  =============  =========  ===========

The k and margin columns are from ``make size`` and its headroom runs (schematic), and the DC
gain from the whole ``signoff run signoff/nonquil.toml`` (extracted first stage), both on
2026-12-26. Before the replica (fixed feeds, the same testbenches on 2026-12-25): PMOS margin 5.18, 3.97,
5.80, 6.64 and 4.08 in the same order of corners, DC gain 74.25 dB at fast_hot and M2p 75 mV
there, M2n 25 mV at slow. The M2p and M2n columns are V_DS less the model's ``vdss`` on the out1
side with 0.6 V input. The 73 dB goal holds by 0.7 dB at fast_hot, and no lever outside the drawn
stage was found to widen it further. The wider cascodes and the lower inversion level of M1 that
would win the window back belong to the redrawn, doubled stage.

Power-down current through the reference diode
----------------------------------------------

``make powerdown_paths`` gave 0.918 uA at fast and 125 C, 0.355 uA of it entering through the
pfold and icp clamps. Device currents read from the same testbench showed where it left: the
bias footer carried 10 nA, while the reference diode carried 0.46 uA backwards from srcb, which
had risen to 52 mV, into ntail and its clamp to vss. The long lv NMOS has a V_T0 of 0.12 V at
fast_hot, so a tail unit passes about 0.3 uA at zero V_GS, and the diode, whose gate sits on its
own drain, is always at zero V_GS once srcb rises above ntail. Three changes were tried on the
schematic at fast and 125 C:

- ntail clamped to srcb in place of vss, with nsink's clamp removed: 0.692 uA. Every sink on srcb
  then sits at zero V_GS, and their leakage, not the footer, sets the current.
- The same with two footers in series: 0.689 uA, for the same reason.
- A minimum-length switch in the reference diode's drain, open in power-down, with both clamps
  kept at vss: 0.510 uA. srcb rises to 0.6 V, every sink sees a V_GS of -0.6 V, and the pfold
  and icp clamps carry 30 nA and 1 nA.

The design keeps the drain switch. With the replica feeds added, ``make powerdown_paths`` gave
0.565 uA. The replica brought two gate lines of its own (its diode, drep, and the PMOS diode of
the M3n feed, dq) and a node that floats in power-down (its tail, with frep). Clamping drep to
vss opened the same backward path through the replica's diode (0.15 uA), and clamping the
replica's tail to vss opened one through its tail fingers (0.40 uA), so the replica's diode has
a drain switch like the reference's and its tail is clamped to srcb, where the tail fingers have
no V_DS.

With every device on srcb off, srcb is held only by leakage, and the powerdown testbench took
15,000 Newton iterations for its first 8 us at tt and 125 C against 3,900 before the drain
switch (ngspice's own count). A minimum NMOS diode from srcb to vss holds srcb near 0.28 V in
power-down and carries nothing at its 4 mV in operation: 11,100 iterations, and 0.598 uA from
``make powerdown_paths``, which fails over 0.8 uA. Without the diode the figure was 0.543 uA
with 18,900 iterations. The output header (0.158 uA) and the ibias gate (0.138 uA) are now the
largest paths.

Current tolerance in power-down
-------------------------------

The transient testbenches stop at the default abstol because of the extracted M1p fingers, not
the dummies or the ``ibias`` pin, as was thought when abstol was first set (Transients stopped
on the extracted stage, above). With ``pd`` high, pfold is held a few microvolts below vdd, so
each of the 256 M1p fingers has its gate at its well's potential. Their well current then jumps
by about 40 pA from one time point to the next, while the whole supply draws a few nA. Newton
iteration cannot settle the supply currents to 1 pA, and ngspice stops with "timestep too
small" on the first source branch that it checks (vbench, vibias or vdd). The same devices as
eight 32-finger instances run clean, and so does a reproducer of 256 fingers whose gate is held
by an ideal source in place of the clamp. These runs were made on the design before the replica
feeds, with the function testbench from 0 to 1.5 us.

- Wider pfold clamps (4 and 20 um) stop at 2.8 ns.
- pfold pulled to vss in power-down runs clean at all five corners, but turns M1p on behind its
  open header, and the power-down current rose to 1.66 uA at the fast corner at 125 C (1.72 uA
  with the replica feeds).
- A follower that holds pfold 0.3 V below vdd stops at fast, and with a second one on icp it
  runs at tt but draws 0.98 uA.
- A clamp that holds ``ibias`` at vdd in power-down still stops (vibias, 18 ns), since the bench
  mirror's triode already holds the pin 3.8 uV below its supply.

The four transient testbenches therefore kept abstol at 100 pA, a ten-thousandth of the
power-down limit, until function, settle and supply were moved to the released operating point
(Time budget of the testbenches, below). At 10 pA function stopped at fast and ran past 300 s
at tt, and at 30 pA it took 170 s for 1.5 us at fast. A copy of function with the bench current
at 7 uA stopped at 86 ns at tt without abstol, and ran in 18 s at fast_hot, where a run of 30
minutes was not reproduced.
With the replica feeds, function and supply without abstol stopped at tt (167 ns) and slow_cold
(176 ns), and wakeup at tt (2.7 ns), on vibias or vbench, while fast_hot ran clean
(``signoff sim`` runs with abstol removed from the generated decks, 2026-12-26).

The doubled first stage
-----------------------

Noise of 12 uVrms at every corner needs the input noise power roughly halved, since the divider,
the folding sources and the input pair each carried about a third of it (16.2 uVrms at slow).
Every device of the first stage was doubled at its inversion level: 20 input units a side, 12
tail units, 8 M1p units, 24 M2p units and 8 M1n units a side, and 32 M2n units, with the footers
and the header twice as wide. The M3 stacks and their feeds are unchanged, since each M2 unit
carries the same current as before. The divider is three units of 1.5 kOhm (200 uA at 0.9 V),
and M7 carries 180 uA in place of 280 uA, so M6 stays at 380 uA. In the schematic (headroom,
openloop and noise testbenches at the five corners, 2026-12-26) every stack voltage lies within
2 mV of the stage at half the current, and the noise at slow fell from 16.2 to 11.6 uVrms.

DC gain at fast_hot fell from 73.66 to 72.98 dB, under the 73 dB goal. The first stage's gain
was unchanged (64.0 dB to out1), and the output stage lost 0.8 dB to the heavier divider. At
fast_hot M6 sits below its saturation voltage (V_SD 0.169 V against 0.239 V), so its output
conductance (0.86 mS) is about four times the divider's. Each lever on the output stage moves
out1, and with it the first stage's gain at fast_hot, the other way:

=====================================  ==================  ===========  ============
Change (schematic, fast_hot)           DC gain (dB)        out1 (dB)    M2p (mV)
=====================================  ==================  ===========  ============
As doubled                             72.98               64.0         58
M7 at 14 units (M6 at 340 uA)          72.68               63.0         43
M7 at 22 units                         72.98               64.7         72
M6 of 60 um                            72.58               65.4         89
M6 of 95 um by 0.25 um                 72.87               63.4         48
M6 header of 150 um                    73.12               63.8         54
=====================================  ==================  ===========  ============

The header of 150 um, which gives M6 about 3 mV more V_SD, was kept. It adds about 0.08 uA of
power-down current at the fast corner at 125 C.

Supply rejection at 100 kHz
---------------------------

Supply rejection at 100 kHz is the loop gain there, because Cc holds out1 to vout and M6's
source moves with vdd. At slow the loop crosses over about 2.2 times lower than at fast, mostly
because gm of the input pair per unit current falls as 1/T from -40 to 125 C. 40 dB at slow
thus needs a crossover near 25 MHz at fast, where p2, the feedback pole and the mirror pole take
the phase margin under 55 degrees. Three attempts were made on the schematic with the doubled
stage (loop and psrr testbenches at the five corners, 2026-12-26):

1. Cc made smaller with gm1 doubled, Rz scaled to keep the zero. Rz was swept at 10 pF (12 to
   19 um of rppd) and at 7.5 pF (16 to 27 um) for the most phase margin at fast.

   =========  ===================  ===============  ================
   Cc (pF)    psrr at slow (dB)    worst psrr (dB)  PM at fast (deg)
   =========  ===================  ===============  ================
   20         31.1                 31.1             68.5
   15         33.3                 33.3             66.9
   10         36.2                 36.2             59.7
   7.5        38.2                 38.2             49.3
   =========  ===================  ===============  ================

2. Cc into the folding node fold_p (indirect compensation), so that out1 is no longer held to
   vout. At 20 pF it gave 33.9 dB at slow but 47.7 degrees and 8 dB of gain margin at fast,
   since fold_p carries the folding pole. Into mir_out the loop was unstable.
3. More M6 current for a higher p2, with Cc at 10 pF: M7 at 22 and 26 units raised the phase
   margin at fast by 0.9 and 1.5 degrees, but the supply current to 0.63 and 0.66 mA at tt, and
   the rejection at slow fell to 36.1 and 35.9 dB, since M6's output conductance grows with its
   current.

The drawn stage costs about 4 degrees at fast through the wiring of the folding nodes (about
700 fF each), so the choice was made on the extracted first stage (loop and psrr testbenches at
the five corners, 2026-12-26):

=========  ==========  ===================  ================  ================
Cc (pF)    Rz (kOhm)   psrr at slow (dB)    PM at fast (deg)  least PM (deg)
=========  ==========  ===================  ================  ================
10         2.1         36.0                 55.3              55.3
11         2.2         35.3                 59.2              59.2
12.5       1.7         34.4                 60.2              59.4
12.5       2.2         34.4                 63.6              63.6
15         1.4         33.1                 62.4              61.2
=========  ==========  ===================  ================  ================

The row stays printed as missed. Cc is 12.5 pF with Rz at 2.2 kOhm, which leaves 8.6 degrees
above the limit at fast for the wiring's resistance, the crossings and mismatch, and gains 3.3 dB
of rejection at slow over the 20 pF that keeps the crossover where it was.

Time budget of the testbenches
------------------------------

The first stage is to grow to about twice its extracted devices, and testbench time grows with
that count, while CI must stay under 30 minutes on 8 cores. In the last CI run settle alone took
1353 core-seconds over the five corners (284 s at fast), for 40 us at 1 ns steps that began with
a wake-up. The function, settle and supply testbenches now start from the operating point with
``pd`` low (the released operating point), and the wakeup and powerdown testbenches move ``pd``
1 us after the start and end when their measurement has what it needs.

The settle testbench was first cut to steps 1 us apart (5 us), and it read short. One
microsecond after a 150 mV step the output still lay 7 to 25 uV from its final value (25 uV at
slow), and the tail fell about tenfold in the next 0.5 us. That moves the centre of the 0.15 mV
band, so falling_ns read 363.5 ns at slow against 397.9 ns in the 40 us run and settle_ns 395.6
against 411.7 ns. The 10 mV steps, whose band is 10 uV, started on that tail, and
small_rising_ns read 208 ns at slow against 394 ns. The 40 us runs, measured again with each
final value taken 1 and 1.5 us after its edge, gave settling times up to 31 ns and 3.8 ns short,
and within 0.2 ns of their own at 2 us. The steps are therefore 2 us apart, and the run lasts
9 us.

The function rows read "after wake-up". The released operating point is taken as that state,
because at all five corners the function testbench's vout from it equals the wakeup
testbench's final value after a real release to the five printed digits. The wakeup testbench
still requires its final value to lie in the function window, so the path through power-down
stays covered. The function deck gives no figure when vout moves by more than 0.09 mV over its
last microsecond.

The supply and powerdown figures are averages over the last 2 us, and each is given only when
the averages of the two halves differ by at most 1 % of its row's limit (8 uA and 10 nA). At
fast and 125 C the power-down current fell by 0.2 nA between the halves. The run folders of
``make crossings`` from 2026-12-26 show that at the ss crossings the current still falls slowly
over the same window after the ``pd`` edge, with halves 2.4 nA apart and a figure about 10 nA
above the one at 22 us, which errs high. The wakeup testbench ends 6.5 us after release, since
a wake-up at the 5 us limit needs 6.25 us for the last 20 % of the run to lie inside the band.

The function, settle and supply testbenches ran clean at the default abstol at all five corners,
and dynamic gmin stepping found each operating point. The wakeup testbench keeps abstol at
100 pA because it holds ``pd`` high for its first microsecond (Current tolerance in power-down,
above). Its operating point at slow_cold is found only by ngspice's transient fallback, which
took 12 s of the run's 74 s in a separate ngspice run of the same deck.

===========  =======================  =======================  ===========  ===========  ===========  ===========
Testbench    Run before               Run now                  Longest      Longest      Sum over     Sum over
                                                               before (s)   now (s)      corners      corners
                                                                                         before (s)   now (s)
===========  =======================  =======================  ===========  ===========  ===========  ===========
settle       40 us after wake-up      9 us, steps 2 us apart   286          60           1355         288
wakeup       12 us, release at 1 us   7.5 us, release at 1 us  85           74           262          200
function     21 us after wake-up      2 us                     23           7            104          25
supply       21 us after wake-up      3 us                     18           5            tt only      tt only
powerdown    22 us, pd at 2 us        7 us, pd at 1 us         183          21           one run      one run
===========  =======================  =======================  ===========  ===========  ===========  ===========

The times are wall seconds on the extracted first stage, from ``signoff sim`` with two jobs on
2026-12-26 on a shared host. The longest runs were settle at fast before and at fast_hot now,
wakeup at slow_cold and function and supply at tt. Every figure moved only as far as the shorter
runs explain. settle_ns is unchanged at all five corners, the other settling times move by 0.4 ns
or less, the overshoots by 0.02 points and the folding nodes' least levels by 0.12 mV. Function,
supply and wake-up are unchanged to their printed digits, and the power-down current reads
0.5966 uA against 0.5963 uA.

The whole ``signoff run signoff/nonquil.toml`` with two jobs on 2026-12-26 ended SIGNOFF PASS,
and its three faults failed their rows. Its testbenches took 1331 core-seconds against 2823 in
the last CI run, and every value matched that run's except the power-down current (0.5966
against 0.5963 uA). The offset testbench (560 core-seconds) and settle (284) are now the largest.

Output without bias current
---------------------------

With the ``ibias`` pin open and ``pd`` low, ``vout`` rose to 1.19 V at tt and 1.07 V at
fast_hot, with 134 and 161 uA drawn from vdd, and to 0.57 V at slow_cold (R22). These figures
come from the no_bias testbench run on 2026-12-26 with ngspice on the schematic of the design
before the detector. Nothing charges ``ntail`` then, so every mirror on it is off, and the
output device drives the divider unopposed, since the divider takes 132 uA at 1.19 V.

The fix is the bias-presence detector and the internal power-down ``hold`` (datasheet, No-bias
state). The ibias path must stay on ``pd`` alone (R28), and that path includes the clamps of
``ntail`` and of ``nsink``, which joins ``ntail`` through one rppd square. The first pull-up,
two minimum-width PMOS 8 um long in series, let ``hold`` fall at 1.2 to 4.7 uA in the pin over
the corners and at 2.7 uA at tt, a quarter of the bench current where half was aimed (DC sweeps
of the pin current on the schematic). Three such PMOS 4 um long give 1.7 to 6.4 uA and 3.6 uA
at tt. A shorter stack would move the fast corner, where the pull-up is strongest, too close to
10 uA, and the sizing tables hold no length between 4 and 8 um.

With the pin open the no_bias testbench gives 0.073 mV or less at ``vout`` and 2.39 uA or less
from vdd at every corner (extracted first stage, whole ``signoff run`` on 2026-12-26). At
fast_hot the current ran, by the device currents of a schematic run of the first stage at half
its current, into the clamped ``pfold`` (0.70 uA) and ``icp`` (0.64 uA) lines, through the
``dq`` clamp (0.22 uA) and the output header (0.15 uA), and 2.04 uA of it left through the
bias footer. The footer must stay on without bias, so the sinks on its source node leak at zero
V_GS. The detector's own branch carries 0.09 uA there.

A nor gate that stalled the power-down transient
------------------------------------------------

``hold`` was first made by a nor of ``pd_buf`` and ``nobias`` and an inverter. With it the
powerdown testbench at fast and 125 C had not finished after signoff's 30 minutes
(``signoff sim`` on 2026-12-26, extracted first stage), while it finished at the other corners.
The same deck run alone reached 14 us in 80 s and 14.5 us in 217 s, and had not reached 16 us
after 15 minutes. Without the detector it ran the whole 22 us in 170 s. Every node of the bias
and power-down blocks had settled by 14 us. With ``pd`` high both PMOS of the nor are off, and
their common node floated at 1.27 V, held by leakage alone.

The nor was replaced by a PMOS that pulls ``nobias`` high in power-down and two inverters,
which leave no node between two off devices. The same deck then ran 22 us in 69 s, and the
powerdown testbench at fast and 125 C took 69 s in the whole ``signoff run``. The power-down
current rose from 0.596 to 0.610 uA, and ``make powerdown_paths`` gives 0.611 uA, of which the
hold inverters carry 0.013 uA and the two pull-ups of ``nobias`` 0.001 uA.

Offset samples redrawn by the detector
--------------------------------------

In the whole ``signoff run signoff/nonquil.toml`` with the detector, the offset_sigma row's 30
samples gave 1.25 to 1.28 mV against 0.77 mV before, at every corner. The model's sigma moved by
under 0.1 % and the mean offsets by under 6 uV, so the circuit did not change the offset's
sources. The sample values themselves are unrelated between the two runs (sample 2 at tt gave
0.687 mV before and -0.500 mV after). The deck of that sample with the bias, power-down and top
blocks of the design before the detector gives 0.687 mV again, so the new devices changed which
mismatch draws of the fixed seed fall on the first stage's devices. The model's 1.01 to 1.02 mV
lay 3 to 4 % above the 90 % interval of the earlier samples and lies 1.6 to 3.0 % below that of
these (datasheet, Model), and the row's 3 mV limit holds.

Wake-up from the power-down operating point
-------------------------------------------

With the doubled stage and the detector, the wakeup testbench at slow found its power-down
operating point by dynamic gmin stepping and then stalled: signoff stopped it after 30 minutes,
and a copy of the deck had not reached 0.9 us (still in power-down) after 5 minutes. In the same
operating point the mirror nodes of the first stage float near 0.9 V and the tail near 0.75 V.
The cause inside ngspice was not found. From power-up with ``pd`` high (``uic``) the same
deck ran in 97 s and gave 2.87 us. The wakeup and late_bias testbenches therefore start from
power-up. At the other corners their figures then run 0 to 70 ns longer than from the operating
point (wakeup, extracted first stage, 2026-12-26), and the late_bias testbench took 959 s summed
over the five corners against 1782 s. The no_bias testbench starts from the operating point with
``pd`` low, since a design without the detector, released from power-down, drifted slowly enough
to pass it.
