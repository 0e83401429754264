Design review
=============

Each finding below was shown with a failing case by reviewers who had no part in the work
under review. R1 to R9 come from the review of the plan before any circuit was designed, and
the plan was changed before design began. R10 to R13 come from the review of the first cut
(schematics, the headroom testbench and the shortest testbenches at eight crossings), R14 to
R17 from the review of the plan for the layout, crossings and model, and R18 to R24 from the
review of the built specification (both configurations at SIGNOFF PASS), in which the drawn
stage was also extracted with wire resistance and the buffer was run with the bench current
open. R27 to R36 come from the review of the plan for the second release, of which this table
holds the findings that the cascode-bias feeds, the power-down budget, the stretch rows, the
no-bias state and the testbench time answer. The last
column names the testbench or run that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Noise reached about 22 uVrms at slow, because the folding sources carry 50 uA against
       30 uA in an input device and the lv PMOS flicker coefficient is about three times the
       NMOS one. With 100 um2 devices their flicker alone was 14 to 17 uVrms.
     - serious
     - Budget redone with real gm ratios. Input devices 400 um2 a side, folding sources
       2560 um2 a side, and the folding current cut to 40 uA so the folding gm stays near the
       input gm.
     - noise row at every corner, and the noise testbench, which prints its largest contributors
   * - R2
     - Power-down current of 1.2 to 5 uA at ff, 1.32 V, 125 C, because a long lv device with
       its gate at its own rail still conducts there (a long NMOS at V_GS = 0 sits near
       i_f = 0.5).
     - serious
     - Every vdd-to-vss path is broken by a minimum-length series switch: footers under the
       tail, the bias sinks, M1n and M7, headers over the folding sources, the bias PMOS and M6.
     - powerdown_current row at fast, 125 C, and the powerdown_paths testbench (``make powerdown_paths``,
       schematic), which prints each path's current and gives no figure when the named paths carry
       less than 90 % of the current
   * - R3
     - With M6 biased at a zero-temperature-coefficient current V_SG6 is 0.75 V or more at ss
       and out1 falls under the NMOS stack. In weak inversion V_SG6 drops to 0.29 V at ff,
       1.08 V, 125 C and the PMOS stack goes into triode.
     - serious
     - M6 is sized from a V_SG table at every corner, short (0.2 um) for its threshold. The
       corner ff, 1.08 V, 125 C is a CI corner (fast_hot). The sizer uses A = 20 with the
       5 phi_t margin (4 phi_t from R10 until R18).
     - dc_gain row at slow and fast_hot, and the headroom testbench, which prints V_SG6, out1 and both stacks
   * - R4
     - A cascode on the input side of the NMOS mirror needs V_GS(M1n) above V_D1 + V_DSsat(M2n),
       about 0.45 V at 125 C, which the long-channel threshold cannot give. M1n was also missing
       from the offset budget.
     - serious
     - The input side is a plain diode-connected M1n. Only the output side has its cascode M2n,
       biased by M3n. The drain-voltage difference of the two M1n is systematic offset.
     - function and offset_sigma rows at every corner, and the headroom testbench, which prints both M1n drains
   * - R5
     - Phase margin of 48 to 54 degrees at the fast corner, because the folding-node, fb-node and
       mirror poles were left out and gm1/Cc was over 20 MHz.
     - serious
     - Crossover held under 9 MHz at fast with Cc of 10 pF in two cap_cmim units. Rz of
       1.5 kOhm puts the compensation zero near crossover, where it offsets the folding-node
       and mirror poles.
     - phase_margin and gain_margin rows at every corner
   * - R6
     - Taking the last sample as final lets a dead buffer (vout stuck at 0 V) pass wake-up and
       settling in about 0 us, and a creeping output pass in a short run.
     - serious
     - The final value must lie in the function window and the wake-up run lasts 6.25 us or
       more after release, so that a wake-up at the 5 us limit still leaves the last 20 % of the
       run inside the band. Settling first checks that the output step is 150 mV within 1 %.
     - wakeup and settling rows, the measurement tests with a dead and a short record, and the
       planted fault that exchanges the ibias gate's gates and so leaves the bias off
   * - R7
     - With pd high the ibias pin still sank 10 uA, ten times the power-down limit, and a
       vdd-only measurement missed it.
     - moderate
     - A transmission gate opens the ibias path in power-down. The figure adds the vdd and
       ibias pin currents.
     - powerdown_current row
   * - R8
     - 150 offset samples fit 30 minutes only as short runs. Reusing the wake-up transient takes
       15 to 60 minutes.
     - moderate
     - The offset testbench is one operating point a sample, about 0.4 s each. CI prints its
       wall time.
     - CI wall time, printed by the CI job and quoted in the README
   * - R9
     - A 0.5 V input takes 0.1 V off the tail headroom at slow_cold.
     - moderate
     - The tail runs in moderate inversion and the headroom table is printed at 0.5 V input too.
     - settling row at slow_cold, and the headroom testbench at 0.5 V input
   * - R10
     - DC gain of 71.3 dB at fast_hot, 71.6 dB at slow and 70.2 dB with ss transistors against
       bcs resistors, on an out1 window of about 0.1 V at 1.08 V and 125 C while V_SG6 moves
       0.1 V across process.
     - serious
     - M1n at i_f near 4, M2n of sixteen 8 um by 4 um units and Rz of 2.1 kOhm. The margin of
       4 phi_t that also served here was undone by R18. The DC gain is held at 73 dB or more at
       every corner by a goal in both configurations. The aim of 50 mV above V_DSsat for every
       cascode is not met since R18: M2n keeps 25 mV at slow (design notes, The method at
       5 phi_t).
     - dc_gain row on the extracted stage, ``make crossings``, and the headroom testbench
       (``make headroom``, a schematic run), which prints each margin
   * - R11
     - The sizer's V_D1 was 6 to 19 % under the simulated one.
     - serious
     - ``sizing/stacks.py`` sweeps each series stack as built and each cascode unit with a
       raised source, and the prediction takes the branch currents, foot and V_DS of the
       headroom run.
     - sizing report of ``make size``, and the test that holds the two within 3 % at tt
   * - R12
     - A 150 mV output step overshot 11 % at fast with 71.7 degrees of phase margin, which
       suggested slewing rather than the linear loop.
     - moderate
     - The settle testbench prints the overshoot of the 150 mV steps and of 10 mV steps.
     - settle testbench, on the extracted stage in the whole ``signoff run``
   * - R13
     - Power-down current of 0.85 uA against 1 uA at fast and 125 C, 0.27 uA of it in paths
       that were not named.
     - moderate
     - The powerdown row is taken from pin currents alone. A schematic testbench,
       ``powerdown_paths``, names paths that carry 90 % or more of the current and fails
       otherwise.
     - powerdown_current row on the extracted stage, and ``make powerdown_paths``
   * - R14
     - Once drawn, the stage's devices are renamed in the simulated netlist, so device probes
       void a run.
     - serious
     - Testbenches that rows use probe nets and pin currents only. Per-device figures come from
       the headroom and powerdown_paths testbenches, run with ``--schematic``. The model measures
       each block at its ports.
     - the whole ``signoff run`` with the extracted stage, the model row among them, and a test
       that the decks of rows and of the model probe no device
   * - R15
     - A circuit fault patched into a drawn block's schematic changes only LVS.
     - serious
     - The layout fault patches the layout script, and the GDS is drawn again before LVS. The
       fault that moves a model figure sits in the divider, which stays schematic.
     - the faults checks of both configurations (``tests/faults/divider_unit_long.patch`` must
       fail the phase_margin row since the divider was halved, and it still moves the model's
       divider term)
   * - R16
     - Tie rings alone leave the middle NMOS rows 25 to 30 um from a substrate tie.
     - serious
     - Substrate-tie rows between the NMOS groups and n-well tie rows in the PMOS region.
     - drc check, and ``layout/rules.py`` on the built GDS
   * - R17
     - Extraction adds wiring capacitance on the folding nodes, and a shared diffusion's area
       written once may be recomputed as an isolated finger.
     - moderate
     - ``as`` and ``ad`` are checked on one extracted unit, and the phase margin is judged on
       the extracted stage.
     - phase_margin row on the extracted stage, and the design notes' extraction entry
   * - R18
     - The sizer ran the method at a 4 phi_t margin, and the bias block's cascodes hung on one
       50 um by 4 um diode that no solver sized, while the specification fixes 5 phi_t and the
       method for every cascode.
     - serious
     - 5 phi_t with A = 20 in every stack. The pfold sink's cascode takes its gate from a diode
       of four series tail fingers on its own feed. The icp sink has no cascode, because icp
       leaves no room for one at slow. The out1 window was not won back by sizing, and the
       73 dB goal holds without it.
     - sizing report of ``make size`` at every corner (N, M, k, V_D1 against the headroom run and
       the margin in phi_t of each stack), dc_gain row and goal, and the headroom testbench
   * - R19
     - vdd_fold carried about 84 uA along one 0.3 um Metal2 track and one via, dropping 10.8 mV
       with wire resistance extracted, and the phase margin fell from 67.6 to 63.0 degrees.
     - serious
     - The header at the trunk's end of its row, rails of 1.5 um or more with via arrays, and
       every bias-carrying rail under 1 mV of drop.
     - ``make rc`` and the rail drops, recorded in the design notes
   * - R20
     - The drawn stage could not be placed: labels without pin shapes, no prBoundary, ports
       inside the edge behind the rails.
     - serious
     - Every port is a Metal3 pin shape under its label reaching the prBoundary on the side that
       faces its block, and the prBoundary encloses the wells.
     - the layout script's own check of pins against the boundary, and signoff's drc and lvs
   * - R21
     - The model's mean offset was the buffer's own, since its first-stage run was biased at the
       buffer's fb and out1, and its offset sigma took the typical inversion levels at every
       corner.
     - moderate
     - The first stage's offset comes from its own block run with out1 set by the output stage's
       block run, and sigma from block runs at the corner.
     - model testbench at every corner, and the model section of the README
   * - R22
     - With the bench current absent vout rose to 1.19 V at tt with 134 uA drawn.
     - moderate (beyond the specification)
     - A bias-presence detector in the bias block holds the internal power-down, hold, until the
       pin carries 1.7 to 6.4 uA over the corners. With the pin open vout stays at 0.07 mV or
       less and vdd draws 2.3 uA or less at every corner (extracted first stage).
     - no_bias_vout and no_bias_supply rows at every corner, and the late_bias row for the
       release
   * - R23
     - The documents claimed more than their runs showed (this table's opening, the transient
       fallback at slow_cold, the output stage's noise fit error, the method paper's sections,
       old figures without their run).
     - moderate
     - Each claim names the run that shows it, and the method paper is cited by title and
       Sections 2 and 3 everywhere.
     - reading, at the next review
   * - R24
     - A 20 ns pd glitch dropped vout to 0.20 V, and the datasheet gave no shortest pd pulse.
       abstol of 100 pA stood for every deck because the extraction lumped each rail's diffusion
       on one dummy.
     - moderate
     - The glitch testbench times the dip and recovery of a 20 ns pulse, and the datasheet
       treats any pulse on pd as a power-down followed by a wake-up. A dummy cannot be drawn
       with its own diffusion, because the extraction writes a net's whole diffusion on the
       first device whose source and drain share it, and a dummy on a net of its own floats.
       abstol is set only in the transient testbenches that stop without it, now the wakeup
       testbench alone, and its cause is the extracted M1p fingers' well current in power-down,
       not the dummies (design notes, Current tolerance in power-down).
     - ``make glitch``, the run at the default abstol in the design notes, and
       ``make diffusion``
   * - R27
     - 40 dB of supply rejection at 100 kHz at slow needs a crossover near 10 MHz there and about
       25 MHz at fast, where p2, the feedback pole and the mirror pole leave under 55 degrees.
     - serious
     - The first stage doubled with Cc at 12.5 pF in place of 20 pF, so the crossover rose by
       about 1.6 times and the phase margin at fast is 63.6 degrees on the extracted stage. Three
       recorded attempts (a smaller Cc, Cc into the folding node, more M6 current) reached at
       most 38.2 dB at slow with the phase margin under the limit at fast, so psrr_stretch
       stays printed as missed (design notes, Supply rejection at 100 kHz).
     - phase_margin row at fast, psrr_stretch printed, ``make rc`` at tt, fast and fast_hot
   * - R28
     - A detector that asserts the internal power-down would open the ibias gate and the
       reference's footer, and so block the current that it waits for. With 10 uA applied and
       pd released, the pin rose to the bench mirror's compliance and vout stayed at 0 V at
       every corner.
     - serious
     - The ibias gate, the reference diode's drain switch, the bias footer and the clamps of
       ntail and nsink follow pd alone, nsink because it joins ntail through one rppd square.
       hold drives every other footer, header and clamp and the vout park.
     - late_bias row at every corner and its planted fault, which drives the ibias gate from
       hold, and the wakeup and function rows
   * - R30
     - CI time grows with the extracted devices. Settle alone took 1353 core-seconds over the
       five corners, for 40 us that began with a wake-up, and the first stage was to double.
     - moderate
     - The function, settle and supply testbenches start from the released operating point,
       the wakeup and powerdown testbenches end when their measurement has what it needs, and
       CI prints each testbench's time (``make times``). Settle's steps are 2 us apart, not 1 us,
       since 1 us after a 150 mV step the output still lay up to 25 uV from its final value
       (design notes, Time budget of the testbenches).
     - CI wall time, printed by ``.ci/run``
   * - R31
     - Power-down current was 0.815 uA at fast and 125 C. A first stage of twice the current
       doubles its own paths (fold header, folding wells, icn well, out1 clamp) and the M3p feed's
       path, which takes the buffer past the 1 uA limit.
     - moderate
     - Every path is booked by the power-down paths testbench, which now fails over 0.8 uA, and
       the largest path is cut (R36). 0.598 uA at fast and 125 C on the schematic.
     - powerdown row, and ``make powerdown_paths`` in CI
   * - R34
     - k followed the bias distribution, not the cascode branch, which is the folding current
       less half the tail: k ran from 1.03 (fast) to 1.70 (slow) and the PMOS stack's margin
       from 6.64 to 3.97 phi_t.
     - moderate
     - The M3p feed and a fifth of the M3n feed come from a replica of half the stage in the
       bias block, mirrored through long, degenerated mirrors. The rest of the M3n feed comes
       from pfold, because the NMOS stack needs more k hot than cold. Every stack keeps 4.62
       phi_t or more at every corner, and the sizing report fails under 4.5 phi_t.
     - ``make size`` in CI, and the dc_gain goal of 73 dB
   * - R35
     - The 'tool:' row dummy_diffusion named no fault of the command and no check of the
       project's own: every zero area lies on a dummy whose four terminals share one rail.
     - moderate
     - The row is gone. ``make diffusion`` fails when a zero ``as`` or ``ad`` of the extracted
       netlist lies on any other device. abstol's reason is stated as the runs show it: the
       well current of the 256 M1p fingers in power-down, which no change of the power-down
       circuit removed without raising its current past the limit.
     - ``make diffusion`` in CI and its tests
   * - R36
     - Of 0.918 uA of power-down current at fast and 125 C, 0.355 uA entered through the pfold
       and icp clamps into the bias block's sinks.
     - moderate
     - The current left through the reference diode, run backwards into ntail's clamp, not
       through the footer (10 nA). A switch in the reference diode's drain (and in the replica
       diode's) opens in power-down,
       so every sink on srcb sits at a negative V_GS: the two clamps now carry 44 and 9 nA.
     - ``make powerdown_paths`` and the powerdown row
