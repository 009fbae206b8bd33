Design notes
============

Each note is a failure met while designing, with its cause and the fix that was taken. The
figures in each section come from the block deck named at its head, run at tt, and the lane's
from ``benches/bench.py lane`` at tt.

Serializer
----------

Block decks: ``benches/cells/serializer_tb.sp`` and ``benches/cells/mux4_tb.sp``.

**Pairs swapped in the first joined lane.** The first tt lane run had 30 errors, and every odd
far-end bit carried the bit two places later. E and O reached the retiming latches about 63 ps
after a phase edge, which with the clock in phase with ``c0`` is near the end of the high
half, so the main mux sent each odd bit ahead of its even partner (the case of DR16). We now
start the 8 GHz clock after ``c0``, now by 81 ps (see the note on the clock phase below).

**Retiming latch drifting while holding.** The first ``cml_latch`` had a 40-fin hold pair,
312 Ω loads and tail currents about 10 % low. Its loop gain while holding was about 0.9 and
about 12 % of the clocked-off current leaked into the track pair, so ``Or`` drifted toward new
data. An 80-fin hold pair, 330 Ω loads, corrected bias copies, a lower clock common mode and a
96-fin clock pair fixed it.

**Bias currents 10 % low.** With 1:1 copies in ``bias`` the lane's tails came out about 10 %
low, because each copy sits about 0.13 V lower in drain voltage than its diode and the
devices have about 2 V of Early voltage. The copies are now 11 fins against the 10-fin diodes.

**Dynamic latches in mux4.** The first ``mux4`` used C2MOS latches, whose storage nodes float
while the clock is off, and the operating point had no solution ("timestep too small").
Static latches with a clocked feedback inverter fixed it.

**Dummy gate loads.** Devices added only as gate load, with drain, source and bulk tied
together, gave a singular matrix in the BSIM-CMG model. Idle inverters on ``c0`` and ``c180``
now even the phase loads, 4 fins each, because a 7-fin one overcompensated through its own
Miller capacitance.

**Selector charge sharing.** Tri-state selector branches with the clock devices next to the
output moved the ``mux4`` output crossing by 11 ps peak to peak with lane history, because a
branch whose lane had just changed kept stale charge on its inner node. Two pass gates in
series, with the middle node driven by the lane for 125 ps before its window, brought it to
0.4 ps.

**Operating point of the whole lane at ff.** The lane's operating point failed at ff
(gmin and source stepping both failed), first with all four phases starting low and then
with them starting in a consistent state. No node of any cell lacks a DC path. We add 1 GΩ
from every node to ground in the lane deck (``rshunt``), which converges in seconds and
leaks under 1 nA a node.

**Clock swing.** ``cml_ckbuf`` cannot pull its output much below its own source while its
input high sits at ``vdd``, so a larger clock than the data swing was not possible. A shared
20 Ω resistor above its loads lowers the clock common mode instead, to 0.61 V high and 0.35 V
low at tt, which leaves the clock pair of each latch enough drain voltage.

**Clock phase off the middle of the low half.** The phase scan (``make phasescan``, commit
b4102ab) found the 90 ps clock delay late of the middle of the range without bit errors at tt
and ff, with the first bit in error only 10.0 ps later at ff and 20.6 ps later at tt. E and O
cross at the retiming latches' inputs 52.5 ps after a phase edge of the bench's sources at tt,
not the 63 ps that the working point was set from, and the path through ``qbuf``, ``mux4`` and
``cmos2cml`` moves from 41.0 ps at ff to 68.9 ps at ss while ``cml_ckbuf`` moves under 1 ps.
The latches themselves are sound, since every corner passes up to about 2 ps from either clock
edge. We moved the clock to 81 ps, the middle of the range that all three corners share, and
the scan on commit f7df778 gives at least 19.4 ps each way at every corner (see "Phase scan" in
the design description).

Bias
----

Block decks: ``benches/cells/stack_tb.sp`` (bias, cscg, tap_dac at code 0 and termination at
code 19, with the CS gates held at the gm3 levels), ``benches/cells/driver_tb.sp`` and
``benches/cells/ffe_tb.sp``.

**Output current followed the corner.** The tap_dac sinks took ``nbias``, set by a diode at
about 0.4 V of drain, while they sit at 0.09 V at ss and 0.06 V at ss_cold. The lane gave 6.55,
8.97 and 11.15 mA at ss, tt and ff. The reference now flows down a 1:90 replica of the driver
stack in ``bias``, and ``iref`` is the gate of the sinks, so they get the gate that carries the
reference at their own drain voltage. ``stack_tb.sp`` gives 8.69 mA at tt, 8.48 at ss, 8.62
at ff, 8.48 at ss_cold, 8.82 at ff_hot_low, 8.77 at ss_low_rc and 8.58 at ff_high_rc, with the
replica's tail within 3 to 14 mV of the real one. The lane at FFE code 3 gives 8.99 mA at tt,
9.63 mA at ss and 8.71 mA at ff, where the ss excess comes from the tap units (below).

**Replica starved at ss.** With a 10-fin replica sink (10 µA a fin) the stack could not carry
100 µA at ss, and the reference node rose to 1.8 V in simulation, which a real source cannot
follow. A 20-fin replica sink with tap_dac sinks of twice the size (about 5 µA a fin) brings
it to 0.69 V at ss.

**PMOS copy of pbias off by up to 27 %.** The first replica was fed from a PMOS copy of
``pbias``. It carried 73 µA at ss and 103 µA at ff, because the NMOS copy that makes ``pbias``
sat 0.13 to 0.2 V away from the input diode in drain voltage. The reference now enters the
replica itself, and ``pbias`` comes through a second copy of the stack.

**lvt CS pair leaked at ss.** An lvt CS pair lifted the tail by 15 mV, but at ss its off side
(gate 0.37 V, tail 0.058 V) conducted enough to cut the step at the pads to 278 mVppd. The
pair is rvt again.

**Swing reference copy off by 16 %.** The first swing reference copied its V/R current
through a PMOS mirror whose two sides sat 0.19 V apart in source-drain voltage, which cost
16 % at ss_low_rc. The amplifier now drives the gate of a 10-fin NMOS directly, and
``nswing`` is that gate.

**Tap units on the higher tail carry more.** The tap_dac units sit in their knee, and at ss a
unit steered to ``ftail`` carried up to twice the current of one on ``mtail``. The pad
current at ss rose from 8.98 mA at code 0 to 11.18 mA at code 7. Lowering the ``cml_dly``
output from 0.49 to 0.45 V put ``ftail`` near ``mtail`` around code 4 and brought code 7 to
10.69 mA, but with the predriver loads raised as well de-emphasis at code 7 fell to 4.24 dB at
ss, under the 4.5 dB row, so the level is back at 0.49 V. The sinks are scaled so that the
lane's code 3 sits near 9 mA. The spread over the codes remains. ``ffe_tb.sp`` gives 8.58,
9.10 and 9.37 mA at codes 0, 3 and 7 at tt (5.65 dB at code 7), and 8.18, 9.80 and 10.47 mA
at ss (5.11 dB). The ss run predates the deck's 1 GΩ shunt.

Driver
------

Block deck: ``benches/cells/driver_tb.sp``.

**Termination pulled the pads to 0.11 V.** The fixed segment of ``term`` first had a PMOS
switch whose gate was tied to ``vdd``, because the cell has no ``vss``. The fixed part is now
a plain resistor, and the code pins are active low.

**Low output resistance of the CS-CG.** With the CG gates at ``vdd`` the driving side showed
130 to 170 Ω, because the CG ran at a high current density with an intrinsic gain under 1.5.
A 0.8·vdd gate bias and a 1200-fin CG raised it to about 440 Ω, still short of the 2 kΩ that
DR11 asks for (see the pending list).

**Feedback code moved the load current.** Dummy tails of the same size as the signal tails
in ``fb_gm`` carried 9 % more current, because they sit at a higher drain voltage. gm1's
common mode moved 7 mV with the code. Dummy tails 10 % smaller brought that to 2.4 mV.

**Level shift starved.** ``fb_shift``'s current sources, sized at 10 µA a fin, gave 0.22 mA at
their 0.10 to 0.15 V of source-drain voltage. 60 fins a side now give 0.36 mA.

**Predriver gave way at ss_low_rc.** We probed every stage of the lane at ss_low_rc over 64
PRBS7 bits (differential peak values below). Before the swing reference the CML stages gave
0.16 to 0.19 V against 0.26 V at tt, and the Gm chain gave 0.065, 0.074 and 0.12 V against
0.18, 0.22 and 0.36 V, so the CS pair never switched fully. The Gm chain was the stage that
gave way, because each Gm stage works as a linear amplifier and its gain fell with both the
load and the hot slow devices. With every resistor-loaded stage on ``nswing`` and the predriver
loads a quarter higher (375, 238 and 209 Ω), the CML stages give 0.19 to 0.21 V and the Gm
chain 0.08, 0.10 and 0.20 V there. In ``benches/cells/driver_tb.sp`` at ss_low_rc the step at
the pads went from 274 to 348 mVppd, and rise at tt stayed at 13.1 ps. The CML tails still
lose about 10 % against the swing reference at hot slow corners, because they sit at 0.15 to
0.2 V of drain while its 10-fin device sits at 0.43 V.

**Output resistance with the full current at ss.** Once the replica holds 9 mA at ss, the
sinks sit near 0.04 V and the CS pair is in triode, so the stack has little resistance to
multiply. ``stack_tb.sp`` puts the driving side's own output resistance at 449 Ω at tt,
146 Ω at ss, 2590 Ω at ff, 225 Ω at ss_cold, 407 Ω at ff_hot_low, 343 Ω at ss_low_rc and
1000 Ω at ff_high_rc. These attempts, each run in a copy of that deck with the change and
earlier tap_dac sizes, did not reach DR11's 2 kΩ:

#. CG gates at 0.75·vdd and 0.85·vdd instead of 0.8·vdd: 309 and 212 Ω at tt, 222 and 102 Ω
   at ss with code 19. A higher gate steals the CG's drain voltage, a lower one the sinks'.
#. A 1350-fin CS pair, and tap_dac sinks of twice the size: 288 and 260 Ω at tt, 112 and
   116 Ω at ss with code 19. The sinks stay in triode below 0.06 V.
#. A gain-boosted CG: PMOS followers pick the lower of the two midpoints, and one amplifier
   holds it at the replica's midpoint by moving the shared CG gate. At 100 MHz it gave
   2.5 kΩ at tt, 0.71 kΩ at ss and 10 kΩ at ff. Its five-transistor amplifier held the
   midpoint 25 mV low, which cut the pad current to 7.9 mA at tt. It also needs ``nbias``,
   ``pbias`` and the replica's midpoint as new ``cscg`` ports, and its effect on the edges was
   not simulated, so it is not in the lane.

The fourth attempt leaves the stack alone and moves the calibration target, and it is in the
lane. The replica copies the termination alone, so trimming it to 50 Ω leaves the pulled pad
at the termination in parallel with the driving stack and the released pad at the termination
with a stiff stack. A target above 50 Ω centres the two sides on the 45 to 55 Ω window.

The scan below holds Rout of both pads in both data states (``rout_held`` of the blocks bench
on the cells of commit 1ee9e2d, with the clock at 90 ps, driver wire loads ×2, FFE code 3) against the term code, from each corner's 50 Ω code
downwards, beside the replica's own resistance a side from ``larix.calibration.replica_table``.
Each code is one pair of ``rout_held`` runs at the corner. At ss the lowest side rises only
about 0.15 Ω a code, against 0.45 Ω for the highest. A larger termination drops the pulled pad
further and pushes the sinks deeper into triode, so the stack's own resistance, read as the
pulled side against the released one, falls from about 410 Ω at code 43 to 260 Ω at code 28.
The lowest side at ss therefore never reaches 46 Ω before the highest passes 55 Ω, and ss alone
would be best at code 31 (45.66 and 54.17 Ω). At ff the pulled pad reads above the termination,
so the highest side limits there, and code 4 already gives 55.35 Ω.

.. list-table::
   :header-rows: 2

   * - Step
     - ss
     -
     -
     -
     - tt
     -
     -
     -
     - ff
     -
     -
     -
   * -
     - code
     - replica
     - lowest
     - highest
     - code
     - replica
     - lowest
     - highest
     - code
     - replica
     - lowest
     - highest
   * - 0
     - 43
     - 49.80
     - 43.82
     - 49.03
     - 27
     - 49.46
     - 47.03
     - 49.70
     - 11
     - 49.53
     - 49.36
     - 51.11
   * - 1
     - 42
     - 50.21
     - 44.00
     - 49.42
     - 26
     - 49.93
     - 47.37
     - 50.18
     - 10
     - 50.10
     - 49.92
     - 51.65
   * - 2
     - 41
     - 50.62
     - 44.19
     - 49.82
     - 25
     - 50.42
     - 47.73
     - 50.68
     - 9
     - 50.69
     - 49.73
     - 52.27
   * - 3
     - 40
     - 51.05
     - 44.36
     - 50.22
     - 24
     - 50.92
     - 48.07
     - 51.17
     - 8
     - 51.28
     - 51.00
     - 52.82
   * - 4
     - 39
     - 51.47
     - 44.55
     - 50.64
     - 23
     - 51.42
     - 48.43
     - 51.68
     - 7
     - 51.91
     - 51.57
     - 53.55
   * - 5
     - 38
     - 51.91
     - 44.70
     - 51.05
     - 22
     - 51.94
     - 48.77
     - 52.19
     - 6
     - 52.54
     - 52.17
     - 54.06
   * - 6
     - 37
     - 52.36
     - 44.87
     - 51.48
     - 21
     - 52.47
     - 49.12
     - 52.72
     - 5
     - 53.18
     - 52.76
     - 54.74
   * - 7
     - 36
     - 52.81
     - 45.01
     - 51.90
     - 20
     - 53.00
     - 49.45
     - 53.25
     - 4
     - 53.84
     - 53.31
     - 55.35
   * - 8
     - 35
     - 53.27
     - 45.17
     - 52.34
     - 19
     - 53.55
     - 49.80
     - 53.82
     - 3
     - 54.52
     - 53.92
     - 55.94
   * - 9
     - 34
     - 53.74
     - 45.29
     - 52.78
     - 18
     - 54.11
     - 50.11
     - 54.36
     - 2
     - 55.22
     - 54.55
     - 56.60
   * - 10
     - 33
     - 54.21
     - 45.43
     - 53.24
     - 17
     - 54.69
     - 50.46
     - 54.95
     - 1
     - 55.93
     - 55.16
     - 57.27
   * - 11
     - 32
     - 54.70
     - 45.52
     - 53.69
     - 16
     - 55.27
     - 50.74
     - 55.52
     - 0
     - 56.67
     - 55.77
     - 57.95
   * - 12
     - 31
     - 55.19
     - 45.66
     - 54.17
     - 15
     - 55.87
     - 51.08
     - 56.13
     -
     -
     -
     -
   * - 13
     - 30
     - 55.69
     - 45.73
     - 54.63
     - 14
     - 56.48
     - 51.35
     - 56.73
     -
     -
     -
     -
   * - 14
     - 29
     - 56.21
     - 45.82
     - 55.12
     - 13
     - 57.10
     - 51.64
     - 57.35
     -
     -
     -
     -
   * - 15
     - 28
     - 56.73
     - 45.87
     - 55.61
     - 12
     - 57.74
     - 51.88
     - 58.00
     -
     -
     -
     -

Step counts the codes below the one that the 50 Ω target found. At ss the window holds from
code 36 down (replica 52.81 Ω and above) and at ff from code 5 up (53.18 Ω and below), so the
codes that calibration finds must fall in that narrow band at both corners at once. Targets of
53.4, 53.6, 53.75 and 53.8 Ω all land on code 35 at ss and 5 at ff, and on 20 or 19 at tt
(``larix.calibration.calibrate`` at each corner). We took 53.6 Ω (``TERMINATION_TARGET_OHM``, a
214.4 Ω reference). There the comparator input at the codes either side of the trip is −0.54
and +1.31 mV at ss and −0.96 and +1.66 mV at ff, each at least 0.5 mV from the offset that the
comparator showed with the 50 Ω target (−0.01 mV at ss, 0.72 mV at ff). The blocks bench
(``python3 benches/bench.py blocks --corner NAME --workers 3``) then gives 45.17 to 52.34 Ω at
ss, 49.45 to 53.25 Ω at tt and 52.76 to 54.74 Ω at ff. The margins are 0.17 Ω at ss and 0.26 Ω
at ff, less than one code step and far less than the comparator's 3σ shift of the calibrated
resistance (3.8 %), so only the nominal trip meets the window. A comparator offset that lands
one code lower at ff, or two codes higher at ss, misses it.

That was at FFE code 3. The model then chose code 4 at ss, and ``signoff run signoff/larix.toml
--release`` on commit 9c75db4 gave 44.86 Ω at ss on the pulled pad at code 35, 0.14 Ω under the
row. The fourth attempt therefore raised the lowest Rout from 43.8 Ω to 44.86 Ω but did not
meet ``rout_low``, which stays on the pending list. We kept the 53.6 Ω target, because it
leaves every pad closer to the window than the 50 Ω target did. What would meet the row with
margin is a stack whose resistance does not collapse at ss, which the third attempt showed
needs new ``cscg`` bias ports.

Output stack at the low supply
------------------------------

Block decks: ``benches/cells/stack_tb.sp`` and the blocks bench. Figures at ss unless named.

**Three devices in 0.29 V.** With 9 mA on the pads (10.06 mA at ss) the pulled pad sat at
0.286 V, the sinks at 0.040 V, the CS pair at 0.106 V and the CG at 0.128 V, so the sinks and
the CS pair were in triode. We weighed four ways out, and took the last:

#. Less current alone. 7.5 mA with 10 % over leaves 0.105 V a device once the steering switch
   has its share, and about 6.5 mA is needed for a margin, which scales the slow corner's eye
   from 162 mVppd to about 105 mVppd. Rejected on that arithmetic. No run.
#. A CS pair without a tail, its current set by the gm3 high level. The code-0 runs of the
   blocks bench put that level at 0.575 V at ss, 0.661 V at tt and 0.732 V at ff (0.87, 0.94
   and 1.0 of vdd), and the gm3 low level at 0.27 to 0.33 V, where a wide ``nmos_lvt`` pair
   with no tail leaks. Rejected on those figures. No deck was built.
#. A boost loop holding the lower of the two midpoints at 0.349·vdd, with the CG gate shared
   into the bias replica. ``stack_tb.sp`` gave 350 Ω for the stack at ss. The pad moved the
   shared gate, the gate moved the replica, and the replica moved the sink gates, which undid
   the boost. With the replica on an amplifier of its own the stack gave 1.57 kΩ, but at ss
   the CS pair took 0.139 V at its real gate level, the sinks sat at 0.093 V and the pad
   current fell to 6.56 mA at FFE code 0 (blocks bench), 12.5 % under the design value.
#. The same loop holding the common tail at 0.189·vdd. The sinks then sit where their replica
   sits at every code, and the CS pair takes what its gate leaves it. This is the design
   (see "Output stack" in the design description).

**CS pair at FFE code 7.** At code 7 the CS pair carries a quarter less than at code 0, so at
ss it keeps only 0.081 V (0.094 V with 10 % over current) while its gate sits at the gm3 high
level of 0.577 V. A smaller pair would keep 0.1 V at code 7, but at code 0 with 10 % over it
then takes 0.15 V, and the CG is left under 0.1 V. 700 fins gave 0.104 V at code 7 and took
the CG to 0.127 V at code 0, but the boost amplifier then ran out of range and the tail fell
below its target. We kept 850 fins, and the miss stands on the pending list.

**Singular matrix at the target divider.** ngspice's gmin stepping reported a singular matrix
at the target node of the first 25.6 kΩ and 13.75 kΩ divider in a pulse deck at tt, and the
run checker voids such runs. The dividers are now 5.68 kΩ and 1.32 kΩ, 95 µA each.

**fb_shift with the released midpoint at 0.47 V.** The boost loop lifts both midpoints, and
the released side's rose to 0.47 V. The old 0.3 V lift put that follower's source at
``vdd``, and a lift small enough for the released side (0.095 V at ss) left the pulled side's
output at 0.32 V, where fb2's tail under it kept only 0.076 V. Each output now carries a
6-fin ``nmos_rvt`` diode that takes the source current once the released side passes about
0.5 V. ``fb_shift_vds_low_v`` went from 0.087 V to 0.117 V at ss.

**fb_gm under the new levels.** At fb code 0 the dummy quad of fb1 kept 0.078 V at tt and
0.080 V at ff, and at code 7 the signal tail under fb1's low input kept 0.094 V at ss. The
input pair went from 60 to 80 fins, and the dummy devices are sized per instance (14 fins in
fb1, 16 in fb2), because the two cells see different input levels.

**Swing tails short at hot slow corners.** At ss_low_r (ss, 0.665 V, 105 °C, R −15 %, C +10 %)
the lane's far-end eye was 81.5 mVppd. The main mux gave 0.172 V against 0.205 V at ss, and a
transition bit at the pads stood no higher than a steady one, so the tap did nothing. The
device that sets ``nswing`` sat at 0.43 V of drain while the tails sit at 0.15 to 0.3 V, and
with the resistors low the tails were asked for 18 % more current than at tt. A cascode now
holds that device near 0.2 V, and the eye at ss_low_r went to 130 mVppd. The Gm tails then
carried more than before, so their fins went from 92, 188 and 282 to 76, 168 and 252. The
clock buffer's input pair went from 100 to 200 fins, which raised its swing at ss_low_r from
0.204 V to 0.256 V.

**Code 0 reads below 0 dB (RR3).** With the tap off the first bit of a run stands under the
bits after it: 182.5 mV against 190.0 mV at tt in a step into the pads and the 100 Ω alone.
With the pads at 100 fF instead of 200 fF the first bit gave 186.2 mV, so most of the deficit
is the pad's own pole (about 37.5 Ω × 280 fF, 10.5 ps, 5 % left at the bit centre). The level
settles within two bits and does not creep, so this is no long tail, and no loop of the
driver can remove it. It reads −0.37 dB at tt, +0.09 dB at ss and −0.52 dB at ff in the blocks
bench.

**Operating point 41 mV from balance at ff.** With the boosted stack the operating point of
the whole transmitter at ff settled with the pads 41 mV apart, and the blocks bench refused
it. The current that tips each holding latch went from 20 µA to 60 µA.

**DC transfer from a held mux.** The first DC transfer took the held mux's output as the
full NRZ level, but at ff the operating point left it 9 mV from balance. The sweep now runs
both ways from zero drive, and the NRZ level is the 90th percentile of the main mux output in
the code-0 run.

**Faults missed by a crash.** The first release run on the boosted stack (commit ea699b1)
caught only two of the four planted faults. With the tap's sign reversed, de-emphasis fell with
the code, and the new step-ratio figure stopped the blocks bench before it printed the model's
eye, so ``model_eye_width`` gave no value instead of failing. The step ratios now come last and
only while de-emphasis rises. With the tap_dac bits crossed, a pulse run at ff stopped on a
singular-matrix warning that ngspice printed during gmin stepping and then recovered from. The
run checker now takes out such a warning when the gmin-stepping pass around it completed, and
still voids a run on one anywhere else. The second release run (commit df098d8) caught three of the four: with the
tap's sign reversed the model's eye at ss was 0.418 UI, over the 0.40 UI of
``model_eye_width``, because the boosted stack leaves less ISI for a wrong tap to add. The
fault is now caught on ``model_choice_held``, where the model's choice moves from code 5 to
code 0 (de-emphasis then reads −5.83 dB at code 7).

FFE path
--------

Block deck: ``benches/cells/ffe_tb.sp``.

**FFE leg output resistance.** A 160-fin ``ffe_leg`` pair driven from 0.57 V sat near triode
and showed 0.86 kΩ, under DR11's 2 kΩ. 320 fins driven from a 0.49 V gate level run near
subthreshold and give 2.8 kΩ.

**Tap early.** With two buffers ``cml_dly`` was 7.7 ps early, and the leg's Miller load from
the pad slowed its last stage. Three buffers with a low-resistance last stage now give
−1.2 ps of skew at tt, with the delay set by the next stage's gate load rather than by added
capacitors. Stacking sink devices to stiffen the tails was tried and did not help below
0.15 V of drain voltage.

PAM4 mode
---------

Benches: ``benches/bench.py pam4`` and the PAM4 parts of the blocks bench, at tt on the cells
of commit 7111aba unless a note says otherwise.

**LSB leg shunting the pads in NRZ.** In the first NRZ lane with the PAM4 hardware, Rout
after calibration fell from 49.8 to 46.25 Ω on one side and the far-end eye from 162.6 to
157.2 mVppd. The idle LSB ``cml_dly`` left the gates of the LSB ``ffe_leg`` at vdd, and with
its tail floating the pair conducted from the high pad into the tail and on to the low pad, a
shunt of under a kilohm across the pads. ``lsb_enable`` now feeds the LSB ``cml_dly`` through a
600-fin header that opens in NRZ and pulls the LSB leg's gates to ground, where the loads
draw no current. Rout came back to 49.6 to 50.4 Ω and the eye to 161.3 mVppd (commit
37e9be3).

**Summer pair that did not switch at ss.** With 64-fin ``nmos_slvt`` pairs in ``pam4_sum``,
the NRZ lane at ss (commit 37e9be3) gave a far-end eye of 121.6 mVppd against 149 mVppd
before the PAM4 hardware, de-emphasis at code 7 rose from 5.96 to 7.47 dB, and the gm3 swing
fell from 0.27 to 0.18 V. The main mux's low level (vdd − 0.24 V at ss) left the off side of
the slvt pair with about 60 mV of gate-source voltage, and it carried a fifth of the tail, so
the summer gave gm1 0.16 V where the mux had given it 0.24 V. More fins or more current made
it worse, because the tail node rose with them. 128-fin ``nmos_lvt`` pairs give 0.224 V at ss
and 0.254 V at tt in an operating point of the summer alone (0.189 and 0.215 V with 128 slvt
fins).

**Tap early behind the summer.** ``pam4_sum`` added a stage to the main path, and the tap
skew at the output gates went from −3.71 to −6.27 ps at ff and from −0.50 to −3.84 ps at ss
(blocks bench on commit 9249752), past the ±6 ps of the tap budget at ff. The second and third
buffers of ``cml_dly`` now have 60 and 110 fins (40 and 80 before), whose gate loads add 2.0
to 2.6 ps over the corners in a deck of ``cml_dly`` driving an ``ffe_leg``. The LSB path has
the same cell, so the skew between MSB and LSB is unchanged.

**Static levels picked with the tap on.** The first trim pick ran its operating points at the
lane's FFE code, so the tap took its share of each static level and the levels came out at
a third of their size (outer ±68 mV). The mean far-end level of a symbol carries no tap,
because every earlier symbol is as likely as its negative. The level decks now run with the
tap off, and the pick at tt gave code 5 with static levels of ±136 and ±46 mV.

**Latches that a DC sweep could not flip.** Taking the four symbols in one DC sweep of the
latch tilt currents left every latch in its first state, because the sweep starts each point
from the last one and a holding latch regenerates against 60 µA. Each symbol now gets its own
operating point, 10 to 14 s of the whole transmitter.

**Sign-off over its time.** With the PAM4 hardware, the pam4 bench at three corners and the
PAM4 parts of the blocks bench, the clean-clone CI run of commit e064cde took 40 min 44 s
against the 30 minutes that CI aims at: 23 min 7 s of benches and 17 min 4 s of faults. The
LSB serializer made every lane transient heavier, and the crossed tap bits reran the blocks
bench at every corner through ``deemph_steps``. The lane now runs 24 bits of lead-in (48
before), the trim pick runs three codes where it ran five, and the tap_dac fault is aimed at
the model's choice at ss, which that run moved from code 5 to 6 with the fault. That left
30 min 44 s on commit cbbadc4. The reversed tap is now caught by the pam4 bench at tt, where it
put 42 of 127 symbols in error on that commit, instead of a second rerun of the blocks bench.
The lane and the pam4 bench look for a latency of up to 16 UI (40 and 32 before, with the
latency at 13.3 to 13.5 UI at the three corners), and the blocks bench's skew run sends 32 bits
where it sent 40.

**Skew on independent symbols.** The blocks bench's first skew run sent independent MSB and
LSB symbols for 40 UI, and only 12 MSB crossings had an LSB crossing in the same UI, under
the 16 that the measurement asks for. Both serializers now send the same bits there, so every
crossing has a partner. The pam4 bench keeps independent symbols over its 127 symbols.

Level training
--------------

Benches: ``benches/bench.py pam4`` at tt, ss and ff, its level tables
(``python3 benches/pam4_lane.py tables``), the mismatch bench at tt and the logic bench.

**Kick through the chopper.** The first ``level_sense`` had its second capacitor ahead of the
chopper switches, so the StrongARM's kick on each clock edge passed through them, and a 3σ
threshold shift on one 8-fin switch moved the trip by 11.1 mV (cell decks at tt with 40 kΩ,
100 fF, 40 kΩ, 100 fF). The capacitor now sits on the comparator's gates behind the switches,
where the same shift moves the trip by less than the 12 µV resolution of the search.

**Trim step too coarse for a trained mean.** The first trim was a 4-bit DAC of one-fin steps.
The static pick on the cells of commit 2d55f12 at ff gave an RLM of 0.985 at code 4 and 0.918
at code 5, about 0.07 a code. The training loads the mean of two searched codes, and the
rounding of each search and of the mean can leave it nearly a code from the crossing, which
would have put ff under 0.95. The lowest trim bit is now two one-fin sinks in series, about
half a fin, and the code has 5 bits. In the level tables the static RLM moves by 0.025 to
0.05 a code.

**Trim range off centre.** With the 16-fin base of the first trim, the level tables of commit
e0dfc25 put the crossing at ff near code 4 of 31, with few codes left below it for a crossed
corner. The base is now 14 fins, and the tables of commit b62480a put the crossings near
codes 13, 11.5 and 8 at tt, ss and ff, with at least 8 codes spare at each end.

**A latch in the other state.** In the first level tables at ss, symbol 0 at code 28 came out
at +17.0 mV where its neighbours were near −64 mV. The log showed that gmin stepping had
failed and source stepping had found a solution with a latch in the other state. The bench
now checks that each code's four levels lie nearly odd about zero, and reruns a code that
fails with three times the tilt current.

**Checker path at the word clock's edge.** With the 64-bit PAM4 word, the checker's compare
and popcount of a whole word in one clock gave 1954 ps of the 2000 ps word clock in an
OpenSTA estimate of the unplaced netlist at the slow corner. The checker now keeps its
prediction in a register and counts a word's errors one clock later (1607 ps), so the error
count lags the line by one word. The routed flow in the clean-clone CI run of commit 6a1b2b1
left 3.7 ps of setup slack.

**Comparator answers that depend on the last answer.** ``level_sense`` trips at +0.90 mV after
a 0 and −0.90 mV after a 1 at tt, through the SR latch of ``strongarm``. The first
``larix_level_cal`` started both searches from the ``TRIM`` register, so the two deciding
answers could follow answers of either sign, and that 1.8 mV would not always cancel. Both
searches now walk in from the ends of the range, each stopping on its first 1 after a 0.

**Far-end RLM at ff on a code trained from operating points.** The training takes the
pattern means from operating points. On commit 5b5e875, with PAM4 FFE code 3, the pam4 bench
at ff trained to code 9 and gave a far-end RLM of 0.917, though the static RLM at that code
was 0.986 and the pad levels at their best sampling phase gave 0.987. We made three attempts.
FFE code 4 gave 0.928 on the same cells. Averaging the six states of the two patterns in
place of the held levels moved nothing (commit a77ccd6, code 9 again). A short transient of
each pattern at the code nearest the crossing, added to the operating points' means, moved
ff to code 14 and 0.957, but ss to code 13 and 0.946 and tt to code 16 and 0.906, where the
operating points alone give 0.980 and 0.975. Its window began 11 UI after each pattern reached
the pads, and a longer scratch run at tt at code 13, with its window 19 UI after, gave shifts
of −1.2 and +0.4 mV where that attempt saw −5.3 and −0.3 mV, so its tt figure may carry the
lane's start-up. A scratch transient at ff at code 9 had given
pattern means of −3.0 and +5.9 mV against −0.8 and +0.8 mV from the operating points, and
the lane at code 12 gave 0.966, so the edges between outer and inner levels take a share of
the mean that the operating points miss at ff. But the code where the pads' pattern means
balance is not the code where the far-end levels at the sampling instant are most even, and
the transient moved tt and ss past it. The bench keeps the operating points, and the row
stands on the pending list.

**PAM4 eye at ss on the NRZ FFE code.** With the FFE code of NRZ (5), the worst PAM4 eye at ss
was 21.6 mV (clean-clone CI run of commit 2d55f12). Scratch runs of the pam4 bench's transient
at ss, on the cells of commit b62480a at the static pick of the trim code, gave 21.6 mV at
code 5, 27.0 mV at code 4 and 28.3 mV at code 3. A drive 15 % larger (MSB sink 43 fins, LSB
base 16, NRZ sink 98) gave 28.4 mV at code 5 and 30.0 mV at code 4, but at ff with code 4 its
far-end RLM fell to 0.929, so the drive stayed as it was. The model now chooses a PAM4 FFE
code of its own at ss (3), and the ``FFE`` register holds one code for each mode.

**Sign-off over its time again.** The clean-clone CI run of commit 535d618, with the level
training, the level comparator's seeds and the PAM4 model, took 45 min 18 s: 28.8 minutes of
benches and 15.6 minutes of faults. The mismatch bench then ran operating points of the whole
transmitter at two codes and eight states to train with its trip 3σ either side, which held
its slot at tt for 18 minutes, and the pam4 bench, whose rows come last in the specification,
could only start once three earlier runs had ended. The mismatch bench now trains on the
committed level tables, the pam4 bench takes its static levels from its training runs, and the
lane runs the model's pulse at ss alone, where the model's rows are judged. The clean-clone CI
run of commit 6a1b2b1 still took 45 min 35 s, with 29.3 minutes of benches, because the pam4
bench's three runs still started 15 to 19 minutes in and took about 11 minutes each on the
loaded machine. The time stands on the pending list.

Two segments of the driver
--------------------------

Runs: ``python3 -m larix.model segments``, the mismatch bench, the pam4 bench and the blocks
bench at tt, each named in its note, on the cells of commit 2dccc7d unless the note says
otherwise.

**A chain that compressed its transitions.** The first PAM4 drive summed the MSB and LSB data
ahead of gm1 and sent four levels through one chain. Its DC transfer was straight once trimmed,
but the peak of a 0 to 3 transition fell 6 %, 14 % and 21 % short of the MSB and LSB responses
summed at ss, tt and ff, so the far-end RLM read 0.917 at ff with a static RLM of 0.985, and
the outer level moved from 128 to 49 mV between −40 and 105 °C at one crossing. The chain's
gain is set by its transistors, so no trained drive ahead of it could hold the levels. The
driver is now two fully switched segments whose stacks share the pads. On the first cut of the
segments, with the trim at code 12 and PAM4 FFE code 3, ``python3 -m larix.model segments``
gave a superposition error of −0.24, −0.46 and −0.18 % and a segment skew of 0.61, 0.77 and
0.33 ps at tt, ss and ff.

**Follower loops too far apart.** With two copies of the single stack's boost loop, the
seeded run of the output cell gave the LSB weight a 3σ error of 24.5 % at tt and 50 % at ss.
The follower, its source, the amplifier pair and the mirror loads each passed their offset to
the tail at about one to one, and the loads could not grow, because their fin count set the
amplifier's output level. Each loop is now a two-stage amplifier with a PMOS input pair on
the tail itself, stacked devices of large area in the pair and its mirror, and a Miller
capacitor for its dominant pole. The LSB loop holds ``ltail`` at ``mtail``, so only its own
offset enters the weight. The mismatch bench at tt gave ``loop_weight_error_pct`` 0.90 %
(``signoff sim signoff/larix.toml mismatch --corner tt``), and scratch runs of the same deck
gave 2.35 % at ss and 0.48 % at ff.

**A singular matrix on one seed.** Seed 181 of the loop deck stopped on a singular matrix in
the plain Newton start, before ngspice fell back to gmin stepping. The deck now starts the
operating point with gmin stepping (``.options noopiter``).

**The MSB loop's offset moved the weight at ss.** With the follower amplifier kept in the MSB
loop, a seed whose offset moved both tails by 51 mV changed the weight by 4 % at ss, through
the sinks' entry into triode and the leakage of the released CS device. The MSB loop now has
the low-offset amplifier too.

**CG squeezed at over-current.** The high-gain loops held the tail at its target at ss with
the pad current 10 % over and left the MSB CG 0.079 V. A clamp now holds ``cgate`` near
vdd − 0.07 V, so the sinks give way there, as they did with the single loop. The static stack
at ss with 10 % over then kept 0.110, 0.133 and 0.105 V on the sink, CS and CG.

**Trim step too fine for the slow corner, then too coarse.** Steps of 7 fins (1.4 % of a unit)
left too few codes spare at ss with the level comparator's trip ±3σ (7.36 mV) and the ±5 % of
loop residue that the plan allows, so the first trim had steps of 10 fins (2 %) on a 224-fin
base. In the clean-clone CI run of commit 84005f0, with PAM4 FFE code 5, one such code was
3.1 % of the LSB weight. At ss the searches ended on 17 and 12, the mean rounded down to code
14, whose DC weight was 0.970, and the far-end RLM read 0.944. The logic bench's chopped
searches at ss landed a code high, where the static RLM of the level tables fell to 0.946. The
steps are now 8 fins (1.6 % of a unit, 2.5 % of the weight at FFE code 5) on a 254-fin base, so
code 15 is still a weight of one. With the boost loops' measured residue (3.7 % at ss at 3σ
with the bias cell's draws) every search still keeps two codes spare.

**The mean rounded down.** ``larix_level_cal`` took the lower code of a tie, because the held
levels' RLM falls faster above the ideal code than below it. The far end wants the other way:
a superposition of the ss segments' pulse runs of that CI run over the lane's 127 symbols gave
a far-end RLM of 0.951 at the trained code 14, 0.970 one code up and 0.978 two codes up. The
far-end levels of the 127 PRBS7 symbols are not odd (at tt −90.1, −28.1, +34.3 and +93.2 mV
in that run), so the far end wants a slightly larger LSB weight than the held levels balance.
A tie now goes to the upper code.

**A common offset in the held levels at ss.** With the clocks standing still, every held level
at ss carried about −1.3 mV (−6.5 mV at ss_low_rc), where the segments' pulse runs with the
clocks running show 0.2 mV in the incident wave. A balanced tilt, half into each output of a
latch, left it as it was, so it is not the tilt. We have not found its cause. It made the
logic bench's chopped searches at ss land high, so the level tables keep the odd part of the
levels (``odd_part`` in ``benches/pam4_lane.py``), and the check of held states now measures
each state against the offset that all of them share.

**States held with a post latch on the wrong side.** The first pam4 run at tt on the new trim
trained to code 18 (searches 16 and 20) and read a far-end RLM of 0.929. At code 20 the state
(0|2) read −150.98 mV, the value of (0|0), because a post latch had settled on the wrong side.
That moves a state by the MSB tap, 8.3 to 9.1 % of the span of the levels, and the check of
held states allowed 10 %. It now allows 3 % (held states agree within 1.3 %), and the rerun
with three times the tilt finds the right states. The same training then gave 16, 14 and 15,
and the lane at code 15 an RLM of 0.962.

**A fault patch that crossed nothing.** The first ``tap_dac_bits_crossed`` patch for the new
``tap_dac`` moved unit 1 to bit 1 and unit 2 to bit 0 only, so code 1 still steered one unit and
code 2 two, and the static de-emphasis rose at every code. The faults check of the clean-clone CI
run of commit 84005f0 reported it uncaught. The patch now also moves unit 3 to bit 0, as the
earlier one did, so code 1 steers two units, and the run of commit 6f93e43 caught it with two
codes rising.

**A pending row left after its row was met.** The clean-clone CI run of commit d34bfa5 met
``pam4_rlm`` at every corner, and ``signoff`` ended in SIGNOFF FAIL because ``signoff/pending``
still held the row. The row was taken out, and the run of commit 6f93e43 ended in SIGNOFF OPEN.

**The held-state check at the hot slow crossings.** The first pam4 runs at ss_low_rc and
ss_low_r stopped in the check of held states, because every state there carried about −6.5 mV
of common offset, 4.6 % of the span, over the 3 % that the check then allowed for each state on
its own. The check now measures each state against the offset that they all share and allows
that offset up to 10 % of the span, and both runs trained to code 15 (``make crossings
--only pam4`` on the cells of commit d34bfa5).

**Pad current spread by the bias replica.** With the bias cell's draws added to the loop deck,
the held outer level moved by 33.5 % at 3σ over the 30 seeds at tt. One draw a device at a
time gives the cause: the 20-fin replica sink in ``bias``, which sets the sinks' 75 to 1
mirror, moves the outer level by 8.2 % a sigma, and the follower drain loop of the replica by
5.4 % a sigma in all. This is more than the ±15 % outer-level budget, which counts the loops'
offsets, and the row ``pad_current_offset`` stands on the pending list. Three attempts were
made on a branch, and none is in the cells:

1. A 100-fin replica at five times the reference, fed by a copy loop that adds four times the
   reference through a 250 Ω resistor beside the reference's 1 kΩ, and the two-stage amplifier
   of the boost loops as the drain loop. The loop deck gave 11.41 % over 29 seeds, because one
   seed's operating point was lost to a singular matrix. The copy loop's offset was 1.7 % a
   sigma and ``pbias`` moved by −2.1 % at ss.
2. Wider copy-loop inputs on stacks of 8 × 640 fins, 0.1 V of source resistance under its load,
   and a 96-fin cascode that keeps ``pbias`` where it was. The first version oscillated after
   power-up at ss, because its 1.5 kΩ Miller zero resistor, far below 1/gm of the degenerated
   second stage, left a loop gain over one from 10 to 300 MHz. A 10 kΩ zero resistor and 250 Ω
   under the push device fixed that. It gave 10.79 %, but gmin stepping failed at ss in 12 to
   20 of 30 operating points of scratch decks.
3. The same with 0.05 V under the load and a 10 µA second stage, found by trial. The mismatch
   bench gave 10.85 % at tt (a scratch run of the bench on the uncommitted change) and 14.02 % at ff
   (``signoff sim signoff/larix.toml mismatch --corner ff`` on commit a5c56af), with 0.92 % and
   0.49 % of LSB weight error, 85° and 70° of phase margin in the two loops, and 300 µA more
   supply. The replica sink still gave 3.67 % a sigma of the 3.74 %. In the pam4 bench's static
   level decks, however, the driver's operating points at ss then failed dynamic and true gmin
   stepping, and source stepping left the latches in the state of the first symbol: at trim code
   0 the four held levels read −97.0, −73.3, −32.8 and −9.6 mV, against −95.4, −50.6, 47.9 and
   92.7 mV with the old cell (the same deck with either cell). The
   level tables, the PAM4 fit of the AMI model and the training of the pam4 bench all run those
   decks, so the cell went back to the 20-fin replica.

The next attempt should keep the replica's 100 fins and five times the reference but take the
ratio from a plain mirror of large devices at low gm/Id instead of a loop, so that the cell adds
no high-gain node that the operating point must find.

Levels held
-----------

Runs: the probe decks and scratch benches named in each note, on the cells of the commits named
there. The bias cell is that of commit ddb2502, the output cell and the predriver those of commit
1376637, and the trim that of commit b3dacae.

**Switching lost at the hot corners.** With symbols 3 and 0 held at each corner's calibrated
termination code, the MSB CS pair steered 0.9975 of its tail at tt but 0.942 at ss, 0.950 at
ff with 105 °C and R −15 %, and 0.830 at ss, 0.665 V, 105 °C with R −15 % (ss_low_r). gm3's
swing at the CS gates was 407, 262, 366 and 190 mV there. At 105 °C a pair in weak inversion
needs about n·Vt·ln 99, near 195 mV, just to reach 0.98, and gm3 itself steered only part of its
tail at the hot corners, so its high level stood under vdd and moved with the corner. The tap
pairs steered 0.988 or more everywhere.

**No fixed CS gate level serves the stack.** With the tail held by the boost loop, the CS keeps
what its gate level leaves between the tail and the midpoint. Static stacks with the CS gates
held at swept levels showed that at ss FFE code 0 with 10 % over current needs the gate at
0.575 V or more for the unit sinks, while FFE code 7 at the design current needs it at 0.547 V
or less for the CS pair, with 850, 1700 or 2550 CS fins alike. Between ss and ff at 105 °C the
right level moves by about 80 mV against vdd. So the gate level is now set by a loop in ``cscg``
that holds ``cgate`` at the gate of a CG replica on a 0.43·vdd divider, drawing a common current
out of both gm3 outputs. The first transistor version of it drove the sinks straight from a
five-transistor amplifier whose output could not fall below the tail, so the sinks stayed on
and the tail collapsed. A PMOS push device into a diode that mirrors into the sinks fixed that.

**gm3 too weak, then the feedback too strong.** Halving fb1's units alone raised gm3's swing at
ss to 375 mV (0.984) but left ss_low_r at 0.920 and moved the model's choice of FFE code.
fb1 at 0.3 of its current or a gm3 pair of 240 fins reached 0.963 and 0.980 at ss_low_r. A gm2
pair of 160 fins reached 0.993 but left fb2 0.085 V at ff, −40 °C with R +15 % (ff_high_rc).
The cells keep gm3 pairs of 320 and 160 fins with 283 and 565 Ω loads, fb1 at 0.4 of its first
current (units of 1, 2 and 4 fins), wider ``fb_shift`` followers and a 12-fin fb2 dummy quad.

**Return loss and the tap.** The level loop's sinks on the CS gates cost about 0.03 dB of return
loss at ff_high_rc (7.96 dB in a scratch run), so the tap legs went from 480 and 160 fins to 400
and 133, which gave back 0.14 dB. The narrower tap pairs run at a higher density, so the last
``cml_dly`` buffer sits 30 mV higher (``Rshift3`` 310 Ω). The wider gm3 slowed the main path,
and 10 fF a side on the first ``cml_dly`` buffer brought the tap skew at ss from −9.0 ps back to
+4.4 ps.

**The model chose another PAM4 code.** Once the CS pairs switched fully at ss, code 0's
de-emphasis there went from +0.59 to −0.50 dB, as it already was at tt and ff, and the model's
PAM4 choice at ss moved from code 5 to code 6 at every tap delay tried (5, 8 and 10 fF). The
code file was written again by its generator (``python3 -m larix.model choose-pam4 --corner
ss``).

**Operating points that land balanced.** A transient deck starts from an operating point with
no latch tilted, and with the new slow gate-level loop that point could land with the main mux
balanced. The loop then started about 116 mV off and stayed there for the whole run (a scratch
FFE code 7 run at tt with the tail at 0.215 V and 8.0 mA on the pads). Which decks landed
balanced flipped with small changes of the loop's amplifier. Every transient deck now injects
a current into one output of each CML latch at its operating point and releases it within 20 ps,
before the first clock edge, and the decks that hold states keep their own tilts. With 60 µA,
three of the eight NRZ pulse runs at ff of ``python3 -m larix.ami fit`` still started in that
state, with the pads about 15 % high to the end of the run, and the fitted main weights at ff
no longer fell with the code. With 300 µA the same deck started as its neighbours did, so the
tilt is 300 µA.

**A held deck that found no operating point.** With the new bias and output cells, the first
operating point of the static bench's NRZ deck at ss_low_r failed the plain Newton start, both
kinds of gmin stepping, source stepping and the transient start. Started in gmin stepping
(``.options noopiter``), as the mismatch bench's loop deck already was, the same deck converged
with the same levels, so every held deck starts there.

**The bias replica by area.** The 20-fin replica and its follower drain loop moved the pad
current 33.5 % at 3σ. The replica is now 397 fins at the sinks' density, carrying twenty
references (2 mA), held at the sinks' drain voltage by a two-stage loop of 4 × 320-fin devices.
Four PMOS feed stacks of eight 4000-fin devices, each on its own 200 Ω, carry the replica's
current, a copy stack of eight 800-fin devices on 1 kΩ takes a twentieth of it, and two NMOS
stacks turn it round and take the reference out of ``iref``, so ``iref`` settles where the
replica carries twenty references with no high-gain node in that path. The mismatch bench at tt
gave ``loop_outer_level_error_pct`` 5.92 % and the loop deck alone 6.61 % at ss and 7.18 % at
ff (``python3 benches/mismatch.py --corner tt`` and the bench's loop deck alone at ss and ff,
on commit ddb2502). Eight attempts led there:

1. Undegenerated stacks of twelve with a 300-fin replica spread only 2 % over the corners, but
   the operating points failed at ff and its crossings. The first step of gmin stepping drove an
   inner node loaded only by gmin to tens of volts, and the models returned NaN.
2. The feed split into parallel stacks converged on its own, but the loop deck still failed at
   ff, because gmin leakage in the stacks' inner nodes starved the amplifier stacks.
3. Degenerated single devices converged everywhere, but the pad current spread from 7.09 to
   7.70 mA through the drain-voltage mismatch of short devices.
4. An amplifier load on ``pbias`` closed a positive loop through the second copy's cascode, and
   gmin stepping failed at every corner. Its bias now comes from the turn stacks.
5. Long stacks on resistors with a 300-fin replica gave 7.95 % at ss and 9.03 % at ff.
6. A 400-fin replica, recentred to 397 fins, gave under 8 % at ss and ff.
7. A start-up resistor could not lift the cascode gate against leakage when the reference came
   late at ff, so a start-up device replaces it. An rvt device failed a 100 ns supply ramp and
   an lvt device passed.
8. Amplifier stacks of two devices saved devices but left up to 1.6 mV of drain offset, so they
   went back to four.

The extra supply of the bias cell is 1.98 mA at tt. The pad current at FFE code 0 lies within
7.37 and 7.60 mA at every corner and crossing, against the plan's 7.275 to 7.725 mA.

**Trim range at the low end.** The level training at ss_low_r, where the outer level is lowest,
moved its two searches to 24 and 5 and to 8 and 21 with the level comparator's trip 7.36 mV
either side of its nominal, on 8-fin steps and the cells of commit b79917e, so the low search
kept 5 codes against the loops' residue of about 2.3 codes. The steps are now 9 fins (1.8 % of
a unit), which spans −27 % to +28.8 % of a unit, and the same training gave 23 and 6 and 8 and
21, with code 15 and no ``level_fail`` in all three (scratch runs of ``benches/pam4_lane.py``'s
training functions at ss_low_r on commit b3dacae).

**The tap pairs at the new PAM4 code.** With the PAM4 FFE code moved to 6, the LSB tap pair
carries more current on the 133-fin leg, and at ss it steered 0.976 of it (0.975 at ss_low_r),
under the 0.98 of the row ``switched_fraction``, while every CS pair steered 0.993 or more at ss
(``python3 benches/static.py --corner ss`` on commit 01a44e4). The tap gates swung only about
0.19 V a side from the last ``cml_dly`` buffer. ``Rload3`` is now 420 Ω under the same 310 Ω
``Rshift3``, so the high level and the tap tail stay where they were and the off side falls
0.05 V further. The static bench then gave 0.9925 for the LSB tap pair at ss and 0.982 for the
worst pair at ss_low_r, the CS pairs in NRZ at FFE code 0 (``python3 benches/static.py`` at
both, on commit 77f7c97). The slower buffer moved the tap skew at ss from 4.3 to 5.4 ps, the
return loss from 8.18 to 8.14 dB and the static de-emphasis at code 7 from 5.34 to 5.52 dB, and
the model's choices at ss stayed NRZ 5 and PAM4 6 (``python3 benches/bench.py blocks --corner
ss`` on the same commit). A second try took ``Cdly1`` from 10 to 9 fF, which brought the skew to
3.9 ps but cost 0.9 mV of the PAM4 model's eye, so ``Cdly1`` stays at 10 fF.

**Retiming latches at low R.** The crossings run on commit 7045a53 (``make crossings``) gave a
worst PAM4 eye of 13.5 and 13.8 mV and a far-end RLM of 0.947 at ss_low_rc and ss_low_r, though
the held outer level there was only 2.7 % low, and the blocks bench at ss_low_r stopped in its
tap-skew measurement. The tap crossed 0 V 29 times where the main path crossed 18 times in the
same code-7 run at ss_low_rc. Probes on the retiming latches in a copy of that deck showed the
cause. O changes while Or holds, so Or opens at the clock's rise and passes the new bit about
4 ps later, at the edge where O′ closes. At ss with R −15 % the hold loop of ``cml_latch`` is
too weak for that step. Or sagged from 210 to 113 mV when its input flipped during its hold,
O′ then entered its hold with about 100 mV and flipped, and the post mux passed a wrong bit for
part of those UIs. In ``benches/cells/serializer_tb.sp`` at ss_low_rc the same fault gives 9 of
126 bits in error. We made four attempts on copies of the cell, each checked with that bench.

1. Clock pairs of 144 fins in place of 96 left no bit in error at ss_low_rc, but the held O′
   still fell to −43 mV and the early side of the window shrank to −20.2 ps.
2. Hold pairs of 110 fins in place of 80 kept O′ at 164 mV or more and Or at 180 mV. No bit was
   in error at tt, ss, ff, ss_cold, ff_high_rc, ss_low_rc and ss_low_r, the window at
   ss_low_rc was −29.8 to +30.4 ps, and the main and post delays moved by under 0.05 ps at tt
   and ff. The blocks bench at ss kept the model's choices. But the operating points at ff got
   fragile. In seven of the PAM4 pulse decks at ff, dynamic and true gmin stepping both failed
   and source stepping found the point, and in one of them, FFE code 2, source stepping failed
   too inside the transient, so ``python3 benches/pam4_lane.py ami-fit`` stopped.
3. Hold pairs of 96 fins left no bit in error at ss_low_rc and ss_low_r (window −27.7 to
   +31.4 ps), but three of the seven ff decks still needed source stepping.
4. Hold pairs of 88 fins left two of the seven needing source stepping, where the 80-fin pairs
   need it in none.

The cells keep the 80-fin hold pairs for now. The stronger hold loop has to come with an
operating point that gmin stepping finds at ff before it can go in, and then the codes, views
and crossings must be run again on it. The misses at ss_low_rc and ss_low_r stand on the
pending list with this cause.

**A singular matrix in one seed's loop deck at ff.** In the clean-clone CI run of commit a252e40
the mismatch bench at ff stopped on seed 23 of the loop deck. Its second operating point failed
dynamic gmin stepping on a singular matrix at an inner node of the bias cell's turn stack, and
source stepping then found it, but the runner voided every run whose log held such a warning
outside a completed gmin pass. A warning inside a failed pass whose operating point true gmin or
source stepping then found is now taken out too, and one where every fallback failed still
voids the run. The bench at ff then gave 7.27 % on 30 seeds (``python3 benches/mismatch.py
--corner ff`` on commit 99adc6e).

**Tap skew on one-bit pulses.** The blocks bench stopped at ss_low_rc in its tap-skew
measurement. The tap there rings about 0 V near some edges, and its one-bit pulses reach only
+21 mV of a 196 mV swing, so no crossing one UI after the main one passes a band about 0 V. The
skew is now taken with a band of a quarter of each signal's swing, on edges between runs of two
bits or more, and that run's trace gave −7.8 ps on the cells of commit b79917e.

Crossings and temperature of the two-segment driver
---------------------------------------------------

Runs: ``make crossings`` (``benches/crossings.py``), whose table is ``doc/crossings.md``. The
pam4 runs ran on the cells of commit d34bfa5 (``--only pam4``) and the lane and blocks runs
again on those of commit 3958a49 (``--only lane --only blocks``), which are the same cells and
the ones released. Every run calibrated and, in PAM4, trained at its own crossing.

Every lane carried its 127 bits and every PAM4 lane its 127 symbols with no error, and the
level training found code 15 at each crossing. At ss_cold Rout after calibration is now 49.5
to 50.4 Ω, where the single stack of commit b80cbe7 gave 56.4 Ω, but four current sources still
keep under 0.1 V there. The misses that remain are these, each on the pending list:

* At ss_low_rc and ss_low_r (ss, 0.665 V, 105 °C, R −15 %) the held outer PAM4 level is 97.3 mV,
  18.9 % under its design value, the worst eye 23.5 and 21.4 mV and the far-end RLM 0.943 and
  0.941. We have not looked into why the outer level falls there.
* At ff_high_rc the return loss was 7.99 dB on the cells of commit 2dccc7d, where the single
  stack gave 8.29 dB, because the pads carry about 5 fF more with two stacks (C_comp 350.9 fF at
  ss, 345.3 fF before). On the cells released it is 8.001 dB, which meets the 8 dB by 0.001 dB.
* At ss_low_rc and ss_low_r the blocks bench still stops in its tap-skew measurement.

The CS pairs keep 0.03 to 0.07 V at the fast crossings and at ss_cold. The stack budget's
0.1 V holds for the CS pair at ss only, because its gate stands at the gm3 high level, which
rises with the corner.

**Temperature.** The pam4 bench trained at ff, 0.735 V, 25 °C with R −15 % and C −10 % on term
code 9 and trim code 15, then ran at −40 and 105 °C on those codes (AR3):

=============== ========= ========= =========
Figure          −40 °C    25 °C     105 °C
=============== ========= ========= =========
Outer level     118.7 mV  116.9 mV  107.6 mV
Far-end RLM     0.962     0.965     0.968
Worst eye       41.1 mV   41.5 mV   37.8 mV
Static RLM      0.997     0.997     0.994
=============== ========= ========= =========

The single chain's outer level fell from 128 to 49 mV over the same span at this crossing. The
segments' outer level falls 9 % from −40 to 105 °C, and the trained code holds the RLM.

Sign-off time
-------------

Runs: each bench once with ``signoff sim signoff/larix.toml BENCH --corner tt`` on commit
0d1975f, four of them sharing the machine, with every ngspice run's CPU time logged by
``larix.spice.run`` into the bench's ``cpu.tsv``. The flow bench ran beside them.

**Where the CPU went.** The clean-clone CI run of commit 6a1b2b1 took 45 min 35 s on 8 cores.
The table gives the CPU seconds of each bench at tt and the heaviest decks inside it.

============ ========== ==============================================================================
Bench at tt  CPU (s)    Heaviest decks (CPU s)
============ ========== ==============================================================================
blocks       2144       eight pulse runs 1122, code-0 and code-7 runs 354, four Rout runs 380, step 123
flow         2405       detailed routing 1856, global routing 216
pam4         1042       PAM4 transient 506, four held-level decks 508
mismatch     792        31 replica transients 689, 32 level-comparator trips 90
lane         517        lane transient 483, replica transient 25
logic        120        three replica tables and the cocotb benches
============ ========== ==============================================================================

Scaled to three corners, with the eight PAM4 pulse runs at ss and the faults, these figures
come to about 420 CPU minutes. The 45-minute run had at most 365 on its 8 cores, so the tt
figures, taken on a loaded machine, overstate the other corners somewhat. More than half of
it fell in three places. Every transient of
the whole transmitter spent two thirds of its time in the four ``mux4`` cells (680 of its 1090
transistors; a pulse run at tt took 139 CPU s with them and 46 s without), and the blocks bench
ran 25 such decks at every corner. Four faults reran a whole bench: the crossed ``tap_dac``
bits the blocks bench at ss (about 55 CPU minutes), the reversed tap and the swapped LSB pair
the pam4 bench at tt twice, and the lanes' window the whole flow. And every replica table
stepped its comparator through all 64 codes, 22 CPU s at tt, 93 times in the mismatch bench
alone.

**What we cut.** The blocks bench, the model's pulse runs and the held levels now run the
driver without its serializers, on sources that drive ``E`` and ``O`` as ``mux4`` does (design
text, "Driver decks"). The blocks bench at tt fell from 2144 to 651 CPU s (``signoff sim`` on the tree of commit
f4a65cc) with its figures within the start-up difference that the design text gives. The circuit faults are caught by
the static bench at tt (about 80 CPU s), and the lanes' window by the synthesis timing bench
(about 40 CPU s), each with a row of its own. The replica transient steps only through the
codes near the trip, which took the mismatch bench at tt from 792 to 342 CPU s with the same
decisions (the same kind of run). No row lost a corner, a bit or a symbol, and every fault is still caught.

**Driver deck a word late.** The first ``E`` and ``O`` sources sent word 0 twice before bit 0,
from a first reading of ``E`` in the whole transmitter, and the pads of a pulse run then stood
up to 306 mV from the whole transmitter's. The lanes hold word 0 until the first launch, so
``mux4`` sends it once before bit 0. With one word the pads agreed within 2.2 mV (pulse pattern
at tt, FFE code 5, term code 25).

**Static levels on the first tilt.** With the pam4 bench's 60 µA tilt, every deck of the first
static bench slipped a post latch back to the main latch's sign in the transition states and
ran again at three times the tilt, 160 CPU s at tt in all. The pam4 bench's training does the
same at both of its codes at tt. The static bench now starts at 180 µA and retries at 360 µA,
which took it to 82 CPU s with the same levels to 0.1 mV.

**Lane slack read in the wrong unit.** The first synthesis timing session took the slack of the
worst lane path from ``get_property``, which gives it in the SDC's picoseconds, and refused
108.8 as an untimed path in seconds. It is converted with ``sta::time_ui_sta`` now, as the
clock periods are.

**Routing at a lower utilisation.** A copy of ``flow/config.mk`` with ``CORE_UTILIZATION`` 30
and ``PLACE_DENSITY`` 0.45, run by ``benches/flow.py`` in a scratch folder and stopped after the
second iteration of detailed routing, spent 9:08 and 7:44 CPU minutes in the first two
iterations against 9:12 and 8:45 at 40 and 0.55. The routing time does not come from a crowded
core, so the floorplan stayed as it was.

**The sign-off after the cut.** ``.ci/run`` on a clean clone of commit ab44b7b, with an empty
HOME and a read-only copy of the shared files beside it, passed in 26 min 29 s on 8 cores, of
which pytest took about 2 minutes. The table comes from ``python3 -m larix.cputime`` on that
run's folder. A run starts with the first file in its folder and ends with the last, and its CPU
time is the one that the bench prints (``cpu_seconds``, the bench with every tool it waited for).

================================= ============= ========== ========
Run                               Started (min) Wall (min) CPU (s)
================================= ============= ========== ========
lane at tt, ss, ff                0.0           13.0–13.6  441, 457, 457
blocks at tt, ss, ff              0.0           7.8–9.4    625, 949, 658
mismatch at tt, ss                0.0           5.0, 4.1   349, 329
mismatch at ff                    4.1           3.3        357
logic                             5.1           2.5        54
flow                              7.4           16.2       2003
pam4 at tt, ss, ff                7.5–7.9       7.4–8.7    537, 462, 537
static                            9.4           0.6        71
sta                               10.0          0.6        36
six faults, side by side          23.6          0.8–1.0    38 to 85 each, 389 in all
================================= ============= ========== ========

The benches took 138.7 CPU minutes and the faults 6.5, 145.2 in all, and the last run ended
24.6 minutes after the first began. The flow is now the longest run and the heaviest, with
detailed routing at about three quarters of it. The blocks bench at ss still spends 626 of its
949 CPU s in the sixteen pulse runs of the model, eight in NRZ and eight in PAM4 drive. A
second clean-clone run, of commit ae526a2, passed in 25 min 1 s with 132.1 CPU minutes (127.8
of benches, 4.4 of faults), so the same runs moved by about 10 % in CPU time with the load on
the machine. On a
machine of 2 cores the same 145 CPU minutes would take at least 73 minutes. The sign-off starts
one bench run a core, two at once there, so the blocks and mismatch benches start as many ngspice runs as the
machine has cores, up to eight (``larix.spice.WORKERS``), and the flow bench, which would share
one of the two cores for its 33 CPU minutes, may take 60 minutes.

Calibration hardware
--------------------

Block decks: ``benches/cells/strongarm_tb.sp`` and the replica table of
``benches/mismatch.py``, both at tt.

**Mirror at gm/Id 5.** A single 600-fin sink at gm/Id 5 carries 12.6 mA at tt, which would
make the replica smaller than a termination side, and with a stack of twelve at 2 mA the gate
could not reach the current at ss under 0.665 V. We run 1 mA through stacks of twelve 600-fin
devices, at gm/Id 6.9 at tt and 8.6 at ff. The stack averages twelve thresholds, so the
current error stays well inside 3 % although gm/Id is above 5 at tt and ff.

**Kickback offset of 26 mV.** The first transient tripped at code 42 instead of 27, where the
comparator input was already +25 mV. The reference input had its 200 fF pad and the replica
output only a few femtofarads, so the input pair's kickback pulled the replica side much
further at every clock edge. A 200 fF capacitor on ``vrep`` inside the replica makes the
kickback common mode, and the nominal trip now sits 1 to 2 mV from zero.

**Latch offset.** With 32-fin latch NMOS devices a 3σ threshold shift in one of them moved the
trip by 4.25 mV, because the input pair only builds about three times that voltage on p and q
before the latch conducts. The pair of them added 6 mV at 3σ against the input pair's 6.4 mV.
256 fins bring a device to 1.75 mV and the pair to 2.5 mV, which adds about 0.5 mV to the total.

**Operating points of the stacks.** One ``op`` a code took gmin stepping every time, and now and
then the first iterations reported a singular matrix on an inner node of a stack device. The
sweep is now one DC run over the register value, which starts each code from the last one, with
starting guesses down every stack, the supplies preset, and a 1 GΩ shunt on every node. The
comparator is left out of the DC deck, because with ``clk`` low its tail floats and its SR latch
holds either state, which tripled the time of each point.

**Singular first iterations.** Even so, the first iteration of about one seed in ten at ss
reported a singular matrix on a code pin, a switch's thermal node or the replica's supply
branch, although gmin stepping then converged. No starting point we tried removed it for every
seed (pins at the supply, 5 mV under it, a stronger pin driver). The sweep and the transient
therefore each have three attempts with different starting values, and the table fails only
when all three stop. The transient also starts from the DC run's own node values at the first
code of its window.

**Transient stopping on a clock edge.** With trapezoidal integration the latch nodes rang and
the run stopped with "timestep too small", and with gear at the default reltol it still
stopped on the clock edge of the code nearest the trip in about one seed of three, where the
latch starts almost balanced. The transient now runs gear with reltol 1e-4, and the later
attempts use step ceilings of 23 ps and 11 ps.

**Run time.** A seed cost about 22 s of CPU at tt (one DC sweep of 64 codes and a 256 ns
transient of 69 devices), so the bench took about 13 CPU minutes a corner with its 31 tables.
The twelve-high mirror stacks are about half the devices. The transient now steps only through
the 18 or 19 codes around the trip, about 7 s a seed.

Channel and measurement
-----------------------

Block deck: ``benches/cells/channel_tb.sp``, with the fit checked by ``make channel``.

**Vector fit that did not roll off.** With a constant term allowed, the fit of the channel's
S21 paired a spurious pole near −10⁵ GHz with a large constant. It fitted the data to 20 GHz
but not beyond, and its pulse was 3.9 % off. We dropped the constant and raised the order to
ten complex pairs, which brought the pulse error to 1.3 %.

**Tolerances in seconds.** ``pytest.approx`` with a relative tolerance also applies an
absolute tolerance of 1e-12, which is 1 ps against a 14 ps rise time, so a wrong 20 % level
passed. Times are now compared in picoseconds.

**ngspice traps.** A ``meas`` that never crosses keeps its old value, so the run checker now
voids a run on any failed measure. In the control language ``>`` and ``<`` redirect to files,
so comparisons must use ``gt`` and ``lt``. A vector made before ``linearize`` is gone after
it, because ``linearize`` makes a new plot.

Logic
-----

Bench: ``benches/logic.py`` with the made-up tables of ``make logic``.

**Gearbox crossing in 125 ps.** The first gearbox took the new word on the first ``c90`` edge
after the word clock edge. With the word clock rising with ``c0`` that path is 125 ps long
and carries the word mux into the lane register. The lane side now takes the word one lane
edge after it sees the word flag change, so only the flag crosses in one lane cycle and the
word paths have two lane cycles.

**Calibration result hung on the direction.** The first search kept the code at which the
answer reversed. A crossing between 39 and 40 ended on 40 coming up, but a crossing between 9
and 10 ended on 9 coming down, so the same replica could give codes one step apart depending
on the reset code. The search now steps back by one when it reverses on the way down, and it
ends on the lowest code that does not ask for more in both directions.

**Done pulse missed by the harness.** The first calibration harness looked at ``done`` right
after the rising edge, in the same time step as the flop that drives it, and missed the
one-clock pulse. The harness now waits for it on the falling edge of the word clock, where the
testbenches also drive and sample.

Layout of the logic
-------------------

Bench: ``benches/flow.py``, with the stock OpenROAD flow on asap7.

**Lanes late at the slow corner.** The first routed run missed setup on the lanes by 4.4 ps
at the slow corner. The flow had put an output buffer on every port, so each lane went from
the ``c90`` tree (79 ps) through the reset flop (93 ps), the inverter after its ``QN`` and a
``BUFx3`` (31 ps) into the 2 fF load, and the post-tree repair could only size gates and
stopped at −9.6 ps. The flow now buffers the inputs alone, the lane's inverter drives its port,
and the setup margin of the repair is 20 ps. The lanes then meet the window with 15.6 ps at
the slow corner.

**Gearbox flag at the wrong clock phase.** With the word clock rising with ``c0``, so that
``c90`` rises 125 ps after it, the routed flag ``toggle`` meets the first lane edge by 5.5 ps at
the fast corner and misses it by 107 ps at the slow corner. Between the corners it would land
on the edge of ``seen``, which has no synchroniser behind it. The RTL tests pass at that phase
because the RTL has no gate delays. The flow times the two clocks rising together, where the flag
has 37 ps of hold slack and 268 ps of setup slack, and the design description and the
datasheet now require ``clk`` to be ``c90`` divided by four by a divider clocked on ``c90``,
which puts ``c90`` inside that range. The RTL is unchanged.

Blocks bench
------------

Bench: ``python3 benches/bench.py blocks --corner tt --run build/blocks/NAME --workers 2``.
These runs were made before the replica, the calibration logic and the model were joined, so
the term code (25 at tt) came from a placeholder table of the ``term`` cell alone at 0.45 V
against 50 Ω, searched in Python, and the pulse runs from a placeholder that writes the
pattern of the model's runs with the bench's own deck.

**Operating point in one data state.** The Rout, return loss and feedback headroom first came
from operating points of the whole transmitter with the clocks standing still. The first deck
held the lanes at all zeros and then all ones and set nodesets on the holding CML latches for
each state. Both decks landed on the same state (``padp`` at 0.568 V and ``padn`` at 0.404 V
at term code 32), because the operating point needs gmin stepping and that drops every
nodeset. Nodesets on the mux4 outputs as well gave a singular-matrix warning in the nodeset
pass, which voids the run. Once the driver took its bias from the replica of its stack, the
same deck landed on the balanced solution of the holding latches instead (``padp`` 0.511 V,
``padn`` 0.502 V at term code 27 at tt), which is no data state at all. Rout is now read in a
transient with the clocks running and the lanes held at each level, from a 200 µA step
injected into each pad in turn and averaged over one 8 GHz clock period. The operating points
that remain (return loss and feedback headroom) carry 20 µA into one output of each holding
latch, which tips it into the lanes' zero state and moves that output by about 7 mV.

**De-emphasis read through the channel.** With the pulse runs written by the lane deck
(``larix.lane.lane_deck``), which loads the pads with the package channel, code 0 read
−2.60 dB and code 7 3.74 dB at tt. The near-end voltage creeps up for several bits after
each edge while the lossy trace charges, so a steady bit stands above a transition bit even
with the tap off. Into the pads and the 100 Ω alone the same codes read −0.33 and 5.44 dB.
The model's pulse runs keep the channel on the pads, so the bench reads de-emphasis on the
wave they launch into the channel, (v + 100 Ω·i)/2 at the pads, which is the voltage that the
driver gives into a matched 100 Ω load.

**fb_shift current source in triode.** At every operating point the current source of
``fb_shift`` on the released side keeps 3.4 mV of source-drain voltage at tt, 11 mV at ss
and 1.5 mV at ff. The midpoint of the released side rises toward the CG gate bias less a threshold, and the
follower lifts it to about ``vdd``, so that side of ``fb_shift`` stops working as a level
shift after a long run. The figure stands as ``fb_shift_vds_low_v`` and is not mended yet.

Model
-----

Runs: ``python3 -m larix.model choose`` and the model's agreement check, at tt and ss.

**Chosen code no longer the model's choice.** The first release run, ``signoff run
signoff/larix.toml --release`` on commit 66a345d, failed the project's row
``model_choice_held``: at ss the model preferred FFE code 4 (0.7780 UI at 1e-12) to the
committed code 3 (0.7768 UI). The two codes had always lain within 2 mUI of each other, and
the 53.6 Ω termination target and the clock at 81 ps moved code 4 just past the 1 mUI tie
rule. We ran ``python3 -m larix.model choose --corner ss`` again (commit be562c3), which wrote
code 4 into ``larix/ffe_code.toml``, fitted the AMI model again with code 4 as its default,
and the release run on commit 9c75db4 held the row.

**Pulse runs too long.** The first pattern had three PRBS7 words of lead-in and a 40-bit
stretch, and the run went 90 UI. A pulse run costs about 2 CPU seconds a UI on a loaded
machine, so one code took over 100 CPU seconds. We now send one PRBS7 word and a 24-bit
stretch and stop 46 UI after the first phase edge. The least-squares rows start as soon as
bit 0 reaches the pads, and the lanes' held last word keeps the stream going to the end. A
run still takes about 90 to 100 CPU seconds at ss on a shared machine, over the 60 seconds we
aimed for.

**Latency search ran off the end of the run.** The search for the delay from the bit clock to
the pads first looked up to 40 UI, which needs a longer run than the pulse run. The pulse
latency is about 10 UI at tt, so the search now stops at 20 UI.

**Eye height short by the offset.** The voltage grid of the statistical eye first spanned only
the ISI and the noise, so a pulse with an offset had its upper level cut off and its height
came out 14 mV low in the offset test. The grid now spans half the main cursor, the offset,
the ISI and 12 σ of noise.

**Slow channel fit.** The vector fit searches the delay with about 40 fits, and at 400
frequency points it took 23 to 51 CPU seconds. At 200 points from 10 MHz to 40 GHz it takes
about 9 seconds, and its pulse is within 0.25 % of the ladder's.

**Slow PRBS superposition.** Convolving a 57 000-sample impulse train with the far-end pulse
took minutes under load. Adding one shifted pulse a bit takes under a second.

**Known answer of the rectangle.** The first test expected 7.03 σ of closure on each side, as
for a single tail at 1e-12. Each level carries only half the bits, and a jittered edge meets a
different neighbour only half the time, so the model closes by Q⁻¹(2e-12) = 6.94 σ. The test
now holds that figure.

**Round-off floor.** The distributions come from an inverse FFT, so BERs under about 1e-15
are round-off. The bathtub plot is clipped at 1e-15, four decades below the target.

**Steady far-end shift.** Superposing the launched wave through the fit over a pulse run's own
bits first gave a far end about 6 mV below the transistor far end, steadily, at tt (7.3 mV rms
in all). The series resistance of the trace gives SDD21 a slow tail (0.957 at DC, 0.930 at
30 MHz), so a 48 UI far-end pulse holds only 322 of its 334 mV·UI. The run starts from an
operating point that has held a 1 for ever, and half the missing area is the 6 mV. The
superposition now carries 512 UI of the pulse and starts from the operating point, and the
difference fell to 0.4 mV rms at tt and 1.3 mV rms at ss. The statistical eye keeps 48 UI,
because at 128 UI its eye at ss moved by only 0.001 UI and 0.4 mV. The least-squares offsets
are no guide to this, because a 32-bit pattern with more ones than zeros lets the offset trade
against the sum of the cursors (−11 mV at the pads, +10 mV at the far end, 0 mV for the
launched wave).

AMI model
---------

Runs: ``python3 -m larix.ami fit --run RUN --workers 2`` at tt, ss and ff.

**One filter for every corner.** The first plan was one filter a code for all corners. The FFE
steps are near equal at tt and ff, but at ss code 1 takes 13 % off the steady level and a
transition at code 7 is 25 % above the code-0 swing, because the tap units carry more on the
higher tail (see "Tap units on the higher tail carry more"). A filter fitted over the three
corners left up to 10.6 mV rms at ss and moved the code-3 eye there by 11 % in height. The
library now takes the corner as a parameter and carries each corner's own fit.

**Tap early at the pads.** The fitted tap reaches the pads 3.8 to 6.5 ps before one UI, at
every corner and code, while ``tap_skew_ps`` of the blocks bench read −1.15 to +0.50 ps in the
sign-off run. That
figure is taken at the gates of ``cscg`` and ``ffe_leg``, so it leaves out the CS-CG's own delay
from its gate to the pad. An AMI tap at one UI would cost about 2 % of eye width, so the model
carries the fitted time. The driver is unchanged.

**FIR fitted the noise.** A free FIR on the pulses' 1/32 UI grid, from −0.125 to 1.5 UI, left
0.05 mV rms on code 1 at tt, well under the 1 mV that the pulse extraction itself leaves, so it was
fitting noise. A smoothness penalty spread the main impulse over six samples instead. A main
and a tap impulse, each at a fractional time, leave about the extraction's own residual, and
that is the form the model carries.

**Delay search in seconds.** The first fit gave the delays to the solver in seconds. Its
finite-difference step is relative to one unit, so it stepped by nanoseconds and stopped on a
tap about 4 ps off the best one for code 1 at tt (0.94 mV rms left against 0.53 mV). The delays are now searched in ps
on a 0.25 ps grid first and then refined.

IBIS view
---------

Runs: ``python3 -m larix.ibis write`` and one-off probe decks beside it at tt, ss and ff, each
with the calibrated code of its corner, FFE code 0 and the driver wire loads doubled.

**Stepped V-I plateaus not settled.** The first V-I tables stepped ``padp`` through 400 ps
plateaus from −Vcc upward with the clocks running and took the mean of the last clock period
of each. A plateau then depended on the ones before it. Back at 0.35 V after the plateaus up
to 2·Vcc, the pulled pad took 1.26 mA, rising to 1.38 mA within 1 ns, while a 15 ns hold at
0.35 V settles on 1.524 mA with a time constant of about 1.5 ns. ``iref``, the gate of the
``tap_dac`` sinks, which only the 100 µA reference holds, moved by 0.6 mV over the same
settling, so we take it for the slow node that each step of the pad kicks. Averaging a rising and a falling ramp at 0.2 V/ns did
not cancel the lag either: the pulled state read 222 µA above the hold at tt and 138 µA at ff.

**Frozen clocks at ss.** DC sweeps with the clocks standing still agree with a 10 ns clocked
hold within 5 µA at tt and 0.3 µA at ff, but at ss they were 280 µA off in the pulled state
and 240 µA in the released one. With the clocks frozen, the retiming latch that is transparent
(``Er``) follows a ``mux4`` output that holds whatever its latches landed on, here the
opposite bit. The main mux's unselected pair leaks, so its output fell from 206 mV to 177 mV
apart and the driver switched less fully. In operation both latches carry the same bit. The
tables are therefore DC sweeps moved onto the clocked hold of each state, with the difference
scaled by the tail current, and the generator checks them against the levels of its own
clocked V-t runs in both fixtures. C_comp still comes from a frozen operating point, where the
pads sit within 8 mV of their clocked levels at ss.

**Latch tilt too small at ff and ss.** 20 µA into one output of each holding latch left the
operating point balanced at ff (``padp`` 0.561 V, ``padn`` 0.534 V) and in the one state at
ss. 50 µA gives a clean state at both, and either sign of it gives the mirror state. The
sweeps and the admittance run take the lower pad as the pulled one whichever state they land
in.

**Susceptance of the pulled pad with open pads.** With the pads open the pulled pad sits at
0.29 V at tt, in the knee of the output stack, and its susceptance over ω read 831 fF at
0.1 GHz and 356 fF at 7.3 GHz. The admittance run now holds the pads at their lane levels with
the far-end 100 Ω, takes it out of the admittance matrix, and fits from 1 GHz. The bias loop
still adds susceptance below 1 GHz (580 fF at 0.1 GHz).

**Other pad left open in the V-I sweeps.** The min column's V-t levels into 50 Ω to ground
lay 12.3 and 13.7 mV from its V-I crossings. The sweeps left the other pad on its own
termination, where at ss the pulled pad sat at 0.318 V, while in the fixture to ground it sits
at 0.199 V. There the squeezed pulled stack hands part of the tail to the released pad. With
the released pad at 0.31 V it carried −6.76 mA with the other pad open and −6.28 mA with the
other pad in the fixture, and those 0.48 mA on the fixture's 25 Ω are the 12 mV. The other pad
is now loaded by 50 Ω to the voltage of the fixture that both pads would share at that point,
kept between 0 V and Vcc, and one clocked hold puts both pads in 50 Ω to 0.75·Vcc. The V-t
levels then lie within 3.2 mV of their crossings at every corner, and the tables give the
levels into 100 Ω across the pads exactly (probe decks on the cells
of commit 3958a49).

**Corners do not bracket typ.** Calibration trims every termination to the same target, so the
columns differ in the switched current, which is ordered by corner, and in the Vcc that the
termination pulls up to, which moves each row of the tables the other way. At 0.5 V the
switched current is 6.44, 7.34 and 7.47 mA in min, typ and max, and the released pad takes
−2.80, −3.92 and −4.63 mA. No assignment of corners to columns orders every row while the
tables hold the whole pad and the columns keep the locked corners' supplies, so the file's
notes tell board teams to compare columns by their levels and swing, which are ordered.

**Max edges slower than typ.** The max column's rising edge into 50 Ω to ground takes 17.39 ps
against 16.84 ps for typ, and its falling edge into Vcc 14.39 ps against 13.46 ps. The
measurement is not the cause: from levels settled over a whole clock period the times move by
about 0.1 ps. At ff gm3 settles without the peaking it has at tt and ss (0.94 of its swing
10 ps after the edge, against 1.06 and 1.07), and into ground the pulled stack keeps only 66 mV
across its CS and CG pairs, against 88 mV at tt, so the last 15 % of the current comes over
about 40 ps. This is the circuit, and the file's notes say so.

**Platform field.** pyibis-ami 10.1.0 does not parse ``Linux_gcc_x86_64``, because it reads
the last field of the platform as the word size (32 or 64). The file says ``Linux_gcc_64``,
and the library keeps its name ``larix_tx_x86_64.so``.

Crossed corners
---------------

The locked corners move process, supply, temperature and the passives together. The four
crossings named in ``CROSSINGS`` of ``larix/spice.py`` split them: ss_cold (ss, 0.665 V,
-40 °C, R +15 %, C +10 %), ff_hot_low (ff, 0.665 V, 105 °C, R -15 %, C -10 %), ss_low_rc (ss,
0.665 V, 105 °C, R -15 %, C -10 %) and ff_high_rc (ff, 0.735 V, -40 °C, R +15 %, C +10 %). Each
block's shortest bench was run once at each crossing, outside the sign-off, with::

   python3 -m larix.spice benches/cells/NAME.sp --corner CROSSING --run build/driver/RUN
   python3 benches/bench.py lane --corner CROSSING --run build/driver/RUN

on the cells of this section's commit. Every run uses the lane's default codes (termination
19, FFE 3, feedback 4 and 4), so the termination is not calibrated and the Rout and return
loss rows below read the untrimmed code.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 12

   * - Figure
     - Bench
     - ss_cold
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
   * - PRBS7 bits in error, of 127
     - ``lane``
     - 0
     - 0
     - 0
     - 0
   * - Far-end eye height (mVppd)
     - ``lane``
     - 235
     - 186
     - 99
     - 208
   * - Far-end eye width (UI)
     - ``lane``
     - 0.93
     - 0.90
     - 0.72
     - 0.90
   * - Pad current at FFE code 3 (mA)
     - ``lane``
     - 9.60
     - 8.88
     - 10.44
     - 8.64
   * - Lowest pad voltage (V)
     - ``lane``
     - 0.229
     - 0.349
     - 0.346
     - 0.339
   * - CG drain-source, lowest (V)
     - ``lane``
     - 0.091
     - 0.124
     - 0.169
     - 0.095
   * - Energy (pJ/bit)
     - ``lane``
     - 0.91
     - 1.06
     - 1.06
     - 1.07
   * - Rise time, 20-80 % (ps)
     - ``driver_tb``
     - 15.7
     - 12.0
     - 13.3
     - 12.5
   * - Overshoot (%)
     - ``driver_tb``
     - 0.02
     - 0.00
     - 0.00
     - 0.01
   * - Step at the pads (mVppd)
     - ``driver_tb``
     - 473
     - 401
     - 346
     - 472
   * - Rout, pulled side at code 19 (Ω)
     - ``driver_tb``
     - 47.4
     - 41.9
     - 42.0
     - 58.0
   * - Rout, other side at code 19 (Ω)
     - ``driver_tb``
     - 61.6
     - 45.6
     - 46.1
     - 61.2
   * - Return loss to 8 GHz at code 19 (dB)
     - ``driver_tb``
     - 8.72
     - 10.21
     - 10.49
     - 7.93
   * - Capacitance on each pad at 8 GHz (fF)
     - ``driver_tb``
     - 305
     - 271
     - 261
     - 323
   * - De-emphasis at code 7 (dB)
     - ``ffe_tb``
     - 4.97
     - 5.54
     - 5.57
     - 5.96
   * - Rising FFE codes, of 8
     - ``ffe_tb``
     - 8
     - 8
     - 8
     - 8
   * - Tap skew (ps)
     - ``ffe_tb``
     - -3.6
     - -1.4
     - -2.1
     - -1.8
   * - tap_dac current at codes 0 and 7 (mA)
     - ``ffe_tb``
     - 8.56 and 10.50
     - 8.54 and 9.39
     - 8.59 and 11.22
     - 8.55 and 8.71
   * - Serializer bits in error
     - ``serializer_tb``
     - 0 of 126
     - 0 of 126
     - 17 of 126
     - 0 of 126
   * - Main mux eye (mV)
     - ``serializer_tb``
     - 218
     - 175
     - 45
     - 253
   * - E and O window, early and late (ps)
     - ``serializer_tb``
     - -31 and 30
     - -28 and 31
     - none found
     - -32 and 28
   * - mux4 bits in error
     - ``mux4_tb``
     - op failed
     - 0 of 128
     - 0 of 128
     - op failed
   * - mux4 lane window (ps)
     - ``mux4_tb``
     - op failed
     - 490
     - 484
     - op failed

All four lanes ran PRBS7 without an error. What misses, or stops working, at the crossings:

* ``serializer_tb.sp`` at ss_low_rc: 17 of 126 bits in error, a main mux eye of 45 mV and no
  window found, while the lane at the same crossing (with the same cells) has no error. The
  clock buffer gives 0.59 V high and 0.38 V low there. The deck was not run at ss_low_rc
  before the bias change, so we do not know yet whether the change made it worse.
* ``mux4_tb.sp`` at ss_cold and ff_high_rc: the operating point failed (gmin and source
  stepping, then "timestep too small"). The lane runs at both with its 1 GΩ shunt and no
  error. The deck now carries the same shunt, but it has not been rerun at those crossings.
* ``lane`` at ss_low_rc: 99 mVppd and 0.72 UI. The eye row binds at ss alone, but this crossing
  is the weakest. The pad current at FFE code 3 is 10.4 mA, 16 % over the 9 mA, from the tap
  units (see "Tap units on the higher tail carry more"). The lane now
  calibrates itself and runs with the driver wire loads doubled. Run again that way
  (``python3 benches/bench.py lane --corner ss_low_rc``, on the cells of commit 544a552), it
  gives 100.5 mVppd and 0.733 UI with no error in 127 bits, at termination code 12 and FFE
  code 3. That meets the slow corner's 100 mVppd, with half a millivolt to spare.
* ``driver_tb.sp`` at ff_high_rc: 7.93 dB of return loss with the untrimmed code 19, which puts
  61 Ω on the pad. ff_hot_low reads 41.9 Ω on the pulled side for the same reason. Both move
  with calibration, which the block decks do not run yet.

**The blocks bench at the crossings with the final codes.** Once the termination target was
53.6 Ω, the clock 81 ps after ``c0`` and the FFE code 4, we ran the whole blocks bench, which
calibrates itself, at each crossing (``python3 benches/bench.py blocks --corner CROSSING --run
DIR`` on commit 2dda9e6, after the clean-clone CI run). Rout is the lowest and highest of both
pads in both data states after calibration.

============ ========== ============== =============== ======== ========= =========== ===============
Crossing     Term code  Rout low (Ω)   Rout high (Ω)   RL (dB)  Rise (ps) Overshoot   De-emphasis at
                                                                          (%)         code 7 (dB)
============ ========== ============== =============== ======== ========= =========== ===============
ff_high_rc   33         53.13          **55.32**       8.16     12.9      0.06        5.93
ff_hot_low   5          47.57          53.05           8.74     14.7      0.19        5.56
ss_cold      34         45.10          52.56           8.45     16.3      0.03        5.06
ss_low_rc    5          stopped        stopped
============ ========== ============== =============== ======== ========= =========== ===============

* ff_high_rc misses ``rout_high`` by 0.32 Ω. The stack is stiff there, so both pads read
  close to the termination, which calibration leaves at 55.32 Ω on the higher side against the
  53.6 Ω target. With the 50 Ω target the untrimmed and trimmed figures at ff stayed far under
  55 Ω, so the fourth attempt at ``rout_low`` traded a 1.2 Ω miss at ss for a 0.14 Ω miss at
  ss and this 0.32 Ω miss at a crossing. If both figures scale with the target, no target
  holds at ss and at ff_high_rc at once, and the one that splits the two misses is about
  53.5 Ω. That estimate has not been run. It is listed as ``crossing_rout_high``.
* ss_low_rc stopped in the tap-skew measurement at FFE code 7: the tap output crosses 0 V
  three times within 10 ps near some edges, so no single tap crossing follows the main one.
  This is the same weak post path that ``serializer_tb.sp`` showed at this crossing. The
  bench printed only its calibration (code 5, no ``cal_fail``). It is listed as
  ``crossing_ss_low_rc_tap``.
* ss_cold holds ``rout_low`` with 45.10 Ω, and ff_hot_low holds every row above.

**The six crossings with the boosted stack.** Two crossings with the resistors and capacitors
moving apart joined the list in ``larix/spice.py``: ss_low_r (ss, 0.665 V, 105 °C, R −15 %,
C +10 %) and ff_high_r (ff, 0.735 V, −40 °C, R +15 %, C −10 %). We ran the lane and the blocks
bench once at each of the six, outside the sign-off, on the cells of commit b80cbe7 with the
driver wire loads doubled and FFE code 5 (``python3 benches/bench.py lane --corner CROSSING``
and ``python3 benches/bench.py blocks --corner CROSSING --workers 2``). Every lane carried 127
PRBS7 bits with no error.

============ ==== ============== ============= ======== ===== ========= ============== =============================
Crossing     Term Far-end eye    Rout after    RL (dB)  Rise  De-emph.  Pad current    Budget misses of the blocks
             code (mVppd, UI)    calibration                  at code 7 in the lane    bench
                                 (Ω)                    (ps)  (dB)      (mA)
============ ==== ============== ============= ======== ===== ========= ============== =============================
ss_cold      40   176.6, 0.935   50.4, 56.4    8.39     13.1  4.59      7.72           unit sinks 0.085 V, fb1
                                                                                       0.083 V, fb_shift 0.091 V,
                                                                                       gm2 tail 0.073 V
ff_hot_low   9    153.9, 0.936   49.3, 50.7    8.80     14.2  6.47      7.50           none
ss_low_rc    10   119.2, 0.871   stopped       stopped                  7.36           stopped at the tap skew
ff_high_rc   39   161.1, 0.946   48.4, 50.5    8.29     14.5  5.84      7.56           none
ss_low_r     10   117.3, 0.875   stopped       stopped                  7.36           stopped at the tap skew
ff_high_r    39   161.8, 0.952   48.3, 50.5    9.36     13.1  5.90      7.56           none
============ ==== ============== ============= ======== ===== ========= ============== =============================

* The eye of ss_low_r, 98.3 mVppd before, is 117.3 mVppd, after the cascode under the swing
  reference ("Swing tails short at hot slow corners").
* ff_high_rc holds ``rout_high`` with 50.5 Ω, so ``crossing_rout_high`` left the pending list.
* At ss_low_rc and ss_low_r the blocks bench stops in the tap-skew measurement at FFE code 7,
  as it did at ss_low_rc before: near some edges the tap crosses 0 V more than once within a
  UI, so no single tap crossing follows the main one. The lanes at both crossings carry their
  bits with the tap, so this is a glitch of the post path, which ``serializer_tb.sp`` also
  shows at ss_low_rc (9 of 126 bits in error there). Both stand on the pending list.
* ss_cold misses ``rout_high`` with 56.4 Ω and keeps four current sources under 0.1 V. At
  −40 °C the slow devices need more gate voltage, so the Gm tails, the fb1 tail under its low
  input, the tap tail and the fb_shift sources all lose headroom, and the sides differ by 6 Ω
  even before trim (53.2 to 59.2 Ω at code 32). We did not find the cause of that spread in
  this run. It stands on the pending list.
