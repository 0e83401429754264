Nonquil reference buffer
========================

Nonquil is a low-noise reference buffer hard macro for IHP SG13G2. It takes a 0.6 V reference at
``vin`` and drives 0.9 V at ``vout`` into the 10 pF sampling network of a housekeeping ADC, with a
gain of 1.5 set by an rppd divider. Its integrated input noise from 1 kHz to 1 MHz is held under
20 uVrms. The buffer runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C, takes a
10 uA bias current from the chip, and has a power-down pin that parks the output at vss. The
same state holds while the bias current is absent.

The amplifier is a two-stage Miller design. An NMOS-input folded cascode with PMOS folding drives
a PMOS common-source stage, which is compensated by Cc of 12.5 pF in series with Rz of 2.2 kOhm.
The divider is made of three equal 1.5 kOhm rppd units, one for Rf and two in series for Rg, and
closes the loop with a feedback factor of 2/3. Each cascode gate is set by one diode-connected
transistor of N series unit devices, sized by the ACM cascode bias method.

The first stage (folded_cascode) is drawn, and the figures of the buffer are simulated with its
extracted netlist. The bias, the output stage, the power-down network and the divider are
schematics with estimated wire loads. A figure marked extracted in this datasheet comes from
such a run. Figures marked schematic come from runs of the schematics alone, and figures marked
model come from the Python model.

Pins
----

=====  =========  ==============  ============================================================
Pin    Direction  Level           Description
=====  =========  ==============  ============================================================
vdd    supply     1.08 to 1.32 V  Analog supply
vss    ground     0 V             Ground and substrate
vin    input      0.6 V           Reference input, which stays applied in power-down
vout   output     0.9 V           Buffered reference into 10 pF, held at vss in power-down
ibias  input      10 uA           Bias current sourced into the pin, opened in power-down
pd     input      0 or vdd        Power-down, active high
=====  =========  ==============  ============================================================

Operating conditions
--------------------

======================  =====  ====  =====  ====  ===========================================
Parameter               Min    Typ   Max    Unit  Condition
======================  =====  ====  =====  ====  ===========================================
Supply voltage (vdd)    1.08   1.2   1.32   V
Temperature             -40    25    125    C
Input voltage (vin)            0.6          V     driven through 10 kOhm in the testbenches
Load on vout                   10           pF    the ADC's sampling network
Bias current (ibias)           10           uA    sourced into the pin, from a PMOS mirror in
                                                  the testbenches
pd level                0            vdd    V     driven through 1 kOhm with 2 ns edges
======================  =====  ====  =====  ====  ===========================================

Block diagram
-------------

::

               ibias (10 uA)                          pd
                 |                                    |
           +-----v------+                      +------v------+
           |    bias    |<--- gate lines ------| power_down  |---- parks vout
    vin -->+--+---+---+-+                      +------+------+
      ntail   |   |   |  pfold, icn, icp              |
           +--v---v---v--------+   out1   +-----------v------+
    vin -->| folded_cascode    |--------->| output_stage     |--+--> vout
           | (inp)      (inn)  |<-Cc,Rz---| (PMOS CS, sink)  |  |   10 pF
           +------------^------+          +------------------+  |
                        | fb                                    |
                        +-------------[ feedback: Rf, Rg ]------+

==============  =================================================================================
Block           Contents
==============  =================================================================================
bias            NMOS reference on ``ibias`` behind a transmission gate, mirrors to the tail and the
                output sink, the PMOS diode for the folding sources, a replica of half the
                folded cascode on ``vin`` that feeds the two cascode-bias diodes, the bias
                block's own cascode-bias stack, and the bias-presence detector
folded_cascode  Input pair and tail, PMOS folding sources M1p and cascodes M2p, NMOS mirror M1n
                with its output-side cascode M2n, the cascode-bias diodes M3p and M3n, and the
                stage's power-down switches (drawn)
output_stage    PMOS common-source device M6 with its header, NMOS sink M7 with its footer, and
                Cc in series with Rz
power_down      Inverters that make ``pd_buf`` and ``pdb`` from the pin and ``hold`` and ``holdb``
                from the detector, the gate-line clamps and the switch that parks ``vout``
feedback        Rf and Rg of three equal rppd units
==============  =================================================================================

Electrical characteristics
--------------------------

The table below is generated by ``doc/characteristics.py`` (``make characteristics``) from the
values file of a whole ``signoff run signoff/nonquil.toml``. Min and Max are taken over the corners
that ran and Typ is the tt value. A row runs at the five corners below unless its condition
names fewer, and the power-down current is judged at the fast corner at 125 C. The Source and Run
columns name the netlists and the run, and a pending row without a value reads not built or
not met. Note that signoff's own values file marks every row as schematic, because four blocks
stay schematics while the first stage is extracted.

=========  =======  =======  ================  =================
Corner     Process  vdd (V)  Temperature (C)   res, cap and hbt
=========  =======  =======  ================  =================
tt         tt       1.2      25                typical
slow       ss       1.08     125               wcs
slow_cold  ss       1.08     -40               wcs
fast       ff       1.32     -40               bcs
fast_hot   ff       1.08     125               bcs
=========  =======  =======  ================  =================

.. include:: characteristics.rst

Beside the specification's 70 dB, the configuration holds a goal of 73 dB DC gain at every
corner. The whole ``signoff run signoff/nonquil.toml`` on 2026-12-26 met it with 73.1 dB at
fast_hot (extracted). The stretch noise row is held at every corner by a goal of 12 uVrms, which
the same run met with 11.53 uVrms at slow.

The noise row is the input-referred noise integrated from 1 kHz to 1 MHz, from ``.noise`` on the
whole buffer: the noise at ``vout`` divided by the gain from the source. The source drives ``vin``
through 10 kOhm, whose own noise is left out (the resistor is noiseless in the testbench), while
the divider's rppd units and every transistor are included. The bench bias and its mirror are
part of the testbench and add their noise through ``ibias``.

Typical performance plots
-------------------------

The plots are drawn by ``doc/plots.py`` with ``make plots``, which first runs the testbenches
named in each caption with ``signoff sim signoff/nonquil.toml BENCH --corner ... --samples 0``
into ``build/plots/``.

.. figure:: noise_density.png

   Input-referred noise density from 1 kHz to 1 MHz at tt and slow, with the integrated noise of
   each corner in the legend. Extracted, from the noise testbench at tt and slow, drawn by
   doc/plots.py with ``make plots``.

.. figure:: loop_gain.png

   Loop gain magnitude and phase at fast, slow and fast_hot, with the unity-gain crossing and the
   phase margin marked. Extracted, from the loop testbench at those corners, drawn by
   doc/plots.py with ``make plots``.

.. figure:: step.png

   ``vout`` during the 150 mV output step (the first 100 mV input step of the settle testbench),
   rising and falling, at tt and slow, with the 0.15 mV settling band. Extracted, from the settle
   testbench at tt and slow, drawn by doc/plots.py with ``make plots``.

.. figure:: wakeup.png

   ``vout`` and ``pd`` at wake-up at tt and slow_cold, the slowest corner. Extracted, from the
   wakeup testbench at tt and slow_cold, drawn by doc/plots.py with ``make plots``.

.. figure:: settling_model.png

   Settling time against output step size from 1 mV to 200 mV at tt and slow, with the share
   spent slewing. Model, from the settling tables that the model writes for tt and slow
   (``build/model/settling_tt.csv`` and ``build/model/settling_slow.csv``), drawn by doc/plots.py
   with ``make plots``.

.. figure:: folded_cascode.png

   The drawn first stage, 243 um by 196 um. Drawn layout, rendered from
   ``build/gds/folded_cascode.gds`` by ``layout/render.py`` with ``make picture``, which
   ``make plots`` runs as well.

Power-down
----------

With ``pd`` high the buffer draws under 1 uA from vdd and the ``ibias`` pin together. A long lv
device with its gate at its own rail still conducts at ff and 125 C, so each path from vdd to vss
is broken by a minimum-length series switch. The gate lines are clamped to their rails, and
``vout`` is pulled to vss. The reference stays applied to ``vin``, so an input device can conduct
while its tail is off.

Two sets of lines drive these switches. ``pd_buf`` and ``pdb`` follow the pin alone and drive
the path of the bias current. ``hold`` and ``holdb``, the internal power-down, are asserted by
``pd`` or by the absence of the bias current (No-bias state, below) and drive every other switch.

==========================================  ==================================================  =====
Path                                        Opened or held by                                   Line
==========================================  ==================================================  =====
``ibias`` pin                               transmission gate (xmsin, xmsip)                    pd
Reference diode                             drain switch (xmsd)                                 pd
Bias mirrors, to vss                        bias footer (xmfb)                                  pd
Gate lines ``ntail``, ``nsink``             clamps to vss (xmcnt, xmcns)                        pd
Input pair and tail                         tail footer (xmft)                                  hold
Folding sources M1p and the M3p stack       header (xmhf)                                       hold
NMOS mirror M1n and the M3n stack           mirror footer (xmfm)                                hold
Bias mirrors, from vdd                      bias header (xmhb)                                  hold
Replica diode                               drain switch (xmsr)                                 hold
Replica nodes ``drep``, ``trep``, ``dq``    clamps (xmcr, xmct, xmcq)                           hold
Output device M6                            header (xmh6)                                       hold
Output sink M7                              footer (xmf7)                                       hold
Gate line ``icn``                           clamp to vss (xmccn)                                hold
Gate lines ``pfold``, ``icp``, ``out1``     clamps to vdd (xmcpf, xmccp, xmco1)                 hold
``vout``                                    output park to vss (xmcvo)                          hold
==========================================  ==================================================  =====

The ``ibias`` switch is a transmission gate whose PMOS has its well on ``ibias``, so that it
conducts over the whole range of ``ntail`` (0.15 V at fast_hot to 0.32 V at slow_cold).

The power-down current is the sum of the vdd and ``ibias`` pin currents, taken from a transient
with ``pd`` high. In the whole ``signoff run signoff/nonquil.toml`` on 2026-12-26 it was
0.711 uA at the fast corner at 125 C (extracted), against the specification's 1 uA.
``make powerdown_paths`` runs the schematic at the fast corner at 125 C, prints the current of
each path where it leaves vdd or the ``ibias`` pin, and fails when the named paths carry less
than 90 % of the total or the total exceeds 0.8 uA, which leaves room for a first stage of twice
the current. In power-down the reference diode and the replica's diode are cut off at their
drains, so that every sink on their common source sits at a negative V_GS.

Simulation notes. The function, settle and supply testbenches start from the operating point
with ``pd`` low and run at the default abstol. They last 2, 9 and 3 us. The settle testbench
steps its input every 2 us, because 1 us after a 150 mV step the output still lies up to 25 uV
from its final value (slow), which shifts the 0.15 mV band. The wakeup and powerdown
testbenches move ``pd`` 1 us after the start and last 7.5 and 7 us. The supply and power-down
currents are averages over the last 2 us, given only when the two halves of that window differ
by at most 1 % of the row's limit (design notes, Time budget of the testbenches).

A transient that holds ``pd`` high needs a current tolerance (abstol) of 100 pA, a
ten-thousandth of the power-down limit, with the extracted first stage. Its 512 M1p fingers then
sit with their gates at their well's potential, and their well current jumps by about 40 pA from
one time point to the next while the whole supply draws a few nA, so that ngspice stops with
"timestep too small" at the default abstol of 1 pA. It names the first source branch that it
checks (the bench's vbench or vibias, or vdd), not the M1p fingers. The wakeup testbench, which
holds ``pd`` high for its first microsecond, therefore sets abstol itself, and so do the
no_bias and late_bias testbenches, which hold pfold at vdd in the same way. When the function
testbench still began in power-down, it stopped without abstol within 100 ns at tt, slow_cold
and fast and crawled at slow (2026-12-26). No change of the power-down circuit was found that
runs clean without raising the power-down current past the limit (design notes, Current
tolerance in power-down). The powerdown testbench runs at the default abstol, but takes about
three times the Newton iterations that it took before the drain switches in its first 8 us, and
at ss with 1.32 V and 125 C it took 1111 s when it still lasted 22 us (``make crossings`` on
2026-12-26), because the nodes that float in power-down drift into states that Newton settles
slowly. A transient that holds ``pd`` high for long should therefore set abstol to 100 pA as
well.

On release, the bias lines charge from the bias current, Cc recovers its charge through the first
stage, and the output rises from 0 V. Wake-up is timed from ``pd`` crossing vdd/2 to ``vout``
staying within 0.9 mV of its final value, in a run of 6.25 us or more after release whose final
value lies in the function window, so that a wake-up at the 5 us limit still leaves the last
20 % of the run inside the band. Its worst case in the same run was 3.46 us at slow_cold
(extracted), against 5 us. Without bias the buffer stays held after release, and starts in the
same way once the current arrives (No-bias state, below).

The ``pd`` pin has no filter, so a short pulse on it already disturbs the output. The glitch
testbench (``make glitch``) puts a 20 ns pulse on ``pd`` with the buffer settled and times the
output from the pulse's end until it stays within 0.9 mV of its final value again. It has not
been run on the design as built, so this datasheet gives no figure of the glitch. On the
schematic of the first stage at half its current, the pulse's clamp pulled ``ntail`` from 0.25 V
to 0 V at tt, below the detector's threshold, so ``hold`` stayed asserted after the pulse until
the bias current had charged ``ntail`` again, and the output was parked fully and woke up as
after a power-down. The design as built has the same clamp and detector, so its recovery from a
20 ns pulse is expected to come close to a full wake-up, whose worst case is 3.46 us (above).
Any pulse on ``pd``, however short, must therefore be treated as a power-down followed by a
wake-up, and ``pd`` must be kept free of glitches while the ADC samples ``vout``.

No-bias state
-------------

Without the bias current (the ``ibias`` pin open, or the chip's bias generator not yet started)
the buffer holds ``vout`` at vss and draws a few microamperes, as in power-down, whatever the
level of ``pd``. Once the current arrives the buffer starts as it does on release from
power-down.

The bias block senses the current in the pin with one finger of the reference diode, a tenth of
it (1 uA at 10 uA), on the reference's own source node, against a weak pull-up of three
minimum-width PMOS 4 um long in series. Its output ``nobias`` stays high until the current in
the pin passes the threshold given below. The power-down block pulls ``nobias`` high in
power-down as well, and two inverters make ``holdb`` and ``hold`` from it.

=================  ===================================  ==========================================
Signal             High when                            Drives
=================  ===================================  ==========================================
``pd_buf``         ``pd`` is high                       the path of the bias current (above)
``pdb``            ``pd`` is low                        the path of the bias current (above)
``nobias``         ``pd`` is high, or the pin carries   the hold inverters
                   less than the threshold
``hold``           ``nobias`` is high                   every other header and clamp, the park
``holdb``          ``nobias`` is low                    every other footer and clamp
=================  ===================================  ==========================================

The detector waits for the current that the ``ibias`` path passes, so nothing on that path
follows ``hold``: the transmission gate, the reference diode's drain switch, the bias footer and
the clamps of ``ntail`` and ``nsink`` take ``pd`` alone. Because ``nsink`` joins ``ntail``
through one rppd square, a clamp on either would short the reference diode. A planted fault
drives the transmission gate from ``hold``, and the late_bias row then fails at every corner,
since the buffer never leaves the no-bias state.

The threshold is the pin current at which ``hold`` falls in a DC sweep of the current from 0 to
12 uA with ``pd`` low (bias_threshold testbench). Over the corners it follows the pull-up's
current, which grows with vdd and falls with temperature. The two voltage columns give
``nobias`` with the pin open and at 10 uA.

=========  ==============  ===================  ===================
Corner     Threshold (uA)  nobias, open (V)     nobias, 10 uA (V)
=========  ==============  ===================  ===================
tt         3.64            1.199                0.033
slow       1.69            1.053                0.021
slow_cold  3.13            1.080                0.022
fast       6.37            1.320                0.085
fast_hot   2.01            0.972                0.029
=========  ==============  ===================  ===================

Extracted first stage, ``signoff sim signoff/nonquil.toml bias_threshold`` on 2026-12-26. At
fast_hot the mirror's leakage at zero V_GS pulls ``nobias`` to 0.97 V with the pin open, which
the first inverter still reads as high.

Three rows of the project's own judge the state and the release from it at every corner.

==============  =======================================================  ========  ======
Row             Figure                                                   Limit     Unit
==============  =======================================================  ========  ======
no_bias_vout    highest ``vout`` with the pin open and ``pd`` low        50        mV
no_bias_supply  vdd current with the pin open and ``pd`` low             5         uA
late_bias       arrival of the bench current 2 us after the release of   5         us
                ``pd`` to ``vout`` within 0.9 mV of its final value
==============  =======================================================  ========  ======

The no_bias testbench holds ``pd`` low with nothing connected to ``ibias``, starts from the
operating point and runs for 5 us. Its ``vout`` figure is the highest over the run, and its
current is the average over the last microsecond, with no figure when that moves by more than
0.1 uA from the microsecond before. On the schematic of the design before the detector the same
testbench gave ``vout`` of 0.57 to 1.19 V and 59 to 161 uA over the corners. The late_bias
testbench releases ``pd`` at 0.5 us without current, switches on the reference current of the
bench mirror at 2.5 us and times ``vout`` from there as the wake-up row does, in a run of 10 us
or more after the arrival whose final value lies in the function window.

The table of electrical characteristics gives the three rows' figures from the whole
``signoff run signoff/nonquil.toml`` on 2026-12-26 (extracted first stage: Output voltage without
bias, Supply current without bias and Start on late bias). The first two are worst at fast_hot and the
late start at slow_cold. At fast_hot the no-bias current, 2.39 uA, is more than three times the
power-down row's 0.711 uA of the same run (fast at 125 C), because the bias footer stays on
without bias and the sinks on its source node leak at zero V_GS from the clamped ``pfold`` and
``icp`` lines (design notes, Output without bias current). In the wakeup testbench run with
``hold`` saved on the schematic of the first stage at half its current, ``hold`` fell once at
each corner, 0.10 to 0.27 us after the release of ``pd``. The threshold has no hysteresis (a
sweep down gave the same current on the schematic), and a bias current that ramps slowly through
it, or stops near it, was not simulated.

Cascode bias
------------

Each cascode is biased by the ACM cascode bias method (P. Aguirre and F. Silveira, "Bias Circuit
Design for Low-Voltage Cascode Transistors", SBCCI 2006, Sections 2 and 3). The cascoded device M1
and its cascode M2 are M parallel unit devices. The cascode gate comes from M3, which is N series
units of the same unit, diode-connected, with its source at M1's source and fed I_D2/k. The sizer
solves the method's design equation with A = 20 and a margin of 5 thermal voltages above the
V_DSsat of M1 at tt, and each stack is then swept in ngspice as built, which sets N.

Each M3 is fed a current that follows the branch that its stack biases. The cascode branch is
the folding current less half the tail, so it moves 4.6 times as much as either, and a fixed
feed left the PMOS stack 4.0 thermal voltages at the hot corners. The bias block holds a replica
of half the stage at about an eighth of its currents: 30 folding-source fingers on pfold, 9 input
fingers on vin, 7 tail fingers on ntail and 3 cascode units on icp, so that its folding and tail
nodes lie within 3 mV of the stage's own (headroom testbench, schematic). Its diode feeds the M3p
stack through a mirror of 13 to 5 fingers, 8 um long and with source resistors of 0.14 V, because
icp moves 0.35 V over the corners, and one tail finger on ntail (1.2 uA, a fifth of the feed)
starts the replica. The M3n feed takes a fifth from the replica and four fifths from 14
folding-source fingers on pfold, since the NMOS stack needs about 18 % more k hot than cold. The
bias block's pfold sink is cascoded the same way. Its M3 is fed from a branch of its own, so that
every bias current follows the bench current forward and the bias has no state without current. The
icp sink has no cascode, because icp sits 0.41 V above vss at slow, under V_D1 of such a cascode
plus its V_DSsat.

=====  ==  ====  =  ================================  ====================
Stack  M   k     N  Cascode unit (W/L in um)          M1
=====  ==  ====  =  ================================  ====================
PMOS   24  2.50  4  8/1 in two fingers (M2p)          M1p, i_f near 2
NMOS   32  2.58  4  8/4 (M2n)                         M1n, i_f near 4
bias   10  1.92  4  5/4, one finger of the tail unit  pfold sink, i_f near 4
=====  ==  ====  =  ================================  ====================

The sizing report of ``make size`` sets the predicted drain voltage V_D1 of each stack beside the
one simulated by the headroom testbench, which runs on the schematic at each corner. The
prediction takes the swept stacks with the branch currents, the foot voltage and the V_DS of M2
from the same headroom run. Every stack lies within 2.5 % at every corner. The last columns give
the margin that the run's V_D1 leaves above V_DSsat of M1, in thermal voltages. It is 5 or more
at tt and 4.60 or more at every corner, and ``make size`` fails when one falls under 4.5
(schematic, ``make size`` on 2026-12-26).

=========  ==========  =========  =====  =======  ==========  =========  =====  =======  ==========  =========  =====  =======
Corner     PMOS pred.  PMOS sim.  Error  Margin   NMOS pred.  NMOS sim.  Error  Margin   bias pred.  bias sim.  Error  Margin
           (V)         (V)        (%)    (phi_t)  (V)         (V)        (%)    (phi_t)  (V)         (V)        (%)    (phi_t)
=========  ==========  =========  =====  =======  ==========  =========  =====  =======  ==========  =========  =====  =======
tt         0.223       0.224      -0.6   5.09     0.238       0.240      -0.9   5.36     0.246       0.248      -0.6   5.42
slow       0.274       0.280      -2.1   4.66     0.313       0.316      -1.0   5.21     0.313       0.317      -1.2   4.95
slow_cold  0.185       0.185      +0.2   5.39     0.190       0.189      +0.3   5.34     0.196       0.194      +1.0   5.31
fast       0.187       0.188      -0.6   5.58     0.197       0.197      -0.2   5.85     0.213       0.211      +0.8   6.28
fast_hot   0.270       0.277      -2.4   4.60     0.316       0.320      -1.5   5.40     0.317       0.322      -1.6   5.21
=========  ==========  =========  =====  =======  ==========  =========  =====  =======  ==========  =========  =====  =======

The headroom testbench also prints how far the V_DS of each cascoded and cascode device lies
above the V_DSsat that the kit's model reports. With 0.6 V input the least are M2n at slow
(36 mV) and M2p at fast_hot (54 mV). With 0.5 V input, the lower end of the settle testbench's
step, M2p keeps 14 mV at fast_hot and M2n 64 mV at slow. Every other margin is 84 mV or more
(schematic, headroom testbench on 2026-12-26). M2n still works at about 5 thermal voltages of
V_DS at slow.
The DC gain at fast_hot, where the project's 73 dB goal holds by the least (Electrical
characteristics, above), follows the PMOS stack's margin there and the output device M6, which
sits below its saturation voltage at 1.08 V and 125 C (design notes, Cascode-bias feeds that
follow the branch, and The doubled first stage).

Crossings
---------

The table below comes from the replica-fed first stage at half its current, before the
bias-presence detector, and ``make crossings`` has not been run on the design as built. That
run, on 2026-12-26 outside CI (six jobs in place of three, extracted first stage), took the
function, openloop, loop, noise, settle, wakeup and powerdown testbenches once to each of 15
crossings beside the five corners. The crossings put ss and ff transistors against the opposite
passives at 1.08 V and both temperature ends, tt transistors against each passive corner, ss
transistors with wcs passives at 1.32 V and 125 C, and the skewed sf and fs transistors against
both passive corners at 1.08 V and both temperature ends. Every binding row held at every
crossing of that run. Its figures do not bound the design as built: the whole run of the five
corners on 2026-12-26 already gives a wake-up of 3.46 us at slow_cold, above the table's worst
crossing. The powerdown row keeps its own 125 C, so each cold crossing repeats its hot twin's
figure. The kit has no sf or fs corner for its diodes, so those crossings take the typical diode
models, which no block of the buffer uses. The full table is in the design notes, section
Crossings. The powerdown testbench, which sets no abstol, took 1111 s at ss_wcs_hot_high against
83 to 199 s at the five corners of CI, when it still lasted 22 us (simulation notes, above).

==================  ==================  ===========  ==============================
Figure              Limit               Worst        Crossing
==================  ==================  ===========  ==============================
vout                0.8955 to 0.9045 V  0.8990 V     ss_bcs_cold
vout                0.8955 to 0.9045 V  0.9026 V     ff_wcs_hot
DC gain             at least 70 dB      74.0 dB      ff_wcs_hot
Phase margin        at least 55 deg     66.0 deg     fs_bcs_cold
Gain margin         at least 10 dB      22.6 dB      sf_wcs_cold
Noise               at most 20 uVrms    16.07 uVrms  sf_wcs_hot
Settling            at most 1000 ns     409 ns       fs_wcs_hot
Wake-up             at most 5 us        2.20 us      ss_bcs_cold
Power-down current  at most 1 uA        0.545 uA     ff_wcs_hot and cold
==================  ==================  ===========  ==============================

Layout
------

folded_cascode is drawn by ``layout/folded_cascode.py`` from the kit's PCells and is 242.6 um by
195.8 um inside its prBoundary, which encloses every shape, the n-well included (the last plot
above). The NMOS rows sit over the substrate at the bottom and the PMOS rows above them in one
n-well. Each row has a dummy at each end. After every two rows a tie row runs under a wide Metal2
rail, so no device lies more than one row from a substrate or n-well tie. The source, drain and
gate tracks of each row run on Metal2 over it and join Metal3 trunks in a channel on the west
side. The header and both footers sit at the channel's end of their rows.

===================  =========================  =============================================
Rows, bottom to top  Units                      Placement
===================  =========================  =============================================
tail                 12, four a row             tail footer at the west end of the last row
input pair           20 a side in four rows     ABBA over BAAB
M1n                  8 a side in one row        ABBA repeated, mirror footer at the west end
M2n and M3n          32 M2n, 4 M3n              M3n in the middle of the M2n row, same
                                                orientation
M2p and M3p          24 a side, 4 M3p           ABBA mirrored about the four M3p in the
                                                middle, header at the west end
M1p                  8 a side, two 32-finger    ABBAABBA from row to row
                     units of one side a row
===================  =========================  =============================================

The block is placed with bias and power_down to its west, the output stage to its east, and vin
and the feedback divider to its south. Each port is a Metal3 pin shape (30/2) under its label,
reaching the boundary on the side that faces its block.

=====================================  ======  ================================================
Port                                   Edge    Pin
=====================================  ======  ================================================
vdd, vss                               west    the 3 um Metal3 rails of the PMOS and the NMOS
                                       and     region
                                       east
ntail, pfold, icn, icp, pd_buf, pdb    west    0.5 um Metal3 lines through the gap between
                                               the regions
out1                                   east    a 0.5 um Metal3 line through the gap
inp, inn                               south   their trunks, run down to the bottom edge
=====================================  ======  ================================================

Every net that carries a bias current is a Metal2 rail in each row where a device draws from it,
1.5 um wide or 0.8 um for the cascode branch (mir_in, mir_out and out1), and every change of layer
is a via array. At the largest current that each net carries at any of the five corners, no net
drops more than 0.85 mV (``make layout``, design notes, Rail drops). ``make layout`` stops
without a GDS when a pin misses its edge, when a net drops 1 mV or more, or when a matched set
does not share its centroid within 5 nm in the written GDS, read back with the klayout module and
grouped by the nets that each transistor's gate and stripes reach.

The checks below come from ``signoff run signoff/folded_cascode.toml``, ``make rules`` and
``make fingers`` on 2026-12-26. That configuration judges the drawn stage alone, with the other
blocks as schematics, and ended SIGNOFF PASS.

=================================  ================================================================
Check                              Result
=================================  ================================================================
DRC, the kit's KLayout deck        no violation
LVS, Magic and netgen              175 devices and 11 ports match
Fingers (``make fingers``)         every finger of the 21 device groups in the extracted netlist
LU.b and wide-metal spacing        pass, N+ at most 9.5 um from a tie, Metal2 0.3 um beside its
(``make rules``)                   wide rails
Extraction, capacitance only       5443 fF of wiring, about 710 fF on each folding node
dc_gain                            73.1 dB at fast_hot, 96.0 dB at fast (extracted)
=================================  ================================================================

The wiring on the folding nodes costs the loop 4.1 degrees of phase margin at fast against the
schematic (``signoff sim`` of openloop, loop and noise at the five corners on 2026-12-26, other
blocks as schematics). With the wire resistance extracted as well (``make rc``), the phase margin
moves by less than a degree (design notes, Wire resistance of the drawn stage). The settle,
function and supply testbenches start from the operating point with ``pd`` low, which dynamic
gmin stepping finds at all five corners. The wakeup testbench at slow_cold finds its operating
point, in power-down, only through ngspice's transient fallback, which signoff notes.

Model
-----

``model/nonquil.py`` states the buffer's figures as equations of each block's small-signal
parameters, and the command testbench ``model`` (``benches/model_bench.py``) measures those
parameters at the blocks' ports at the same corner, with signoff's header and netlist, so the
first stage is the extracted one. No block is biased from a run of the whole buffer. The divider
is measured alone with 0.9 V, 1.5 times the 0.6 V reference, on its top. The output stage, loaded
by the divider and 10 pF, is driven at out1, which is swept to the level that puts vout at 0.9 V,
and is measured there. The first stage has both inputs at 0.6 V and out1 held at the output
stage's level through 1 kOhm, and inn is swept to the point where the stage needs no current at
out1. Its offset Vos1 is inn - vin at that point, where the stage is then measured. At the same
operating point the testbench sums gm and drain current over each side of the input pair, the
folding sources M1p and the mirror M1n, whose devices and gate areas it finds by their nets in
the simulated netlist. No other parameter is read from a device.

=====================  ===========================================================================
Figure                 Equation
=====================  ===========================================================================
Noise density          S1(f) + 4kT (Rf parallel Rg) + S2(f) abs(Y1 + Y11)^2 / gm1^2, where each
                       stage's density S(f) = Sw + K / f^a is fitted to its own ``.noise`` at its
                       ports, Y1 is the first stage's output admittance and Y11 the output
                       stage's input admittance with the Cc branch
Integrated noise       the square root of the density's integral from 1 kHz to 1 MHz
Loop                   T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)(1 + s/pf)), with p1 and p2
                       from the two-stage amplifier's denominator, z from Rz and Cc, p3 where the
                       first stage's transconductance lags 45 degrees, and pf = 1 / (Rfb Cin1)
Gain error             (1/beta) T0 / (1 + T0) against 1.5
Offset mean            (vin + Vos1) / beta - 1.5 vin
Offset sigma           sigma_in / beta and the divider's ratio sigma times vout / beta, added in
                       power. sigma_in adds sigma_VT gm / gm_in and sigma_beta I / gm_in of both
                       sides of the input pair, M1p and M1n in power, where sigma_VT and
                       sigma_beta are the kit's coefficients over the side's gate area W L and
                       gm_in is the pair's own gm
Settling               slewing at I1max / Cc down to the linear range, then the closed loop's step
                       response to 0.1 % of the step
=====================  ===========================================================================

The noise, the mean offset and the offset sigma are predictions of the blocks alone, and the table
below sets them beside the transistors. The testbench runs the transistor ``.noise`` and operating
point of the whole buffer itself, for comparison only, and prints the noise error, which is the
model_noise row, and the transistors' vout - 1.5 vin. The transistors' sigma is that of 30
fixed-seed mismatch samples of the offset testbench. Every column comes from the whole ``signoff
run signoff/nonquil.toml`` on 2026-12-26 (model from block runs with the extracted first stage,
transistors extracted): the model testbench at each corner, and the offset_sigma row's samples.

=========  ===========  ===========  =====  ===========  ===========  ==========  ============
Corner     Noise,       Noise,       Error  Offset mean  Offset mean  Offset      Offset
           model        transistors  (dB)   model (mV)   transistors  sigma,      sigma,
           (uVrms)      (uVrms)                          (mV)         model (mV)  30 samples
                                                                                  (mV)
=========  ===========  ===========  =====  ===========  ===========  ==========  ============
tt         8.400        8.577        0.181  0.0673       0.0672       0.693       0.613
slow       11.372       11.532       0.121  1.4137       1.4133       0.697       0.610
slow_cold  7.137        7.318        0.217  -0.9942      -0.9941      0.691       0.612
fast       6.521        6.737        0.283  -0.2342      -0.2343      0.690       0.616
fast_hot   10.749       10.950       0.160  2.6509       2.6498       0.696       0.612
=========  ===========  ===========  =====  ===========  ===========  ==========  ============

The mean offsets agree within 1.1 uV at every corner. With 29 degrees of freedom the true sigma
lies between 0.83 and 1.28 times the samples' own with 90 % confidence, 0.50 to 0.79 mV here, and
the model's sigma lies inside that interval at every corner. The five corners share their seeds,
so they are not five separate checks. Each change of the netlist moves which draws of the fixed
seeds fall on the first stage's devices (design notes, Offset samples redrawn by the detector).
In the same run the noise fits leave an rms error of 0.606, 0.824, 0.520, 0.527 and 0.954 % for
the first stage and 2.26, 3.46, 1.70, 1.89 and 3.75 % for the output stage at tt, slow,
slow_cold, fast and fast_hot, as the model testbench prints them.

The loop and the settling of the model are not fitted to the transistors either, and they depart
from them. The next table sets the same run's model beside its openloop, loop and settle
testbenches (extracted).

=========  ========  ========  =========  =========  ==========  ==========
Corner     DC gain,  DC gain,  Phase      Phase      Settling,   Settling,
           model     openloop  margin,    margin,    150 mV      150 mV,
           (dB)      (dB)      model      loop       model (ns)  settle
                               (deg)      (deg)                  (ns)
=========  ========  ========  =========  =========  ==========  ==========
tt         89.64     89.62     75.7       69.2       173         326
slow       75.59     75.43     87.2       76.6       253         393
slow_cold  87.95     88.00     73.4       71.5       210         343
fast       96.07     96.02     67.7       63.5       128         301
fast_hot   73.39     73.12     77.9       66.2       144         343
=========  ========  ========  =========  =========  ==========  ==========

The model's DC gain lies within 0.2 dB of the openloop testbench's at four corners and 0.27 dB
above it at fast_hot. Its phase margin reads 1.9 to 11.7 degrees above the loop testbench's,
because the folding and mirror nodes add more lag than the one pole p3 gives, and its settling
comes 36 to 58 % under the transistors'.

The model also gives the records that CI does not simulate. ``make records`` writes the noise
density of each term from 10 Hz to 10 MHz (outside 1 kHz to 1 MHz the fits are extrapolated),
settling against output step size from 1 mV to 200 mV, and the gain error over the corners. The
figures below come from ``make records`` on 2026-12-26 (model, with the extracted first stage).
Up to about 40 mV of output step at tt and 63 mV at slow the loop stays linear, and
settling does not depend on the step (168 ns at tt, 289 ns at slow). At 200 mV slewing takes
98 ns at tt. The gain error is set by the loop gain, and is largest at fast_hot.

=========  ======  ================  ===============  ===============
Corner     Gain    Ratio error (%)   Loop error (%)   Gain error (%)
=========  ======  ================  ===============  ===============
tt         1.4999  0.00005           -0.0042          -0.0041
slow       1.4996  0.00005           -0.0242          -0.0242
slow_cold  1.4999  0.00005           -0.0054          -0.0053
fast       1.5000  0.00005           -0.0020          -0.0019
fast_hot   1.4996  0.00005           -0.0299          -0.0299
=========  ======  ================  ===============  ===============

The design notes (The model against its blocks) give the faults that the model showed on the
way, and the slow settling tail that it pointed to in the output stage's sink gate.

V_D1 over mismatch
------------------

``make headroom_mismatch`` ran the headroom testbench over 30 fixed-seed mismatch samples at tt
on the schematic on 2026-12-26. V_D1 of the PMOS stack averages 0.225 V with a sigma of 1.5 % and
a largest deviation of 3.5 %, V_D1 of the NMOS stack 0.240 V with 0.55 % and 1.6 %, and V_D1 of
the bias block's stack 0.248 V with 0.73 % and 1.5 %. The PMOS stack's spread is more than twice
that with the fixed feeds (0.64 % on 2026-12-25), since its feed now carries the mismatch of the
replica, the difference of two currents four times its own. The cascode bias paper measured a sigma of
2.58 % and a largest deviation under 8 % over 10 samples (Section 5, Figures 9 and 10), on a
0.35 um process with single devices, where each stack here is built of several unit devices.

Not run
-------

The following was not run, or was run and missed.

- No periodic noise analysis was run, since ngspice has none and its devices are silent in
  transient. The noise figures come from ``.noise``.
- The skewed sf and fs corners were run only in the crossings, once outside CI.
- CI extracts the first stage with capacitance only. Its wire resistance was simulated once,
  outside CI, with ``make rc`` at tt, fast and fast_hot (design notes, Wire resistance of the
  drawn stage).
- Mismatch was run for the offset row, with 30 fixed-seed samples at each corner, and for V_D1
  with 30 samples at tt. No larger mismatch run was made.
- One stretch row was missed in the whole run on 2026-12-26 (extracted). psrr_stretch gave
  34.4 dB at slow against 40 dB, after three recorded attempts (design notes, Supply rejection
  at 100 kHz). noise_stretch was met with 11.53 uVrms at slow and is held by a goal.
- The bias current was run absent, and switched on at once 2 us after the release of ``pd``.
  A current that ramps slowly through the detector's threshold or stops near it was not run,
  nor were the no-bias testbenches at the crossings.
- The plots, ``make records``, ``make crossings`` and ``make headroom_mismatch`` were not run
  again on the doubled first stage, so their figures come from the stage at half its current.
  ``make glitch`` was not run on it either, and the datasheet gives no glitch figure. ``make rc``
  was run on the doubled stage with Cc at 12.5 pF.
- The extraction lumps each rail's dummy diffusion on one device and writes zero areas on the
  other dummies. ``make diffusion`` fails when a zero ``as`` or ``ad`` lies on a device whose
  four terminals are not one net.
- The model's noise spectrum outside 1 kHz to 1 MHz extrapolates fits made inside that band, and
  was not compared with the transistors there.
