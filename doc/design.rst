Larix design
============

Larix is the line-side NRZ transmitter lane of a retimer. It serialises a 32-bit word at
500 MHz to 16 Gb/s and drives an optical module's modulator-driver chip over a package trace.
Its PAM4 mode (see "PAM4 mode" below) sends 32 Gb/s through the same driver.
It is a schematic design on the ASAP7 predictive FinFET models at 0.7 V ±5 % from -40 to
105 °C. This page holds the conventions that every cell shares, so that the blocks fit when
they are joined in the top.

The top is two subcircuits. ``larix_driver`` (``tx/larix_driver.sp``) holds everything from
the quarter-rate muxes' CMOS outputs ``E`` and ``O`` (and the LSB path's ``LE`` and ``LO``) to
the pads: bias, converters, clock buffers, CML latches and muxes, the Gm chain with its
feedback, the output stack, the taps and the termination. ``larix_tx`` (``tx/larix_tx.sp``)
places the two serializers' ``qbuf`` and ``mux4`` cells in front of it, so it is the whole lane
from the sixteen 2 Gb/s lanes to the pads. Inside ``larix_tx`` the driver's nets are reached
as ``xtx.xdriver.NET``.

Supplies and bias
-----------------

Every cell runs from one supply ``vdd`` (0.70 V at tt, 0.665 V at ss, 0.735 V at ff). In the
lane deck each block has its own ``vdd`` source and its own ground return.

The bench sources a 100 µA reference into ``iref`` of the ``bias`` cell, which gives four
bias nets. Each block takes the one that matches what its current must hold:

============ ====================================== ===========================================
Net          What it is                             Blocks that take it
============ ====================================== ===========================================
``iref``     the reference node itself, which is    ``tap_dac`` and ``lsb_trim``, so the cscg
             also the gate of the output sinks      and ffe_leg tails
``nswing``   gate of a 10-fin ``nmos_lvt`` whose    ``cmos2cml``, ``cml_ckbuf``, ``cml_latch``,
             current is 0.357·vdd over an on-die    ``cml_mux2``, ``cml_dly``, ``gm_stage`` and
             2.5 kΩ·rfac, 100 µA at tt              ``gm_select``, and through ``lsb_enable`` the
                                                    LSB serializer of PAM4
``nbias``    gate of a diode-connected ``nmos_lvt`` ``fb_gm`` (and the error amplifier in
             at 10 µA a fin                         ``bias``)
``pbias``    gate of a diode-connected ``pmos_lvt`` ``fb_shift``
             carrying the reference
============ ====================================== ===========================================

The output stage drives the calibrated 50 Ω, so its current sets the launched swing and must
follow the external reference. ``iref`` is the gate of every ``tap_dac`` and ``lsb_trim`` sink
and of a 397-fin replica of them inside ``bias``, which sits under a cascode. A two-stage
amplifier moves the cascode's gate until the replica's drain sits at 0.189·vdd, the voltage at
which the boost loop of ``cscg`` holds the real sinks (see "Output stack" below). The replica's
current comes from four PMOS feed stacks, and a copy stack carries a twentieth of it into two
NMOS stacks that take the reference out of ``iref``. So ``iref`` settles where the replica
carries twenty references (2 mA), and the sinks carry that ratio at the drain voltage they really
see. Every device of that path is a long stack of large devices on 0.1 to 0.15 V of resistor,
so over the mismatch bench's seeds the held outer PAM4 level moves about 6 to 7 % at 3σ, where
the first 20-fin replica with a follower loop moved it 33.5 %. The replica ratio is centred so
that the pad current at FFE code 0 lies within 7.37 and 7.60 mA at every corner and crossing.
``pbias`` is fed through a second cascode on the same gate into another copy of the sink, and
``nbias`` is a PMOS copy of ``pbias`` into a 10-fin diode.

A resistor-loaded stage must hold its swing (I·R) instead. Its load moves with ``rfac`` by
±15 %, so its tail must move the other way. An error amplifier in ``bias`` holds 0.357·vdd
across a 2.5 kΩ resistor of the same kind as the loads, and ``nswing`` is the gate of the
device that carries that current. At tt ``nswing`` equals ``nbias``, so a tail sized on one
is sized on the other. Every CML stage and the predriver take ``nswing``, and their swing then
scales with vdd alone, by design. The price is that their currents move with the resistors:
0.83 times the tt value at ss and 1.24 times at ff. The predriver follows ``nswing`` and not the reference, because its job is the gate
swing of the CS pair. The feedback cells keep ``nbias``, because their codes are currents that
set the loop gains.

Tails sit at 0.10 to 0.30 V of drain voltage, and ASAP7 devices have a low output resistance
(an Early voltage of 0.3 to 0.8 V at these drain voltages), so the device that sets ``nswing``
sits under a cascode at about 0.2 V of drain, like the tails it serves. Without the cascode it
sat at 0.43 V and carried up to 30 % more than the tails at hot slow corners with low
resistors (see "Swing tails short at hot slow corners" in the design notes).

The lane deck gives each block its own ground return (``vss_NAME``, and ``vss_dac`` for
``tap_dac``), and energy by block is vdd times the mean current of that return. Supply
currents alone would charge the feedback to the Gm stages, because ``fb_gm`` draws its tails
through their loads. The mean current of ``vss_dac`` is the pad current.

Devices
-------

Devices are ASAP7 FinFETs with ``l=20n`` and their size in ``nfin``. Instance names start
with ``N``. The models carry no junction geometry, so every device is given the junction
area and perimeter of its fins: 7.3e-16 m² and 5.4e-8 m a fin on each of source and drain
(one 27 nm fin pitch by half of the 54 nm contacted gate pitch). Each cell declares

.. code-block:: spice

   .param fin_area=7.3e-16 fin_perimeter=5.4e-8

and writes a device of 8 fins as
``nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}``.

Resistors are ideal and written ``{R*rfac}``, capacitors ``{C*cfac}``. Every net a cell
drives carries its wire load as a capacitor to ``vss``, written
``{0.15f*cfac*wireload}`` for a local net, ``{1f*cfac*wireload}`` for a clock net and
``{3f*cfac*wireload}`` for a driver or termination net. A cell loads its own internal nets
and the outputs it drives, never its inputs. Where two cells drive one net (a Gm stage's
output and the feedback cell that injects into it, or the pads) each loads it, which errs on
the heavy side. ``iref``, ``nswing``, ``nbias`` and ``pbias`` span the lane, so they carry the
3 fF class. Decks set ``.param wireload=1``.

Wire loads
~~~~~~~~~~

No analog block is drawn, so we stand in for extraction by doubling every wire load of the
driver and feedback cells: ``gm_stage``, ``gm_select``, ``fb_gm``, ``fb_shift``, ``cscg``,
``ffe_leg``, ``tap_dac``, ``lsb_trim`` and ``term``. Each of them takes a subcircuit parameter ``wiring`` that multiplies
its wire-load capacitors, and ``larix_tx`` hands its own ``wiring`` down through ``larix_driver`` to them. ``wireload``
stays at 1 in every deck. The lane and blocks benches take ``--wiring``, which defaults to 2
(``larix.spice.DRIVER_WIRING``), so every transistor figure of the sign-off is taken with the
doubled loads. The other cells, the replica and the comparator keep their single loads.

``make wireloads`` runs ``benches/wireloads.py``, which runs the lane and the blocks bench at
tt, ss and ff, once with ``--wiring 1`` and once with ``--wiring 2``, each in its own folder
under ``--run`` (``build/wireloads`` unless ``WIRELOADS_RUN`` is given). Two benches run at a
time and the blocks bench gets two workers, so no more than four ngspice runs are under way.
The script reads the ``name = value`` lines that each bench prints and writes
``doc/wireloads.md``. For each figure and corner it gives the single and doubled figures, the
shift, the specification's limit there and whether the doubled figure meets it, and it then
lists the wall and CPU time of every bench run, ngspice included. A bench that fails, or
prints a line that does not parse, becomes a row of its own with its reason. With
``--table-only`` the script writes the table again from the ``runs.json`` that a run left in
its folder.

The table in ``doc/wireloads.md`` comes from one ``make wireloads`` on the cells of commit
ba6d731. No row that holds with single loads fails with doubled loads. The doubled loads slow
the step at the pads by 0.5 to 0.9 ps, take 0.24 to 0.31 dB off the return loss and 2 to 3 mV
off the far-end eye, and move overshoot by 0.22 percentage points at most. The main path gains
more delay than the tap, so the tap skew moves 1.4 to 2.5 ps earlier, to −2.6 ps at worst,
which is still inside the ±6 ps skew budget. Rout does not move, so with the 50 Ω termination
target of that commit ``rout_low`` at ss missed with 43.8 Ω under both loads. At ss the model
still chooses FFE code 3. The doubled loads cost no CPU time to speak of: a blocks bench took
11.7 to 13.1 CPU minutes and a lane 4.3 to 5.0 with either load, and the twelve runs took about
32 minutes of wall time on the shared machine.

Signal levels
-------------

============== ==================================================================================
Domain         Levels at tt
============== ==================================================================================
CMOS           rail to rail. The eight 2 Gb/s lanes, the four 2 GHz phases and the two 8 Gb/s
               ``mux4`` outputs.
CML            high at ``vdd``, low at ``vdd`` − 0.25 V, so 0.5 Vppd and a common mode of
               ``vdd`` − 0.125 V. Every CML output gives 0.20 to 0.30 V a side over corners and
               every CML input works from 0.15 V a side. The 8 GHz clock enters ``cml_ckbuf``
               at these levels and leaves it lower (0.61 V high and 0.35 V low at tt in
               ``benches/cells/serializer_tb.sp``) to leave the clock pairs of the latches
               enough drain voltage.
Driver         the levels inside the Gm chain are the driver's own. The pads sit between
               ``vdd`` and ``vdd`` − 37.5 Ω × 7.5 mA. The ``ffe_leg`` gates sit at about 0.5 V
               high (the ``cml_dly`` output, 30 mV higher for the 400-fin legs), which puts
               ``ftail`` a little above ``mtail``, so a unit carries nearly the same current
               on either tail.
============== ==================================================================================

Output stack
------------

The pulled pad carries the whole pad current through three devices in series: a ``tap_dac``
sink, the on side of the CS pair and its CG. At ss with 10 % over the design current the pad
sits near 0.36 V, and every one of those devices needs 0.1 V to stay out of triode, with the
steering switch's drop on top. The first lane ran 9 mA (10.06 mA at ss) and left the sinks at
0.04 V, so the stack's own resistance fell to a few hundred ohms and the FFE steps were unequal.

We now run 7.5 mA and hold the tail node, not the midpoint, with a gain-boosted CG:

* ``cscg`` carries an amplifier that compares the MSB stack's common tail (``mtail``) with
  0.189·vdd and drives the CG pair's shared gate (``cgate``). The loop holds every sink at the
  same drain voltage whatever the pad, the FFE code or the CS gate level do, so the pad current
  cannot follow the pad voltage and the pulled side's resistance is multiplied by the loop gain.
  The LSB stack has a loop of its own that holds ``ltail`` at ``mtail`` (see "PAM4 mode").
* ``bias`` holds its 397-fin copy of the sinks at the same 0.189·vdd with an amplifier of its
  own, so the sinks mirror the reference at the drain voltage they really see (see "Bias" below).
* The gates carry 2 pF and 1 pF, and each amplifier has a Miller capacitor, which puts the
  loops' unity gain near 14 MHz at tt (scratch AC runs of the output cell's loops on the cells
  of commit 2dccc7d), far below the data rate. The gates do not move with the
  data, and the loops see only the average of the tails' dip at each crossing. At ss with the
  pad current 10 % over, a clamp holds ``cgate`` at a diode-connected copy of the CG on a
  divider at 0.44·vdd, so the sinks give way there and the CG keeps its drop. A clamp at a fixed
  distance under vdd sat about 30 mV too high at ff with 105 °C.
* A third loop sets the CS gate level. With the tail held, the CS keeps whatever its gate level
  leaves between the tail and the midpoint, and the right level moves by about 80 mV against
  vdd between ss and ff at 105 °C and with the FFE code. The loop holds ``cgate`` at the gate of a
  CG replica on a divider at 0.43·vdd by drawing a common current out of both outputs of each
  gm3 through their loads, so it can only lower the gm3 levels, and gm3 is sized to rise above
  what the CS needs. It settles in about 430 ns at ss after a step of the FFE code.
* The CS pairs are 567 and 283 ``nmos_lvt`` fins (850 in all). gm3 has pairs of 320 and 160
  fins with loads of 283 and 565 Ω, twice the first cut's pairs, so it steers its whole tail at
  every corner and the CS gates swing about 0.39 V at ss and 0.36 V at ss with 0.665 V, 105 °C
  and R −15 %. The CS pairs then steer 0.98 of their tail or more (see "Switched fraction").
* The CG pairs are 800 and 400 ``nmos_slvt`` fins (1200 in all), the smallest that keeps
  ``cgate`` where the amplifier can drive it at ss.

The table gives the static stack of the blocks bench at ss (``static_code*`` runs, see
"Blocks bench"), with the CS gates at the gm3 levels of the PRBS runs, every unit on the
pulled pad and, at code 7, the tap pulling the same pad as on a transition bit. The 10 % over
case raises the reference until the pads carry 8.2 mA. It comes from the clean-clone CI run of
commit 99adc6e (``signoff run signoff/larix.toml``, blocks bench at ss).

======================= ============ ============ ============ ============ ==========
Figure at ss            Code 0       Code 0,      Code 7       Code 7,      Budget
                                     10 % over                 10 % over
======================= ============ ============ ============ ============ ==========
Pad current (mA)        7.49         8.24         7.52         8.25
Pulled pad (V)          0.382        0.353        0.381        0.354
Main sink (V)           0.124        0.121        0.125        0.124        0.1
Unit sinks (V)          0.114        0.110        0.117        0.110        0.1
CS pair (V)             0.101        0.111        0.101        **0.099**    0.1
CG (V)                  0.155        0.119        0.153        0.128        0.1
Tap tail, tap pair (V)                            0.127, 0.253 0.120, 0.233
Stack (kΩ)              **0.57**     0.24         1.59         0.59         1.0
======================= ============ ============ ============ ============ ==========

The gate-level loop now puts the CS pair at 0.101 V at codes 0 and 7 alike, where the first
output cell left it 0.081 V at code 7, so ``stack_cs_code7`` is met. With 10 % over current at
code 7 it keeps 0.099 V, and at code 0 the stack's own resistance is 0.57 kΩ against the 1 kΩ
budget, because the CS pair sits at the edge of saturation there. Rout after calibration at ss
stays within 48.5 to 50.3 Ω. Both misses stand on the pending list.

Three other ways were weighed, and their figures are in the design notes ("Output stack at
the low supply"). Less current alone needs about 6.5 mA and leaves the slow corner's eye near
its limit. A CS pair without a tail has its current set by the gm3 high level, which moves
from 0.87·vdd at ss to 1.0·vdd at ff, more than any replica divider can follow. Holding the
lower midpoint instead of the tail let the CS pair squeeze the sinks at ss, and the pad
current fell 12.5 % at code 0.

The released side's midpoint rises to about 0.4 V, well above the pulled side's 0.23 V, so
``fb_shift`` carries a diode clamp on each output. Wide ``pmos_slvt`` followers lift the pulled
side by 0.18 V at ss, and the clamp takes the source current once the released side passes
about 0.5 V, so each current source keeps 0.1 V at every corner (PR4).

Codes
-----

Every code is a register value, LSB first on its pins, at CMOS levels.

============ ====== ================ =============================================================
Code         Bits   Lane default     Meaning
============ ====== ================ =============================================================
``term``     6      32               termination conductance, 0.75 to 1.35 of nominal in steps
                                     of about 0.95 %. The pins are active low, because the
                                     segments switch with PMOS devices at ``vdd`` and ``term``
                                     has no ``vss``.
``ffe``      3      3                units of 0.27 mA steered from the main tail to the tap
``fb1``      3      4                tail of the first feedback cell, 43 µA a side a unit
``fb2``      3      4                tail of the second feedback cell
``trim``     5      15               ``lsb_trim`` on the LSB stack's tail, 9 fins (1.8 % of a
                                     unit) a code, code 15 a weight of one
``mode``     1      0                0 for NRZ, 1 for PAM4
============ ====== ================ =============================================================

The lane uses these defaults until calibration and the model choose the codes.
``tap_dac`` has a ``vdd`` pin besides the ports the architecture lists, for the inverters
that make the complement of each code bit.

Clocking and bit order
----------------------

The 8 GHz clock ``ck`` has a 125 ps period, two bits at 16 Gb/s. ``cml_latch`` is transparent
while ``ckp`` is above ``ckn``, and ``cml_mux2`` passes ``a`` while ``ckp`` is above ``ckn``
and ``b`` otherwise. A latch that is transparent on the low half has its clock pins crossed.

The four 2 GHz phases ``c0``, ``c90``, ``c180`` and ``c270`` rise 125 ps apart. Each ``mux4``
sends ``d0`` from the rise of ``c0`` to the rise of ``c90``, then ``d1``, ``d2`` and ``d3``
in the next three 125 ps windows. The even ``mux4`` carries serial bits 0, 2, 4 and 6 of each
group of eight and the odd one bits 1, 3, 5 and 7, so the lane sends lane 0 first.

All eight lanes change together. ``mux4`` captures them on the rise of ``c270`` through a
master-slave pair and retimes lanes 2 and 3 once more, so no lane has to hold through its own
output window. Lanes that change at T + δ, where T is a rise of ``c0`` at the phase pins of
``qbuf``, go out from T + 500 ps with lane 0 first. At tt δ may lie anywhere from −127 ps to
+364 ps, except for a 9 ps gap around −132 ps where the capture edge falls. The gearbox must
launch the lanes at the rise of ``c90`` (δ = 125 ps), which leaves about 245 ps on each side,
and the lane bench drives them so. The phase-to-output delay of ``mux4`` is about 51 ps at tt,
with the four windows within 0.5 ps of each other. These timing figures come from
``benches/cells/mux4_tb.sp`` at tt.

Each latch of ``mux4`` is a ``cmos_latch``, a static latch that is transparent while ``ck`` is
high and made of a clocked inverter, an output inverter and a clocked feedback inverter. Its
``drive`` parameter gives the output pull-up 2 fins where the latch drives a selector.
``mux4`` is the one cell that is not a leaf, so the sign-off lists ``cmos_latch`` in its place
and leaves ``mux4`` out of its netlist. Every deck that places ``mux4`` includes
``cells/mux4.sp`` after the cells, as it includes ``tx/larix_driver.sp`` and ``tx/larix_tx.sp``, and a local run takes
the cells from the sign-off's list (``larix.spice.cell_files``).

E and O change together, and must change in the middle of the low half of ``ck`` at the
inputs of the retiming latches. ``Er`` is transparent on the low half and ``Or`` on the high
half. The main mux passes ``Er`` while ``ck`` is high and ``Or`` while it is low, so the even
bit of each pair goes out first.

Every bench starts ``ck`` 81 ps after ``c0`` (``larix.lane.CLOCK_DELAY``). Where E and O
really change against ``ck`` at each corner, and how far the clock can move before a bit goes
wrong, is measured by the phase scan (see "Phase scan").

PAM4 mode
---------

Larix also sends PAM4 at 16 GBd (32 Gb/s) through the same clocks, driver and channel. The
``mode`` pin of ``larix_tx`` selects it, and in NRZ every path that PAM4 adds is off.

Symbols
~~~~~~~

Each pair of bits (a, b), a first, is one symbol. The levels are Gray coded, so that a slip
to the next level costs one bit, and the driver's weights are binary (level = 2·msb + lsb):

===== ====== ===== ================= =====================
a b   Level  MSB   LSB (a xor b)     Static level at tt
===== ====== ===== ================= =====================
0 0   0      0     0                 −117.4 mV
0 1   1      0     1                 −38.9 mV
1 1   2      1     0                 +38.9 mV
1 0   3      1     1                 +117.4 mV
===== ====== ===== ================= =====================

The static levels are the pad's differential voltage into the far-end 100 Ω with every latch,
the tap's too, holding the symbol, at the trained trim code 15 and PAM4 FFE code 5, from the
pam4 bench at tt in the clean-clone CI run of commit d34bfa5, so the tap takes its share. The
eight MSB lanes are the eight lanes of NRZ (``l0`` to ``l7``) and the eight LSB lanes are
``l8`` to ``l15``, in the same serial order.

Data path
~~~~~~~~~

The LSB serializer is a copy of the MSB one: ``qbuf``, two ``mux4``, two ``cmos2cml``,
``cml_ckbuf``, the four retiming latches, the main and post ``cml_mux2`` and its own
``cml_dly``. It has its own phase and clock buffers, so that the MSB path keeps its loads and
its timing in both modes, and its own supply pair (``vdd_lsb``, ``vss_lsb``), so that the
lane bench can show its share of the energy. Its tails take ``nswing_lsb``, which ``lsb_enable``
passes from ``nswing`` in PAM4 and grounds in NRZ. In NRZ its CML outputs then rest at
``vdd``, and the logic holds its lanes low, so only ``qbuf`` and the two ``mux4`` toggle on the
phases.

The driver is built as two segments on the same pads, and each segment switches fully, as the
NRZ driver does. The four levels are then made as NRZ makes its two, by currents into the
calibrated termination, and they follow the reference current and the termination, not the
gain of a chain.

.. code-block:: text

   MSB main mux ─ gm1 ─ gm2 ─ gm3 (2/3) ─┐ cscg: MSB stack (2/3 of the tail)
   LSB main mux ─ gm1 ─ gm2 ─ gm3 (1/3) ─┘ and LSB stack (1/3, with lsb_trim) on one pad net
                each segment with its own fb1, fb2 and fb_shift

A scaled copy of a resistor-loaded stage keeps its swing (fins and current times s, resistors
over s), but it keeps its time constants only where its own devices' capacitance dominates,
because every net also carries a fixed wire load. So gm1, gm2 and the feedback cells are the
same half-size copies in both segments, and only gm3 and the stacks split 2:1, where the CS
gates dominate the load. Taken together the segments keep the stage currents of the NRZ chain.

=============== ================================== ==================================
Cell            MSB segment                        LSB segment
=============== ================================== ==================================
gm1             ``gm_select``, 24-fin pairs,       the same, select on ``mode``
                38-fin tails, 750 Ω, select tied
                high
gm2             80-fin pair, 84-fin tail, 476 Ω    the same
gm3             320-fin pair, 168-fin tail, 283 Ω  160-fin pair, 84-fin tail, 565 Ω
fb1, fb2        ``fb_gm`` with a 40-fin pair, fb1  the same
                on units of 1, 2 and 4 fins, fb2
                on units of 3, 5 and 10 fins
fb_shift        ``scale=0.5``, 50 µA a side        the same
Stack in cscg   CS 567 fins, CG 800 fins           CS 283 fins, CG 400 fins
Tail            748-fin sink and two thirds of     239-fin sink, a third of each unit
                each unit left in the main path    and ``lsb_trim``
=============== ================================== ==================================

Each stack in ``cscg`` has its own boost loop. The MSB loop holds ``mtail`` at 0.189·vdd, as
the single loop did, and the LSB loop holds ``ltail`` at ``mtail``. A loop's offset moves its
tail and, through the sinks' output conductance, the stack's current, so only the LSB loop's
offset enters the LSB weight. Both loops are two-stage amplifiers whose PMOS input pairs read
the tails directly, with no follower, on stacked devices of large area (see the design notes,
"Boost loops of two stacks"). The mismatch bench runs the output cell and the bias cell with
30 seeded draws (see "Mismatch bench").

In NRZ both segments carry the same bit. The LSB segment's gm1 (``gm_select``) has a second
input pair on the MSB main mux, and ``mode`` switches the tails of its two pairs. The MSB
segment's gm1 is the same cell with its select tied high, so each main mux drives two pairs and
each gm1 output carries two pairs' drains, and the segments' delays match in both modes. The
NRZ levels are those of the single chain.

The tap follows the symbol. ``tap_dac`` splits the main tail and every FFE unit 2:1 between
the stacks. A unit that its bit steers to the tap goes to ``ftail``, the tail of the 400-fin
``ffe_leg``, in NRZ. In PAM4 its last third goes to ``lftail`` instead, the tail of a second
``ffe_leg`` of 133 fins, driven by the LSB post data through the LSB ``cml_dly``, so the tap
subtracts the whole previous symbol with the weights 2:1 of the main path.

Trim
~~~~

The segments switch fully, so the levels are straight without a trim. The trim corrects only
what the currents do not: the termination's and the stack's dependence on the pad voltage, the
mismatch of the two tails and the loops' offsets. ``lsb_trim`` adds five binary sinks of 9,
18, 36, 72 and 144 fins to the LSB stack's 239-fin main sink, 45 µA or 1.8 % of a 2.5 mA unit a
step, so codes 0 to 31 span −27 % to +28.8 % of a unit, and code 15 is a weight of one at every
FFE code. The register's reset code is 15. The range is set by the level comparator's 3σ trip
over the step, the loops' offsets and the spread of the crossings, with two codes to spare at
each end of either search, not by what the trim corrects. The step is smallest against the
trip where the outer level is lowest, so the range is sized there, at the low end of the outer
level's band (see "Levels held" in the design notes).

Level sense
~~~~~~~~~~~

The trim code is found at bring-up by ``larix_level_cal`` (see "Level training" under Logic)
on the answers of ``level_sense``, a second ``strongarm`` behind a low-pass of the pad pair.

``level_sense`` takes each pad through two RC sections, 40 kΩ and 60 fF, then 30 kΩ and 80 fF,
the second capacitor on the comparator's gates behind a chopper of four 4-fin PMOS switches.
The low-pass has a time constant of 8.0 ns at tt (6.1 to 10.1 ns over the R and C spread), far
above the 250 ps of the 4-symbol pattern, and its ripple at 4 GHz is about 20 µV. The pads see
25 µS (0.125 % of the termination) and 0.15 fF. The comparator's kick lands on the second
capacitor as common mode. With ``clk`` held low the cell draws only leakage (17.6 nA at tt).
These figures come from ``python3 -m larix.spice benches/cells/level_sense_tb.sp --corner tt``
on commit 3f8434e, the time constants at the corners computed from the tt response. Over the
mismatch bench's 30 seeds the 3σ of its trip is 7.18 mV at tt (7.36 at ss, 7.09 at ff) in the
clean-clone CI run of commit 6a1b2b1. The SR latch of
``strongarm`` moves the trip by ±0.90 mV with the last answer, so both searches end on a 1
that follows a 0.

The pam4 bench runs the training at its own corner before the transistor lane. The low-pass
takes the mean of the pad difference over the pattern, and each UI of the pattern holds a
symbol on the main path with the one before it on the tap. So the bench runs operating points
of the driver (see "Driver decks") with the clocks still and every latch tilted by 60 µA, one for each
of the six states of the two patterns, (3|1), (1|3), (1|1) and (0|2), (2|0), (2|2), and
averages them as the pattern does. It runs them at codes 12 and 20, which bracket the crossings
of the three corners, and takes the means along the straight line through them, because the
trim is a current DAC and every level moves nearly straight with the code. Where the crossing falls more than two codes
outside them it runs the nearest code as well. This stands in for a short transient at every
code. It leaves out the edges, whose share of the pattern means is small at tt and ss but not
at ff (see the design notes, "Far-end RLM at ff on a code trained from operating points").

``level_sense`` gives its trip at the pads' common mode, and the comparator's answer at each
code is whether a pattern's mean is above it. ``larix.rtl.level_train`` then runs
``larix_level_cal`` in Icarus on those answers, and the lane runs on the code that it loads.
The held states, with the tap on the same symbol, give the static levels at the trained code
(``dc_level0..3_mv``, ``dc_rlm``). The mismatch bench trains the same way with its trip 3σ
either side.

PAM4 bench
~~~~~~~~~~

``benches/bench.py pam4`` runs the calibration at its corner, then the level training as
above, and sends PRBS7 bits in pairs, Gray coded, as 176 symbols on the trained trim code and
the PAM4 FFE code: a lead-in of 24, the 127 that are compared and room for a latency of up to
16. At the far end it finds the sampling phase and latency with the fewest symbol errors,
slices each symbol at the three thresholds midway between the mean levels, and measures each
of the three eyes like the NRZ eye about its own threshold (``larix/pam4.py``). Energy is per
bit at 32 Gb/s over the 127 symbols, from every supply. At ss it also runs the PAM4 pulse of
its FFE code beside the lane and compares the model's eye of the same symbols with the
transistor eye (see "PAM4 agreement"). Beside the lane it runs three pulse runs of the driver
in PAM4 drive on the trained codes, with the pulse pattern on the MSB lanes alone, on the LSB
lanes alone and on both, and reads the segments' skew and superposition from them
(``larix.model.segment_figures``). With ``--term-code`` and ``--trim-code`` it skips the
calibration and the training and runs on those codes, as a lane trained at another
temperature would.

================================ =============================================================
Figure                           Meaning
================================ =============================================================
``symbol_errors``,               symbols in error of those compared
``symbols_checked``
``eye0..2_height_mv``,           each eye at its best phase, and the worst of the three
``eye0..2_width_ui``,
``eye_height_mv``,
``eye_width_ui``
``level0..3_mv``, ``rlm``        far-end mean levels at the sampling instant, and
                                 RLM = 3·Vmin/Vpp
``energy_pj_per_bit``            all supplies over the 127 symbols, at 32 Gb/s
``msb_lsb_skew_ps``              mean delay of the LSB main mux after the MSB one
``segment_skew_ps``              delay of the LSB segment's pad step after the MSB segment's,
                                 from pulse runs of each segment alone (row
                                 ``pam4_segment_skew``, ±3 ps)
``superposition_error_pct``      (MSB + LSB) / both − 1 of the incident pulse responses at the
                                 MSB's peak, from pulse runs of one segment, the other and both
                                 (row ``pam4_superposition``, ±3 %)
``dc_level0..3_mv``, ``dc_rlm``  static pad levels (held states) at the trained code, and their
                                 RLM
``outer_level_mv``,              the held outer level, half of level 3 less level 0, against
``outer_level_error_pct``        25 Ω times the design pad current at the PAM4 FFE code (row
                                 ``pam4_outer_level``, ±15 %)
``untrimmed_rlm``,               RLM of the held levels at code 15, the drive with no trim (row
``dc_compression_pct``           ``pam4_untrimmed_rlm``, 0.95), and how far their outer levels
                                 lie inside the line through the inner ones
``trim_code``,                   the trained code, the codes that the two searches ended on,
``trim_first_code``,             and the comparator decisions that they took
``trim_second_code``,
``level_steps``
``level_fail``                   1 when a search saturated, and the lane then runs on the
                                 register's code
``level_trip_mv``,               the level comparator's trip and the pads' common mode that
``level_common_mode_v``          it was taken at
``model_height_error_pct``,      ss only: the model's eye of the same symbols against the
``model_width_error_pct``        transistor eye
================================ =============================================================

Logic
-----

The lane logic is synthesisable SystemVerilog in ``rtl/``, one module a file, joined in
``larix_top``. It runs on the 500 MHz word clock ``clk``, except for the lane side of the
gearbox, which runs on ``c90``. Every flop has an asynchronous active-low reset ``rst_n``,
which the host must release away from a rising edge of ``clk``. The ``MODE`` register selects
NRZ or PAM4 for the source, the checker and the gearbox, and drives the ``mode`` pin of the
transmitter.

=================== ==========================================================================
Module              Job
=================== ==========================================================================
``larix_pkg``       PRBS extension and bit counting shared by the source and the checker
``larix_prbs_gen``  PRBS7 or PRBS15 source, 32 bits a word clock in NRZ and 64 in PAM4, with
                    error insertion
``larix_prbs_chk``  self-synchronising checker with lock and a 16-bit error count, in both
                    modes
``larix_gearbox``   32 bits, or 32 Gray-coded symbols in PAM4, at 500 MHz to sixteen lanes at
                    2 GHz
``larix_regs``      register bank on a small bus
``larix_seq``       bring-up sequencer with a time-out on every wait, and the level training on
                    every entry into PAM4
``larix_cal``       6-bit termination search against the replica comparator
``larix_level_cal`` 5-bit search of the PAM4 LSB trim against the level comparator
``larix_top``       joins them
=================== ==========================================================================

Ports of larix_top
~~~~~~~~~~~~~~~~~~

============== ========= ==== ==========================================================================
Port           Direction Bits Meaning
============== ========= ==== ==========================================================================
``clk``        in        1    500 MHz word clock
``c90``        in        1    2 GHz phase that clocks the lane register
``rst_n``      in        1    asynchronous reset, active low
``addr``       in        4    register address
``wdata``      in        16   write data
``write``      in        1    write strobe, taken on the rising edge of ``clk``
``rdata``      out       16   read data, follows ``addr`` without a clock
``bias_ready`` in        1    bias is up, synchronised inside
``comp_up``    in        1    comparator answer, 1 asks for a higher code
``comp_clk``   out       1    comparator clock, running only while calibration is busy
``cal_code``   out       6    code for the replica
``cal_fail``   out       1    calibration could not reach the reference
``level_high`` in        1    level comparator answer, 1 when the low-passed padp − padn is above
                              its trip
``level_clk``  out       1    level comparator clock, running only while the level training is busy
``level_swap`` out       1    exchanges the level comparator's inputs
``term``       out       6    termination code from the register (the cell's pins take its complement)
``ffe``        out       3    FFE code
``fb1``        out       3    feedback 1 code
``fb2``        out       3    feedback 2 code
``mode``       out       1    1 selects PAM4
``trim``       out       5    LSB trim code from the register, or the search's code while the level
                              training runs
``lanes``      out       16   lane j < 8 feeds input d(j/2), rounded down, of the even mux for even j
                              and of the odd mux for odd j, and lane 8 + j does the same for the
                              LSB serializer (held low in NRZ)
============== ========= ==== ==========================================================================

Bit order and the gearbox
~~~~~~~~~~~~~~~~~~~~~~~~~

Word bit 0 is the first bit on the line. Serial bit n goes to lane n mod 8, as
``larix.prbs.lanes_from_serial`` splits it, so lane 0 carries word bits 0, 8, 16 and 24 in four
lane-clock cycles, then bit 0 of the next word.

In PAM4 mode the word holds 32 symbols. Symbol n is word bits 2n and 2n + 1, the first sent
first, and it goes to MSB lane n mod 8 as its first bit and to LSB lane 8 + n mod 8 as the xor
of its two bits, so the level 2·msb + lsb follows the Gray map of "Symbols" above, as
``larix.pam4.lanes_from_symbols`` splits it. For example, word bits 0 and 1 at 1 and 0 are level 3
and raise lanes 0 and 8 for one lane cycle. The word side forms the four groups of sixteen lanes
before its register, so the mode adds nothing to the lane side.

The word side registers each word and flips a flag. The lane side copies the flag on every
rising edge of ``c90`` and, one lane edge after it sees the flag change, takes the word, sends
its first group and keeps the three later ones in a shift register, which holds the lane
side to 66 flops and each lane to a 2:1 mux. The only path that crosses in one lane cycle is
the flag itself. The
held word is read a lane edge later, so the paths from the word register into the lane side
are two-cycle paths on the lane clock and must be timed as such. Because the lane side aligns
itself to the flag, it needs no reset relation between the two clocks.

The lane register is clocked by ``c90``, so the lanes change 125 ps after a rise of ``c0``,
which is inside the ``mux4`` window above (−127 to +364 ps at tt) with about 245 ps on each
side.

PRBS source and checker
~~~~~~~~~~~~~~~~~~~~~~~

The source sends PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), bit for bit the same as
``larix.prbs.prbs7`` and ``larix.prbs.prbs15``. While it is disabled it holds the all-ones seed
and sends zeros, so the first bits after enable are the seed. An error request flips bit 0 of
the next word and nothing else, and the pattern runs on. In PAM4 mode both run on 64 bits a word
clock, the same sequence continued, and in NRZ the upper half of the word is zero and the
checker ignores it.

The checker sits on the source's own word (a loopback inside the logic). Until it locks, it
seeds its prediction from the last 7 or 15 bits of every word it receives, and it locks after
four words in a row that match the prediction made from the word before. An all-zero word
never counts towards lock. Once locked it runs on its own prediction, so one flipped bit on
the line counts exactly once. Four words in a row with more than 8 wrong bits drop the lock.
The error count saturates at 65535 and counts only while locked.
The wrong bits of a word are counted one word clock after it, because the popcount of 64 bits
and the count's adder do not fit behind the compare in one word clock, so the count lags the
line by a word. A clear drops the words of its own clock and of the one before. The PRBS select should be
changed with the data off, because a change while locked costs four words of errors before
the checker seeds again.

Register map
~~~~~~~~~~~~

Registers are 16 bits wide. Pulse bits last one word clock and read back as 0. Unmapped
addresses read 0 and ignore writes.

======= ============== ========= ============================================================
Address Name           Reset     Fields
======= ============== ========= ============================================================
0x0     CONTROL        0x0000    bit 0 start (pulse), bit 1 PRBS15 select, bit 2 data on, bit 3
                                 insert error (pulse), bit 4 clear error count (pulse)
0x1     FEEDBACK       0x0044    bits 2:0 fb1, bits 6:4 fb2
0x2     FFE            0x0033    bits 2:0 FFE code in NRZ, bits 6:4 FFE code in PAM4, so that
                                 a mode change takes its own code without the host
0x3     TERM           0x0020    bits 5:0 termination code (32), loaded by a successful
                                 calibration, a bus write in the same clock wins
0x4     STATUS         read only bits 2:0 sequencer state, bit 3 calibration busy, bits 6:4
                                 status code, bit 8 cal_fail, bit 9 checker lock
0x5     ERRORS         read only bits 15:0 error count
0x6     CALIBRATION    read only bits 5:0 replica code, bits 14:8 comparator decisions taken
0x7     MODE           0x0000    bit 0 PAM4, bit 1 ``level_chop`` (the second level search on
                                 swapped comparator inputs)
0x8     TRIM           0x000F    bits 4:0 LSB trim code (15), loaded by a successful level
                                 training in PAM4, a bus write in the same clock wins
0x9     LEVEL          read only bit 0 level training busy, bit 1 ``level_fail`` (reads 0 in
                                 NRZ), bits 14:8 comparator decisions of both searches
0xA     LEVEL_CODES    read only bits 4:0 code of the first search, bits 12:8 of the second
======= ============== ========= ============================================================

"Data on" sends the pattern whether or not the sequencer has reached it, which is useful when
the lane is run without a bring-up.

Bring-up sequence
~~~~~~~~~~~~~~~~~

A start pulse takes the sequencer from IDLE, RUN or FAIL through the states below. After
CALIBRATE it goes to LEVEL in PAM4 mode and straight to LOCK in NRZ. Every wait has its own
time-out, counted in word clocks from the entry to the state and set by a parameter of
``larix_top``. A time-out or a failed search stops in FAIL with the data off, and its status
code stays until the next start.

======= ========= ================================== ============== ==========================
State   Name      Waits for                          Time-out       Status code on failure
======= ========= ================================== ============== ==========================
0       IDLE      start
1       BIAS      ``bias_ready``                     2000 (4 µs)    1, bias time-out
2       CALIBRATE ``larix_cal`` done                 1024 (2.05 µs) 2, calibration time-out,
                                                                    3, out of range
3       LOCK      checker lock, with the data on     64 (128 ns)    4, lock time-out
4       RUN       start (runs the bring-up again)
5       FAIL      start
6       LEVEL     ``larix_level_cal`` done           4096 (8.2 µs)  5, level time-out,
                                                                    6, out of range
7       SWITCH    one word clock with the data off
======= ========= ================================== ============== ==========================

Status code 0 means no failure. A calibration takes at most 33 steps of 8 word clocks and a
level training at most 64 decisions in 2496 word clocks, both well inside their time-outs.

The sequencer keeps the mode that the lane was last brought up in. When the ``MODE`` register
differs from it in LOCK or RUN, the data goes off, and a change to PAM4 trains in LEVEL while a
change to NRZ spends one word clock in SWITCH, which restarts the source and the checker. Both
then go on through LOCK to RUN. NRZ never enters LEVEL, so it holds the trim code and a
``level_fail`` left from PAM4 cannot stop it (PR5 of the design review). A training that ends
after the mode has gone back to NRZ fails nothing and goes on to LOCK, which then switches.

Calibration
~~~~~~~~~~~

``larix_cal`` starts from code 32 and clocks the comparator once a step of eight word clocks
(16 ns). ``comp_clk`` is low for the first four word clocks of a step and high for the last
four, so the comparator runs at 62.5 MHz. The replica code changes at the start of a step and
has 8 ns to settle before the rising edge. The answer goes through a two-flop synchroniser and
is read 4 ns after the edge, while ``comp_clk`` is still high, so the StrongARM's outputs need
no latch behind them, but the answer must be valid within 4 ns of the edge less a flop set-up.

Each answer moves the code by one toward it (1 raises the code). The first answer sets the
direction and the search ends at the first answer that differs from it. For a table whose
answer changes from 1 at code k to 0 at code k + 1, the result is k + 1 whichever way the
search comes. It is the lowest code that does not ask for more. For example, a crossing
between 39 and 40 ends on 40 after 9 decisions (32 to 40), and a crossing between 9 and 10
ends on 10 after 24 decisions (32 down to 9). When the answer still asks to go on at code 63,
or at code 0, the search stops there and raises ``cal_fail``. The termination register takes
the result only when calibration succeeds, so a failure leaves it at its previous value.

``larix.rtl.calibrate`` runs this module in Icarus with a harness (``rtl/sim/``) that models
the comparator from a 64-entry table, and returns the code, ``cal_fail``, the number of
decisions and the code and answer of each decision.

Level training
~~~~~~~~~~~~~~

``larix_level_cal`` sets the LSB weight of the driver's LSB segment so that the four levels
are evenly spaced. While it is busy, its word goes to the gearbox in place of the PRBS word and its code
to the ``trim`` pins. The pattern 3, 1, 1, 1 repeats every four symbols, so every word is the
same (0xA9 in each byte), lanes 0 and 4 carry level 3 and the others level 1. The mean pad
voltage (V3 + 3·V1)/4 rises with the trim code and crosses zero where the outer spacings equal
the inner one, so an answer of 1 from the comparator means that the LSB weight is too large.

A step holds the code for ``SETTLE`` word clocks (32, 64 ns), then raises ``level_clk`` for
4 word clocks and takes the answer, through a two-flop synchroniser, in the last of them, as
``larix_cal`` does. The pads reach the comparator through a low-pass of about 10 ns (up to
19 ns at the corners), so a one-code step has settled for more than three time constants. The
first step of each search waits ``FIRST_SETTLE`` word clocks (128, 256 ns) instead, because
the pattern has just started or changed and the low-pass starts from the mean of what was sent
before. Both are parameters of ``larix_top``.

The first search starts at code 0, where the mean is well below zero, and raises the code by
one a decision until the comparator first answers 1. The second search makes one inversion of
the signal against the comparator's offset, so its input falls with the code. It starts at
code 31 and lowers the code until the comparator first answers 1:

============== ==================================== =====================================
``level_chop`` Second search                        Comparator input
============== ==================================== =====================================
0              0, 2, 2, 2, inputs as they are       (V0 + 3·V2)/4, which is −(V3 + 3·V1)/4
                                                    for odd-symmetric levels
1              3, 1, 1, 1, ``level_swap`` high      −(V3 + 3·V1)/4
============== ==================================== =====================================

Walking in from both ends has a reason beyond the offset. The StrongARM's SR latch moves the
trip by its last answer, +0.90 mV after a 0 and −0.90 mV after a 1 at tt (``level_sense``
with no mismatch, in the mismatch bench). Each search's deciding answer is a 1 that follows
a 0, so both see the same trip and that shift cancels in the mean as well. A search started
from the register's code could come at its crossing from either side.

With an offset v, the first search ends where the signal is −v and the second where it is +v,
so their codes lie equally far either side of the true crossing and the offset cancels in
their mean. Both inversions in one search would hand the comparator the input of the first
search again and keep the whole offset (PR1). The complementary pattern also cancels an offset
of the levels themselves, because it finds the code where the means of the two patterns are
equal, which is even spacing, where the chopped search finds the code where the mean of
3, 1, 1, 1 is zero.

The first crossing lies half a code below the first search's code and the second half a
code above the second search's code, so the trained code is the mean of the two codes,
rounded up. A tie goes to the upper code, because the far end wants a little more LSB weight
than the held levels balance: at ss, searches ending on 17 and 12 gave code 14 with a tie
going down, and the lane's far-end RLM was 0.944 (clean-clone CI run of commit 84005f0, with
10-fin trim steps). For example, searches ending on 12 and 14 give 13, and 12 and 13 give 13. The
``TRIM`` register takes the result when both searches succeed in PAM4 mode, and the ``trim``
pins hold it through the word clock before the register has it. A search fails when its first
answer is already 1 or when it reaches the far end without a 1. It then raises ``level_fail``,
the ``trim`` pins go back to the ``TRIM`` register and the register keeps its code.

``larix.rtl.level_train(high_a, high_b, folder, start_code=12, limit=4096)`` runs this module in
Icarus with ``rtl/sim/larix_level_cal_harness.sv``, with ``level_chop`` low as the sequencer
runs it. ``high_a[code]`` is the comparator's answer with 3, 1, 1, 1 at that code and
``high_b[code]`` with 0, 2, 2, 2, both on inputs that are not swapped, 32 bools each. The
harness picks the table from the word that the logic sends and stops on any other word. The
result holds ``code`` (the trim register afterwards, so ``start_code`` on ``level_fail``),
``level_fail``, ``first_code``, ``second_code`` (None when the first search failed),
``steps`` and ``trace``, a list of ``(search, code, answer)`` with the search as 1 or 2 and
the comparator's answer before any inversion. ``limit`` is the number of word clocks before
the run counts as hung, and any output line that the parser does not know fails the run.

``larix.rtl.level_search`` also runs the chopped method and takes the swapped comparator's own
tables. Without them the harness answers the inverse of the table when ``level_swap`` is high,
which is what a comparator without offset does. To plant an offset v, every table is built as
``signal + v > 0`` from the mean of its pattern, and the swapped tables as ``−signal + v > 0``.

Verification
~~~~~~~~~~~~

``benches/logic.py`` runs the cocotb testbenches in ``tests/logic/`` on Icarus and the reset
test ``tests/logic/larix_reset_tb.sv``, and prints ``failures`` and ``tests``. The calibration
and bring-up tests take their comparator tables from ``larix.calibration.replica_table`` at
tt, ss and ff, or from a file given with ``--tables``. The level training tests take the
static pad levels at each trim code and corner from ``tests/cases/level_tables.json``, which
the pam4 bench writes from its schematic runs, or from a file given with ``--level-tables``.
The bench cannot run without them. The reset test checks that every output of ``larix_top`` is
0 or 1 at both edges of ``clk`` and ``c90`` for 6000 word clocks from the first clock in reset,
through an NRZ bring-up, the pattern, a change to PAM4 with its training, a PAM4 bring-up on
the chopped comparator, a change back to NRZ and reads of every address.

The testbenches model ``level_sense`` from the level tables. Its input is the mean of the
static levels of the symbols sent, at the code on the trim pins, negated when ``level_swap`` is
high, and it answers 1 when that input plus its offset is above zero. ``level_cal`` takes the
symbols from the word that ``larix_level_cal`` sends, and ``top`` from the last 128 symbols on
the lanes, where NRZ lanes count as ±250 mV, so a training in NRZ would saturate. A trained
code must give an RLM of 0.95 or more, 3·Vmin/Vpp of its four static levels, and must equal
the code of a Python model of the two searches (``tests/logic/support.py``).

``make logic`` synthesises ``larix_top`` with Yosys (``read_slang``, ``synth``, no latch
allowed) and runs the bench on made-up monotonic tables in
``tests/cases/made_up_replica_tables.json``, which are not replica results, and on the
committed level tables.

============== ===== ==========================================================================
Testbench      Tests What they check
============== ===== ==========================================================================
``prbs_gen``   7     PRBS7 and PRBS15 against ``larix.prbs`` in 32-bit words and in 64-bit PAM4
                     words, one flipped bit in each mode, restart from seed
``prbs_chk``   7     errors counted exactly on both polynomials in both modes, no lock on
                     zeros, noise or the wrong polynomial, lock lost and regained, clear
``gearbox``    9     NRZ order against ``lanes_from_serial`` at two clock phases with the LSB
                     lanes low, lane 0 carries bits 0, 8, 16 and 24, lanes change only on the
                     lane clock, the PAM4 Gray map against ``larix.pam4`` at two phases on both
                     polynomials, four levels on lanes 0 and 8
``regs``       8     reset values, write and read back of every field, the FFE code of each
                     mode, pulses, the calibration and level training loads with the bus
                     winning, status fields, level status with ``level_fail`` hidden in NRZ
``seq``        13    bring-up order, each time-out and its status code, restart, a PAM4
                     bring-up through LEVEL, the level time-out and out of range, NRZ never
                     training and ignoring ``level_fail``, mode changes in RUN, a change to NRZ
                     during a training
``cal``        12    replica table at each corner, the final-code rule, ``cal_fail`` at both
                     ends, a slow comparator, 8 ns of settling before each comparator edge
``level_cal``  23    the level tables of each corner with both methods, a planted offset of
                     +6.8 mV and −6.8 mV at each corner with both methods (PR1), the pattern and
                     swap of each search, ``level_fail`` on answers that never change and on an
                     offset past the range, the second search saturating, the settling before
                     each comparator edge
``top``        18    NRZ bring-up at each corner with the committed FFE code written first,
                     unreachable reference, bias time-out, source against checker on both
                     polynomials, PRBS7 on the lanes, PAM4 bring-up at each corner with the
                     trim pins stepping without a glitch, a planted offset through the
                     registers with both methods, a trim that cannot be reached, PAM4 to NRZ
                     to PAM4 with no false failure (PR5), source against checker in PAM4 on
                     both polynomials, PRBS7 symbols on the lanes
reset          1     no x or z on any output after reset
============== ===== ==========================================================================

``python3 benches/logic.py`` with the replica's own tables and the level tables now committed,
which the generator wrote on the cells of commit 535d618 at PAM4 FFE code 3, gave 98 tests and
0 failures. Every trained code equals the bench's Python model of the searches, which gives
these (the searches' codes in brackets, RLM of the static levels):

====== ======================== ======================== ========================
Corner No offset                +6.8 mV                  −6.8 mV
====== ======================== ======================== ========================
tt     13 (15, 12), RLM 0.984   13 (8, 19), RLM 0.984    14 (22, 6), RLM 0.991
ss     12 (13, 11), RLM 0.998   12 (4, 20), RLM 0.998    12 (22, 2), RLM 0.998
ff     9 (11, 8), RLM 0.986     10 (6, 14), RLM 0.987    9 (16, 3), RLM 0.986
====== ======================== ======================== ========================

The chopped method gave the same codes except at ss, where it gave 11 in every case, with the
searches (13, 10), (4, 19) and (22, 1). The levels at ss are not quite odd-symmetric (the
means of the two patterns differ from opposites by about 0.6 mV), which the complementary
pattern cancels and the chopped one does not.

The planted fault ``level_search_inputs_swapped`` (``tests/faults/``) makes the second search
of the complementary method swap the inputs as well and walk up from code 0 as the first
does, taking the answer as it comes. On a copy of the tree with its patch applied, the bench
gave 16 failures of 98: every case of ``level_cal`` and ``top`` that trains by the
complementary method, the planted offsets among them with static RLMs down to 0.62.

Before the PAM4 logic the bench had 46 tests, and with the made-up tables ``make logic`` gave 0
failures. On the replica's own
tables, ``signoff sim signoff/larix.toml logic`` on commit f32dbbe gave the same, with the
comparator turning between codes 26 and 27 at tt, 42 and 43 at ss and 10 and 11 at ff. That
run had the 50 Ω termination target. With the 53.6 Ω target the replica's tables turn between
codes 19 and 20 at tt, 34 and 35 at ss and 4 and 5 at ff, and ``make training`` on commit
6b58f79 ran the whole logic bench on them with 46 tests and 0 failures. With the 51 Ω target and the
boosted stack the release run of the README gave 46 tests and 0 failures, and the lane's
calibration ended on codes 25, 41 and 9.

Training trace
~~~~~~~~~~~~~~

``python3 benches/logic.py --run DIR --trace CORNER`` runs the bench as usual and, in the
bring-up test of ``top`` at that corner, writes ``larix_top``'s signals at every falling edge
of ``clk`` to ``DIR/training.csv``. The trace holds the sequencer state and status code, the
bus strobe and address, the comparator clock and answer, the answer that ``larix_cal`` acts on
in the word clock where it decides, the replica and termination codes, the FFE code,
``data_enable`` and the checker's lock. Its first lines name the corner, the source of the
comparator tables and the test. The option prints nothing more and changes no test, and the
bench fails when the trace was asked for and not written.

``make training`` runs the bench on the replica's own tables with ``--trace tt``
(``TRAINING_CORNER`` picks another corner) and draws the trace with ``python3 -m
larix.training`` into ``doc/plots/training.png``. The longest stretch in which no signal moves
(the wait for ``bias_ready``, which the testbench raises 100 word clocks after reset) is cut
out of the time axis. In the committed plot, from ``make training`` on commit 9a25ec3 with the
51 Ω termination target, the host writes FFE code 5 before the start. Calibration starts in
word clock 106 and takes 9 comparator decisions from code 32 to code 25, the checker then
locks, and the sequencer reaches RUN in word clock 187.

.. image:: plots/training.png

``python3 benches/logic.py --run DIR --pam4-trace CORNER`` likewise writes the PAM4 bring-up
test of ``top`` at that corner to ``DIR/training_pam4.csv``: the sequencer state and status
code, the bus strobe and address, the mode, the calibration's busy flag and codes, the level
training's busy flag, comparator clock, swap and answer, the search (1 or 2, 0 outside the
training), the answer that ``larix_level_cal`` acts on, before the second search inverts it, the
trim pins, both search codes, ``level_fail``, ``data_enable`` and the checker's lock. Its first
lines also name the source of the level tables. ``make training_pam4`` runs it at tt
(``TRAINING_CORNER`` picks another corner) and draws it with ``python3 -m larix.training
--pam4`` into ``doc/plots/training_pam4.png``, with no stretch cut out.

In the committed plot, from the commands of ``make training_pam4`` on commit 2dccc7d, the host
writes ``MODE`` and then the start. Calibration starts in word clock 106, and the level
training in word clock 180. The first search climbs from code 0 and answers 1 at code 16 in its
seventeenth decision, the first of them in word clock 312, after the long first settling. The
second, on 0, 2, 2, 2, starts at code 31 in word clock 1020 and answers 1 at code 14 in its
eighteenth decision, so the trim code is 15. The sequencer reaches RUN in word clock 1641.

.. image:: plots/training_pam4.png

Layout of the logic
-------------------

``larix_top`` is laid out by the stock OpenROAD flow scripts on asap7 (``$FLOW_HOME``), with
no step of our own between synthesis and the final GDS. ``flow/config.mk`` names the design
and reads ``rtl/*.sv`` through the flow's slang frontend, so the package needs no conversion.
``flow/run_flow.sh WORK`` runs the flow's ``finish`` target with ``WORK`` as its work folder
(ORFS ``WORK_HOME``) on three cores, so nothing is written into the flow or the repository.
``make flow`` runs the flow bench into ``build/flow``, and ``make layout_plot`` draws
``doc/plots/layout.png`` from the final GDS that it left (``flow/plot_layout.py``, with the
klayout module of ``$PYTHON_EXE``).

.. image:: plots/layout.png
   :width: 50 %

Flow settings
~~~~~~~~~~~~~

================================== ======================== =================================================
Setting                            Value                    Why
================================== ======================== =================================================
``CORNER``                         ``WC``                   synthesis maps on the slow library, where the
                                                            flow's default is the fast one
``CORNERS``                        ``slow fast``            the flow repairs both corners at once, with the
                                                            WC and BC NLDM libraries of the platform
``ABC_CLOCK_PERIOD_IN_PS``         500                      the SDC builds its periods from named values,
                                                            which the flow's own scan of the SDC can't read
``CORE_UTILIZATION``,              40 %, 0.55
``PLACE_DENSITY``
``BUFFER_PORTS_ARGS``              ``-inputs``              an output buffer would cost the lanes 30 ps at
                                                            the slow corner (see the design notes)
``SETUP_SLACK_MARGIN``,            20 ps, 20 ps             the repair aims past zero, because the slacks
``HOLD_SLACK_MARGIN``                                       move when the extracted parasitics replace the
                                                            estimates
``SKIP_CTS_REPAIR_TIMING``,        1, ``flow/post_cts.tcl`` once the tree is built, the SDC is read again
``POST_CTS_TCL``                                            (from ``LARIX_SDC``, because ``SDC_FILE`` is unset
                                                            by then), then the timing is repaired and the
                                                            cells are placed again
``DETAILED_ROUTE_END_ITERATION``   20                       a count, never a time
================================== ======================== =================================================

Clocks and constraints
~~~~~~~~~~~~~~~~~~~~~~

``flow/larix_top.sdc`` is in ps and fF. The word clock ``clk`` has a 2000 ps period and the
lane clock ``c90`` a quarter of it, 500 ps. Both rise at 0, so every fourth rise of ``c90``
meets a rise of ``clk``. Each clock carries 20 ps of uncertainty for setup and 10 ps for hold,
and cells and nets are derated by 5 %, early and late.

The inputs are driven by a ``BUFx2_ASAP7_75t_R`` and the clocks by a ``BUFx4_ASAP7_75t_R``, and
every output carries 2 fF, four kit buffer inputs, which covers a ``mux4`` data input and its
wire. The word clock ports take 40 % of the word period as input delay and as output delay,
counted from the mean clock arrival at our registers once the tree is built (``at_mean_arrival``
of the sign-off command's ``sdc.tcl``), because the host's registers sit on the same word
clock tree. The read-back path from ``addr`` to ``rdata`` therefore has 400 ps.

The lanes are held to the ``mux4`` window of "Clocking and bit order". A lane may change from
127 ps before to 364 ps after a rise of ``c0`` at tt, and ``c90`` rises 125 ps after ``c0``,
so a change must lie between 252 ps before and 239 ps after the rise of ``c90`` at the port.
The SDC derives both output delays from those values: 500 − (364 − 125) = 261 ps as the
maximum and 125 + 127 = 252 ps as the minimum. They stay on the ``c90`` port and not on the
tree, so the lane register's own clock tree delay counts against the window. Note that the
window is a tt figure of ``mux4`` while the logic is timed at its own slow and fast corners.

The gearbox crossing is timed as "Bit order and the gearbox" states it. Paths from ``held``
to the lane-side registers are two-cycle paths on ``c90`` (multicycle 2 for setup, 1 for
hold). The flag ``toggle`` reaches ``seen`` at the lane edge after the word edge, because its
hold check keeps it off the lane edge that coincides with the word edge, and the lane side
reads ``held`` one lane edge later. The flag is the only other path from the word side into
the lane side, and it is timed in one lane cycle. The third exception is a false path from
``rst_n`` to the asynchronous pins of the lane-side registers. They all reset to zero and the
lane side aligns itself to the flag, so the lane edge on which each leaves reset does not
matter.

The crossing has no synchroniser, so the host must deliver ``clk`` rising with a rise of
``c90``. In the run below the flag's hold slack into ``seen`` is 37 ps at the fast corner and
its setup slack 268 ps at the slow corner, so the rise of ``c90`` may lie from about 268 ps
before to 37 ps after the rise of ``clk``. We therefore require ``clk`` to be ``c90`` divided by
four, by a divider clocked on ``c90``, which puts each rise of ``clk`` a divider delay after a
rise of ``c90`` and inside that range. A word clock divided from ``c0`` is outside it. With ``c90`` 125 ps after ``clk``, the flag meets the set-up time of the first lane
edge by 5.5 ps at the fast corner and misses it by 107 ps at the slow corner, so between the
corners it would land on the edge. Both figures were read with ``report_checks`` on the
routed database of the run below, the second with ``c90`` moved to 125 ps in a copy of the
SDC.

Flow bench
~~~~~~~~~~

``benches/flow.py`` runs ``flow/run_flow.sh`` into ``$SIGNOFF_DIR`` (or ``--run DIR``) and then
times the routed database at each Liberty corner in an OpenROAD session of its own
(``flow/slack.tcl``): the corner's Liberty files alone, ``6_final.odb``, the committed SDC
with the tree built, propagated clocks and the flow's extracted ``6_final.spef``. The flow's
own sessions load both corners at once, where OpenSTA links the cells of the fast library to
those of the slow one and warns that some XOR and half-adder arcs do not match (STA-1111).
The bench judges none of their figures. The session fails when ``check_setup`` is not clean,
and the bench fails when a net that reaches a load carries no extracted parasitics. The DRC
figure is the number of markers in the router's ``5_route_drc.rpt``, which must equal the
router's own last count in its log. A failed flow step, a missing report or corner and a line
that does not parse end the bench with an error and no figures. ``--timing-only`` reads a
flow already in the folder.

======================================= ========================================================
Figure                                  Meaning
======================================= ========================================================
``setup_slack_ns``, ``hold_slack_ns``   worst slack over the slow and fast corners
``setup_slack_slow_ns`` and the others  the same at each corner
``drc_violations``                      router DRC markers after detailed routing
``cells``                               standard cells, without fill, decaps and taps
``core_area_um2``                       core area
``word_period_ns``, ``lane_period_ns``  the two clock periods as the SDC sets them
``flow_wall_s``                         wall time of ``flow/run_flow.sh``
======================================= ========================================================

Results
~~~~~~~

The figures below come from ``signoff sim signoff/larix.toml flow`` on commit dfa9061, which
ran the flow bench on three cores of the shared machine. The rows ``flow_setup_slack``,
``flow_hold_slack`` and ``flow_drc`` were met. Every figure is from the routed layout with the
flow's extracted parasitics.

================================ ============== ==============
Figure                           slow corner    fast corner
================================ ============== ==============
Worst setup slack (ns)           0.0156         0.1213
Worst hold slack (ns)            0.0508         0.0211
Router DRC markers               0
Standard cells                   1775
Core area (µm²)                  541.68
================================ ============== ==============

The flow itself took 305 s, and the bench with its two timing sessions 5 min 13 s. The larger
logic of the PAM4 mode (3491 cells) took the bench 16.2 minutes of wall time and 2003 CPU seconds
in the clean-clone CI run of commit ab44b7b, 1477 of them in detailed routing.

The worst setup path at the slow corner runs from the lane register to ``lanes[3]`` against
the ``mux4`` window, and the worst hold path at the fast corner ends on the second flop of the
``bias_ready`` synchroniser. The cell count holds 226 tie cells, one for the unused set input
of each flop.

The planted fault ``lane_window_from_word_clock`` takes the lanes' output delay from the word
period, which moves the end of the window 1.3 ns before the lane edge that launches them.
On a copy of commit dfa9061 with its patch applied, ``python3 benches/flow.py --run DIR``
gave a setup slack of −1.4847 ns at the slow corner and −1.3793 ns at the fast corner, so
``flow_setup_slack`` fails. That run took 298 s in the flow and 5 min 5 s in all.

Synthesis timing
~~~~~~~~~~~~~~~~

``benches/sta.py`` runs the flow's synthesis alone (``make ... synth`` with one core) and times
the synthesised netlist at the slow Liberty corner in one OpenSTA session (``flow/sta.tcl``),
with the committed SDC, ideal clocks and no wires. Recovery and removal are left to the flow
bench, because the reset reaches 479 flop pins straight from its port until the flow buffers it
after placement. The bench prints the worst setup slack and, for the row ``sta_setup_slack``,
the worst setup slack of the paths into the lanes, which the ``mux4`` window sets. It takes
about 40 CPU seconds against about 40 CPU minutes for the whole flow, most of them in detailed
routing, so it is the target of the planted fault ``lane_window_from_word_clock``. In the
clean-clone CI run of commit ab44b7b it gave 0.0318 ns over every path and 0.1088 ns into the
lanes. With the fault's patch applied to a copy of the tree of commit f4a65cc,
``python3 benches/sta.py --run DIR`` gave −1.3912 ns into the lanes.

Blocks bench
------------

``benches/bench.py blocks`` measures the transmitter's block figures at one corner. It places
the driver alone, ``larix_driver``, on the lane bench's 8 GHz clock and code sources, with
``E`` and ``O`` driven as the ``mux4`` cells drive them (see "Driver decks" below), and loads
each pad with its 200 fF × ``cfac`` and the receiving chip's floating 100 Ω, with no channel. It first runs the calibration at the corner (replica table, then the
RTL search from code 32) and uses the code found for every figure after it. When
``cal_fail`` is raised, the code the search stopped at is used, so the rows that follow fail
on their own figures. The feedback codes are the register defaults and the FFE code is the
committed one in ``larix/ffe_code.toml``, except where a figure names its own code. After the
calibration's own runs, the block runs (step, codes 0 and 7, operating points, DC transfer and
four held-lane Rout runs) and the eight pulse runs of the model, one for each FFE code, share
one pool of ngspice runs. At ss the pool also takes the eight PAM4 pulse runs of the model.
Every transistor transient of the benches takes a 2 ps largest time step
(``larix.lane.MAX_STEP``). Against 1 ps on the same pulse run at tt it moved the far-end eye by
0.2 mV, the step's rise time by 0.02 ps and de-emphasis by 0.003 dB, and it saves about 40 %
of the run time.

=============================== ==========================================================================
Figure                          Definition
=============================== ==========================================================================
``term_code``, ``cal_fail``     code the calibration ends on from ``reset_code`` (32), and its failure flag
``overshoot_pct``               peak past the final level in % of the step, at the pad, FFE code 0. A
                                rising and a falling step are each taken after 8 and 12 equal bits, with
                                the levels averaged over the last 4 bits of each run. The worse of the
                                two is printed.
``rise_ps``                     20 to 80 % time of the same two steps, the slower of the two
``rout_untrimmed_min_ohm``,     resistance into each pad with the lanes held in one data state and the
``rout_untrimmed_max_ohm``      clocks running, from a 200 µA step injected at each pad in turn, each
                                level averaged over one clock period, the floating 100 Ω taken out of
                                the measured impedances. Both data states are run. Term code 32.
``rout_min_ohm``,               the same at the calibrated code
``rout_max_ohm``
``rl_min_db``                   worst −20·log10 \|Sdd11\| from 0.1 to 8 GHz of the driver with its pads at
                                the calibrated code, mixed mode with 50 Ω a pad
``deemph_code0_db`` to          20·log10 of the transition swing over the steady swing at the bit centre
``deemph_code7_db``             of the wave each of the model's pulse runs launches into the channel,
                                (v + 100 Ω·i) / 2 at the pads. A transition bit follows at least 5 equal
                                bits of the other value, and a steady bit at least 5 equal bits of its
                                own. Each swing is the mean level of its ones less that of its zeros, so
                                an offset cancels. The bit centres are half a UI after the mean 0 V
                                crossing phase of the transitions.
``deemph_range_db``             ``deemph_code7_db``
``deemph_monotonic_codes``      codes from 0 up while each de-emphasis is strictly above the one before,
                                code 0 counting as the first
``tap_skew_ps``                 mean delay from each 0 V crossing of ``g3p − g3n`` (the gates of the
                                cscg) to the crossing of ``tapp − tapn`` (the gates of ``ffe_leg``) one
                                UI later, less one UI, at FFE code 7 over 40 PRBS7 bits. Positive means
                                the tap is late. Limit ±6 ps.
``pad_low_v``,                  the static stack (``static_code0``, ``static_code7``): ``bias``, ``cscg``,
``main_sink_low_v``,            ``ffe_leg``, ``tap_dac`` and both ``term`` sides at the calibrated code, the
``unit_sink_low_v``,            CS gates held at the gm3 high and low levels of the PRBS runs, every unit on
``tap_tail_low_v``,             the pulled pad and at code 7 the tap pulling the same pad, as on a transition
``cs_low_v``, ``cg_low_v``,     bit. Each figure is the lowest pad or drain-source voltage at codes 0 and 7
``tap_pair_low_v``              with the pad current 10 % over its 7.5 mA design value. The same figures at
                                the design current end in ``_code0`` or ``_code7``, and those with 10 % over
                                in ``_code0_over`` or ``_code7_over``, beside the reference scale that gave
                                the 10 % (``reference_scale_*``). The tap's figures count at code 7 alone.
``stack_rout_ohm``              resistance of the pulled side's CG and ``ffe_leg`` drains alone, without the
                                termination, at 1 MHz in the static stack at code 0 and the design current.
                                The same at code 7 and with 10 % over current ends as above.
``*_edge_low_v_code0``,         the lowest of the same drops anywhere in a 40-bit PRBS7 run of the driver
``*_edge_low_v_code7``          at that code, edges included
``pad_current_ma_prbs_code0``,  mean ``vss_dac`` current over the same runs, the pad current
``pad_current_ma_prbs_code7``
``tail_NAME_vds_v``,            drain-source voltage of every Gm and CML tail at the operating point, and
``stage_tail_vds_low_v``        the lowest of them
``ffe_step_mean_db``            mean step of ``deemph_code0_db`` to ``deemph_code7_db``
``ffe_step_largest_ratio``,     largest and smallest step between neighbouring ``deemph_code*_db``, each
``ffe_step_smallest_ratio``     over the mean step, printed only while the mean step is positive. The
                                budget is 0.5 to 2.
``transfer_level0_mv`` to       DC transfer from the main mux to the pads: a current drawn out of ``mainn``
``transfer_level3_mv``,         and into ``mainp`` walks the mux output over both states at the operating
``transfer_input_mv``,          point, FFE code 0. The four pad levels are read at the mux's own NRZ level
``transfer_compression_pct``    (the 90th percentile of its output in the code-0 run) and its thirds, and the
                                compression is each outer spacing against the inner one, the worst of the two
``linear_input_mv``,            largest drive whose outer levels stay within 5 % of the straight line through
``linear_outer_fraction``       the inner ones, and its outer pad level as a fraction of the full NRZ level.
                                These are in NRZ mode, through the summer's NRZ drive.
``fb1_vds_low_v``,              lowest drain-source voltage of the devices that carry the tail current of
``fb2_vds_low_v``               ``fb1`` and ``fb2``, on both sides, from operating points at fb codes 0 (the
                                dummy quad and its tails) and 7 (the input pair and its tails)
``fb_shift_vds_low_v``          lowest source-drain voltage of the followers and current sources of
                                ``fb_shift`` at the same operating points
``model_eye_width_ui``,         the model's eye at 1e-12 at the committed FFE code, from the same pulse
``model_eye_height_mv``         runs
``model_choice``,               the code the model chooses at this corner, and 1 when it differs from the
``model_choice_moved``          committed code. The row ``model_choice_held`` judges it at ss.
``pam4_model_eye_width_ui``,    ss only: the model's worst PAM4 eye at a symbol error ratio of 1e-6 at the
``pam4_model_eye_height_mv``    committed PAM4 FFE code in ``larix/pam4_ffe_code.toml``, from eight pulse
                                runs in PAM4 drive at the trim code's reset value (see "PAM4 eye")
``pam4_model_width_code*_ui``,  ss only: the same for each FFE code
``pam4_model_height_code*_mv``
``pam4_model_choice``,          ss only: the PAM4 code the model chooses, the committed one, and 1 when
``pam4_model_committed_code``,  they differ
``pam4_model_choice_moved``
=============================== ==========================================================================

Driver decks
~~~~~~~~~~~~

The four ``mux4`` cells are 680 of the lane's 1090 transistors, and in a pulse run they took
two thirds of the CPU time: the blocks bench's pulse deck of FFE code 3 at tt took 139 CPU s on
commit 0d1975f, and a copy of it with the four ``mux4`` instances taken out and ``E`` and ``O``
held took 46 s over the same time points. Every figure of the blocks
bench, the model's pulse runs, the held levels of the pam4 bench's training and of the static
bench, and the IBIS tables therefore come from ``larix_driver`` with sources in place of the
serializers (``larix.lane.driver``). Each of ``e``, ``eb``, ``o``, ``ob`` and the LSB path's
four is a PWL source through 100 Ω that holds a bit for one 8 GHz clock period, ramps in
10 ps (6 ps from 20 to 80 %, as the ``mux4`` output at tt) and crosses vdd/2 50 ps after a
phase edge, as ``mux4`` does at tt. The source sends word 0 once before bit 0 and repeats the
last word after the pattern, which is what the lanes and ``mux4`` do. The retiming latches take
``E`` and ``O`` on the 8 GHz clock, so the pads follow the clock and not the source's timing.

We ran the pulse pattern at tt (FFE code 5, term code 25) once through the whole transmitter and
once through the driver deck, both with the blocks bench's transient writer on the tree of
commit f4a65cc. The driver deck's pads lay within 1.1 mV rms and 2.2 mV at worst of the whole
transmitter's after the first 0.5 ns, on a 240 mVppd swing. The difference is a slow start-up of the whole transmitter, whose swing settles about
1 % from above with a time constant near 4 ns, while the driver deck starts settled. The
blocks bench at tt moved by no more than that against the whole transmitter (commit 0d1975f
against the tree of commit f4a65cc, ``signoff sim signoff/larix.toml blocks --corner tt``), except the figures
that the start-up reaches: the step's overshoot went from 0.35 to 0.24 %, its rise time from
13.3 to 13.9 ps and the mean pad current of the code-0 run from 7.61 to 7.42 mA, which is the
static stack's 7.41 mA. The lane and the pam4 bench still run the whole ``larix_tx``, so the
bits, the eye and the energy are those of every block.

The operating points are taken with the clocks standing still. The latches that hold at that
instant keep a state of either sign, and the operating point of the whole transmitter needs
gmin stepping, which drops every nodeset, so a 20 µA current into one output of each holding
latch tips the point into the zero state. The return loss and the feedback headroom come from
that one state. Every cell is a mirror image from p to n, so the other data state is the same
point with ``padp`` and ``padn`` swapped. Rout is read in both data states from the held-lane
transients, so a slip that breaks the symmetry of one side is seen there.

Static bench
------------

``benches/static.py`` holds the driver's levels at the pads from operating points, with the
clocks standing still and every latch tilted to the bit it must hold (the pam4 bench's
``static_states``, 180 µA a latch output and 360 µA when a state slips back). It runs at the
register's reset codes with the termination at code 32. In NRZ each FFE code is held in four
states, a 1 and a 0 each after a 1 and after a 0, and its static de-emphasis is the transition
swing against the steady swing. In PAM4 the four symbols are held at the PAM4 FFE code and the
trim's reset code, and the steady states 3 after 3 and 0 after 0 once more at FFE code 0. The
order of the codes and levels does not change with the corner, so those rows stand at tt, and
the bench is the short target of the planted circuit faults.

Switched fraction
~~~~~~~~~~~~~~~~~

The levels are currents into the termination only where the output pairs steer their whole
tail. In every held steady state (2 after 2 and 0 after 0 in NRZ, 3 after 3 and 0 after 0 in
PAM4) the bench reads the drain currents of the MSB and LSB CG pairs and of the MSB and LSB tap
pairs, at FFE code 0 and at each mode's FFE code, and gives each pair's switched fraction
(I_p − I_n)/(I_p + I_n) in magnitude. A tap pair counts only at a code that steers current to
its tail, and the LSB tap pair only in PAM4, because in NRZ every steered unit goes to the MSB
leg. The sum of the four pairs' drain currents is the pad current of the state. These rows hold
at tt, ss and ff.

=========================== ==================================================================
Figure                      Meaning
=========================== ==================================================================
``deemph_code0_db`` to      20·log10 of (V(1 after 0) − V(0 after 1)) over (V(1 after 1) −
``deemph_code7_db``         V(0 after 0)) at the pads, held, at each FFE code
``deemph_rising_codes``     codes from 0 up while each static de-emphasis is strictly above
                            the one before (row ``static_deemph_steps``, 8)
``pam4_level0_mv`` to       the four held PAM4 levels at the pads
``pam4_level3_mv``
``pam4_rising_levels``      steps between neighbouring levels that rise with the symbol (row
                            ``static_pam4_level_order``, 3)
``pam4_static_rlm``         RLM of the held levels, printed only when they are in order
``switched_fraction_*``     each pair's switched fraction by mode, FFE code and pair (``msb_cg``,
                            ``lsb_cg``, ``msb_tap``, ``lsb_tap``), the worse of the two states
``switched_fraction_min``   the lowest of them (row ``switched_fraction``, 0.98)
``pad_current_min_ma``,     the lowest and highest pad current of the held steady states (rows
``pad_current_max_ma``      ``pad_current_low`` and ``pad_current_high``, 7.275 and 7.725 mA)
=========================== ==================================================================

In the clean-clone CI run of commit d34bfa5 the static de-emphasis rose from 0.00 to 6.25 dB
over the eight codes and the PAM4 levels were −113.6, −37.7, 37.6 and 113.5 mV (static RLM
0.995 at trim code 15). In the faults check of the same run, with the tap's sign reversed in
``ffe_leg`` one code counted, with bits 0 and 1 of ``tap_dac`` crossed two codes counted, and
with the LSB main mux's outputs swapped into the LSB segment's gm1 the levels read −15.3,
−135.9, 135.9 and 15.3 mV, so one step of the four rose.

Phase scan
----------

``make phasescan`` runs ``benches/phasescan.py``, which moves the 8 GHz clock against the four
2 GHz phases and records where the transmitter still sends the right bits (DR7, DR15). Each
point is one transient of the whole transistor transmitter on the lane bench's sources, with
each pad loaded as in the blocks bench (200 fF × ``cfac`` and the receiving chip's 100 Ω, no
channel) and the driver wire loads doubled. Only the clock's delay after ``c0`` changes, through
the ``clock_delay`` argument of ``larix.lane.transmitter``. We use the whole transmitter rather
than a deck of the serializer alone because the lane's own deck writer then serves unchanged,
so every serializer cell sees its lane loads, bias and supplies, and the bits are judged where
they leave the chip. A point costs about 70 CPU seconds. The termination sits at the code that
calibration found at each corner in the sign-off runs (27, 43 and 11 at tt, ss and ff), the FFE
code at 3 and both feedback codes at 4.

The lanes carry PRBS7. After a 24-bit lead-in, 64 bits are compared at the pads with those
sent, 8 from each lane and 32 from each half of the clock, at the best of 64 sampling phases a
UI and the best latency. A pair sent in the wrong order fails like any other wrong bit (DR16).
The grid runs from 21 to 141 ps in 5 ps steps, one clock period centred on the lane's 81 ps.
From 81 ps the scan walks each way to the first delay with a bit in error and halves the last
5 ps step three times, so each edge is known to 0.625 ps. A margin is the distance from 81 ps to
the first failing delay on that side. Each point also records the pad eye and the data offset,
which is the mean time at which E and O cross at the inputs of the retiming latches, taken from
the middle of the low half of ``ck`` at their clock pins.

The first scan, on commit b4102ab with the clock at 90 ps, found that working point late. The
three corners shared only 62.5 to 99.4 ps without a bit in error, and from 90 ps the first bit
in error lay only 10.0 ps later at ff. We moved the clock to 81 ps, the middle of that shared
range. The table comes from the scan of the cells released,
``python3 benches/phasescan.py --run RUN --workers 4`` on commit
75c09b8, which ran 93 transients, four at a time, in 161.4 minutes of wall time and 445.6 CPU
minutes, beside the sign-off runs. A point of the two-segment driver costs about 3.6 times the
CPU time of one on the first output stack. The termination codes of the scan are those of the 50 Ω target (27, 43 and
11), two codes from the calibrated ones. ``doc/phase_scan.md`` holds every point, and
``doc/plots/phase_scan.png`` plots them.

====== ======================== =========== =========== ====================== ==================
Corner No bit in error (ps)     Earlier     Later       Data offset at 81 ps   Pad eye at 81 ps
                                margin (ps) margin (ps) (ps)
====== ======================== =========== =========== ====================== ==================
tt     49.8 to 110.4            31.88       30.00       −1.9                   230 mVppd, 0.965 UI
ss     64.8 to 126.6            16.88       46.25       14.4                   188 mVppd, 0.937 UI
ff     39.1 to 99.8             42.50       19.38       −12.9                  234 mVppd, 0.981 UI
====== ======================== =========== =========== ====================== ==================

The earlier scan on commit f7df778, on the first output stack, gave margins of 32.5 and 29.4 ps
at tt, 19.4 and 44.4 ps at ss and 43.1 and 19.4 ps at ff. What one fixed clock phase cannot
follow is the data path, whose delay to the retiming latches moves by about 28 ps from ff to ss
while ``cml_ckbuf`` stays within a few ps, so no one delay holds the plan's ±31 ps at every
corner, and tt itself misses it by 1.0 ps on the later side. Both margins at ss are above the
±15 ps that the plan gives ss. Near an edge the last delay without a bit in error can carry a nearly closed pad eye,
because a latch that closes while its input moves passes the bit late, so the margins are the
outer limit.

.. image:: plots/phase_scan.png

Model
-----

The statistical-eye model in ``larix/model.py`` estimates the far-end eye at a BER of 1e-12
and chooses the FFE code. It is built from transistor runs, one for each FFE code, at the
corner being judged, so the real timing and shape of the tap come through.

Each pulse run is the driver (``larix_driver`` with every block as transistors), driven by the
lane deck's own clock and code sources and by ``E`` and ``O`` sources in place of the
serializers (see "Driver decks"), and loaded by the package channel and the receiver input
exactly as in the lane.
The lanes carry 32 bits: one PRBS7 word (``11111110``), then six zeros, an isolated 1, six
zeros, six ones, an isolated 0 and four ones. After that the lanes hold their last word, so
the isolated 0 has seven ones after it. The run stops 46 UI after the first phase edge.

We define the pulse at the pads as the wave launched into the channel,
a(t) = (v(t) + 100 Ω · i(t)) / 2, where v is the differential pad voltage and i the
differential current into the channel (half of ``i(padp) − i(padn)``). Because the receiver
input is 100 Ω, the far-end voltage is exactly this wave times the channel's SDD21, whatever
the transmitter's own output impedance and capacitance. When the channel is matched, a(t)
is the pad voltage.

The single-bit response p is found by least squares over the known bits, separately for each
of 32 phases a UI:

   a(t_0 + (n + m/32) UI) = d + Σ_j (b_{n−j} − ½) · p_j(m)

with a window of 3 UI before the main cursor and 11 after it. A response therefore has the
full swing of one bit. The same fit is made of the pad voltage itself. Bit k starts at the
pads at ``bit_times[k]``, where the single-bit step response (Σ of p over the cursors) first
reaches half its final value. ``PulseResponse`` keeps the whole pad waveform ``pad_v``, the
far-end waveform of the same run, the bits and their timing, so the de-emphasis can be
measured from the transistor waveform directly.

The far-end response is a(t) through the scikit-rf vector fit of SDD21, computed on a
256-sample-a-UI grid over 48 UI. The fit is made at each corner on the ladder's SDD21 with both
pads at 200 fF × ``cfac``, at 200 points from 10 MHz to 40 GHz, with the delay taken out and
put back. Its pulse differs from the FFT of the ladder's own SDD21 by 0.25 % of the peak.
Lengthening the far-end window to 128 UI moved the eye at ss by 0.001 UI and 0.4 mV.

Statistical eye
~~~~~~~~~~~~~~~

At each phase the far-end pulse gives a main cursor h_0 and ISI cursors h_j. With equally
likely independent bits the ISI and the noise have the characteristic function
Π_j cos(π f h_j) · exp(−2 (π f σ_n)²), and its inverse FFT gives their distribution. The BER at
a sampling phase and a threshold v is

   BER = ½ P(h_0/2 + ISI + noise < v) + ½ P(−h_0/2 + ISI + noise > v)

Random jitter moves the sampling instant of every cursor together, so the BER is averaged
over Gaussian phase shifts. The eye height is the span of thresholds with a BER at or below
1e-12 at the best phase, and the eye width is the span of phases at or below 1e-12 at 0 V.
The bathtub is the BER at 0 V against phase.

A rate from the model is an estimate. It assumes:

- linear superposition of the single-bit response of each code,
- 0.01 UI rms Gaussian random jitter on the sampling instant,
- 1 mV rms Gaussian noise at the receiver input,
- no crosstalk, and no duty-cycle error beyond what the pulse run carries.

Because each level carries half the bits, the BER reaches 1e-12 where Q(x) = 2e-12, at
x = 6.94 rather than 7.03. A clean 1 UI rectangular pulse of swing A without ISI therefore has
a width of 1 − 2 · 6.94 · 0.01 = 0.861 UI and a height of A − 13.9 mV, which the tests check.
BERs below about 1e-15 are round-off of the FFT.

Choice of the FFE code
~~~~~~~~~~~~~~~~~~~~~~

The chosen code is the one with the widest eye at 1e-12, ties (within 1 mUI) going to the
larger height and then to the lower code. ``python3 -m larix.model choose --corner ss --run DIR``
runs the eight pulses at ss with two ngspice processes and writes ``larix/ffe_code.toml``,
which holds the code and the widths and heights it was chosen from. ``evaluate`` gives the
model eye at the committed code (``model_eye_width_ui``, ``model_eye_height_mv``) at any
corner, so the model rows use the same tap as the transistor lane.

The table comes from ``python3 -m larix.model choose --corner ss --run DIR --workers 2 --plot
doc/plots/bathtub_ss.png`` on the cells of commit 2dccc7d, with the driver wire loads doubled,
a 2 ps largest time step, the 8 GHz clock 81 ps after ``c0``, the termination at code 41, which
the calibration RTL found on the replica at ss, both feedback codes at 4 and the trim at 15.

==== ==================== ====================
FFE  Width at 1e-12 (UI)  Height at 1e-12 (mV)
==== ==================== ====================
0    0.665                104.8
1    0.695                113.1
2    0.723                120.5
3    0.752                127.2
4    0.780                127.7
5    0.788                119.0
6    0.780                110.1
7    0.769                102.1
==== ==================== ====================

Code 5 is chosen at ss, with a model eye of 0.788 UI and 119 mV at 1e-12, 8.7 mUI ahead of
codes 4 and 6. On the first output stack the lane ran at code 3 and then code 4. The boosted
stack carries 7.5 mA, and its tap units carry nearly the same current on either tail, so
de-emphasis grows evenly with the code and the widest eye sits at code 5, as it did on the
single chain (0.794 UI on the cells of commit b80cbe7). The ``blocks`` bench at ss prints
``model_choice_moved`` for the project's row ``model_choice_held``.

.. image:: plots/bathtub_ss.png

Agreement with the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench runs the pulse at its own codes beside the transistor lane and superposes the
same PRBS7 bits that the lane sends, with jitter and noise off. ``larix.measure.eye`` measures
both eyes over the same 127 bits after the 24-bit lead-in. An agreement error is
``|model − transistor| / transistor × 100``, printed as ``model_height_error_pct`` and
``model_width_error_pct``. The figures of the sign-off run stand in the README.

Within a pulse run the far end superposed through the fit differs from the transistor far end
by about 1 mV rms (``far_superposition_rms_mv``). Waveforms built by superposition start from
the operating point and carry 512 UI of the far-end pulse, because the trace's series
resistance gives the channel a slow tail.

PAM4 eye
~~~~~~~~

The PAM4 eye comes from the same pulses, run in PAM4 drive. A PAM4 pulse run is the NRZ pulse
run with ``mode`` at 1 and the eight LSB lanes carrying the same bits as the MSB lanes, so every
bit is symbol 3 or symbol 0 and the extracted response is a full outer step, with both
``ffe_leg`` taps at their real timing. The trim code stays at its reset value of 15. The four
symbols are taken as equally likely, and they weigh the outer step by −3/6, −1/6, 1/6 and 3/6,
so neighbouring levels lie a third of the outer step apart. Each cursor h then contributes
(cos(π f h) + cos(π f h / 3)) / 2 to the characteristic function of the ISI.

Eye k (0 lower, 1 middle, 2 upper) parts the symbols above level k from those at or below it,
as ``larix.pam4`` slices them. At a sampling phase and a threshold v its symbol error ratio is
a quarter of the sum of P(sample < v) over the symbols above level k and P(sample > v) over the
others. Jitter and noise are those of the NRZ eye, and each eye is read at a symbol error ratio
of 1e-6:

- The height of an eye is the span of thresholds at or below 1e-6 at that eye's own best phase.
- The three thresholds sit midway between the mean levels at the phase where the worst of the
  three heights is largest, as a receiver with one sampling clock would place them.
- The width of an eye is its widest run of phases at or below 1e-6 at its own threshold.

The model's PAM4 figures are those of the worst eye. A rectangular outer step of swing A
without ISI checks the code. Each level carries a quarter of the symbols, so every height is
A/3 − 2 · 4.47 · 1 mV. A jittered edge samples the neighbouring symbol, which lies across the
middle threshold half the time and across an outer one 3/8 of the time, so the middle eye is the
narrowest, at 1 − 2 · 4.61 · 0.01 = 0.908 UI. With the ISI of the real pulses it is the other
way round, and the outer eyes are the narrower ones at every code that opens.

Choice of the PAM4 FFE code
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each PAM4 eye holds a third of the swing, and at ss the transistor eye misses its height row
while its width has room, so we choose on height. Only codes whose worst eye is at least
0.25 UI wide at 1e-6 take part, the limit of ``pam4_model_eye_width``. Worst heights within
1 mV of the highest count as equal, because 1 mV is the rms noise that the model assumes and
a smaller difference says little, and the widest of those codes is chosen. Heights are compared
to 0.1 mV and widths to 1 mUI, and ties go to the higher eye, then to the lower code.
``python3 -m larix.model choose-pam4 --corner ss --run DIR`` runs the calibration, the eight
PAM4 pulses and their eyes, and writes ``larix/pam4_ffe_code.toml`` with the code, the rule's
two numbers and every code's eye.

The table comes from ``python3 -m larix.model choose-pam4 --corner ss --run DIR --workers 2
--plot doc/plots/bathtub_pam4_ss.png`` on the cells of commit 2dccc7d, with the termination at
code 41, the trim at its reset code 15 and the driver wire loads doubled. It took
8.9 CPU minutes. Heights and widths are at a symbol error ratio of 1e-6.

==== ============= ============= ============= ============= ============= =============
FFE  Worst width   Worst height  Lower eye     Middle eye    Upper eye     Middle eye
     (UI)          (mV)          width (UI)    width (UI)    width (UI)    height (mV)
==== ============= ============= ============= ============= ============= =============
0    0             0             0             0             0             0
1    0             0             0             0             0             0
2    0.163         6.5           0.163         0.190         0.163         6.5
3    0.271         17.8          0.271         0.331         0.271         17.8
4    0.332         27.0          0.332         0.413         0.332         27.1
5    0.382         28.0          0.382         0.444         0.382         28.3
6    0.360         27.1          0.360         0.459         0.360         27.7
7    0.264         26.4          0.264         0.439         0.264         27.4
==== ============= ============= ============= ============= ============= =============

Code 5 is chosen. Codes 4, 5 and 6 lie within the 1 mV band, and code 5 is the widest of them.
On the single chain the PAM4 eye peaked at code 3, two codes below the NRZ eye, because the
chain compressed the large transitions that a stronger tap makes. The two segments switch
fully, as the NRZ driver does, so the PAM4 eye now wants the NRZ eye's tap. The ``blocks``
bench at ss runs the same eight pulses and prints ``pam4_model_choice_moved``.

.. image:: plots/bathtub_pam4_ss.png

PAM4 agreement
~~~~~~~~~~~~~~

``larix.model.pam4_agreement`` runs one PAM4 pulse at the pam4 bench's own codes (its trim
code and FFE code) and superposes the symbols that the bench sent, with jitter and noise off.
It then searches the sampling phase and latency over 16 UI from the start of the first checked
symbol at the pads, and measures the three eyes over the same 127 symbols with
``larix.pam4.eyes``, as the bench does with the transistor wave. It returns
``model_height_mv``, ``model_width_ui``, their errors against the transistor figures, and
``model_symbol_errors`` and ``model_pulse_residual_mv``.

AMI model
---------

Board and package teams get Larix as an IBIS buffer with an AMI library behind it. The buffer
in ``views/larix.ibs`` carries the driver's own edge, swing and C_comp with the tap off (FFE
code 0). The library ``views/larix_tx_x86_64.so`` adds only what the buffer lacks, the FFE tap
of each code with its real timing and weight. Its filter at code k maps the launched code-0
response onto the code-k one at the same corner,

   g_k(t) = m_k · δ(t − τ_m) + c_k · δ(t − τ_t)

so both weights are ratios to the code-0 swing that the buffer already gives, and the swing is
never applied twice. At code 0 the filter is exactly δ(t), and the AMI model is then the IBIS
buffer alone. In the plan the main leg carries I − Ip and the tap Ip, which would give
m = 1 − Ip/I and c = −Ip/I: a transition keeps its full swing and a steady bit falls to
1 − 2·Ip/I of it. The transistors do not follow that exactly, so the library carries the
fitted weights and times.

Fit
~~~

``python3 -m larix.ami fit --run DIR --workers 2`` works corner by corner at tt, ss and ff. It
runs the calibration (``larix.calibration.calibrate``), then the eight pulse runs of
``larix.model.run_pulses`` with the code found, the feedback register defaults and the driver
wire loads doubled. Each code's launched single-bit response is placed on times from the bit
clock, so that all codes share one origin, and the four numbers of g_k are fitted by least
squares over its 14 UI. The weights enter linearly and are solved for each pair of delays,
while the delays are found on a 0.25 ps grid and then refined. τ_m is held at or after the
code-0 edge so that the filter is causal, and in every fit it lies within 0.2 ps of that edge.
The command writes the generated header ``views/ami/larix_tx_taps.h`` and a record of every fit
in ``views/ami/larix_tx_fit.toml`` (with its digest, which the header repeats), builds the
library and checks the eye below. With ``--reuse`` it fits the pulse runs that an earlier call
left in ``DIR`` without running ngspice again.

The table comes from ``python3 -m larix.ami fit --run RUN --workers 6`` on the cells
of commit b80cbe7 with FFE code 5 as the default, the 51 Ω termination target and the clock at
81 ps, with termination codes 25, 41 and 9 at tt, ss and ff. Tap times are from the code-0
edge, and one UI is 62.5 ps. The residual is the rms of what the fit leaves over the 14 UI.

.. list-table::
   :header-rows: 2

   * - FFE
     - tt
     -
     -
     -
     - ss
     -
     -
     -
     - ff
     -
     -
     -
   * - code
     - m
     - c
     - τ_t (ps)
     - res. (mV)
     - m
     - c
     - τ_t (ps)
     - res. (mV)
     - m
     - c
     - τ_t (ps)
     - res. (mV)

   * - 1
     - 0.959
     - −0.039
     - 58.0
     - 0.64
     - 0.969
     - −0.046
     - 58.7
     - 0.42
     - 0.963
     - −0.041
     - 56.4
     - 0.66
   * - 2
     - 0.918
     - −0.077
     - 57.8
     - 0.99
     - 0.937
     - −0.087
     - 58.8
     - 0.61
     - 0.925
     - −0.080
     - 56.3
     - 1.08
   * - 3
     - 0.878
     - −0.113
     - 57.9
     - 1.25
     - 0.904
     - −0.125
     - 59.1
     - 0.73
     - 0.888
     - −0.118
     - 56.4
     - 1.43
   * - 4
     - 0.839
     - −0.148
     - 58.0
     - 1.44
     - 0.870
     - −0.160
     - 59.3
     - 0.80
     - 0.850
     - −0.155
     - 56.5
     - 1.75
   * - 5
     - 0.800
     - −0.182
     - 58.1
     - 1.60
     - 0.835
     - −0.192
     - 59.6
     - 0.88
     - 0.813
     - −0.192
     - 56.6
     - 1.99
   * - 6
     - 0.761
     - −0.215
     - 58.2
     - 1.70
     - 0.800
     - −0.221
     - 59.8
     - 0.95
     - 0.776
     - −0.228
     - 56.7
     - 2.21
   * - 7
     - 0.723
     - −0.246
     - 58.3
     - 1.80
     - 0.765
     - −0.248
     - 60.0
     - 1.03
     - 0.739
     - −0.264
     - 56.9
     - 2.38

The tap reaches the pads 2.5 to 6.2 ps before one UI at every corner, and on the first output
stack a tap held at one UI cost about 2 % of eye width (table below). The steps are now close to
equal at every corner. Code 1 takes 7.7 % off the steady level at ss (m + c = 0.923) against
8.1 % at tt, and a transition at code 7 is 1.4 % larger than at code 0 at ss (m − c = 1.014),
3.0 % smaller at tt and 0.3 % larger at ff. On the first output stack the same figures at ss
were 13 % and 23 %, because a unit carried more on the higher tail.

Corners
~~~~~~~

The spread over the corners was too large for one filter on the first output stack (commit
be562c3). The code-3 weights moved by 0.071 (main) and 0.109 (tap) from corner to corner, and
one filter fitted over all three corners left up to 10.3 mV rms at ss. The library therefore
carries each corner's own fit and takes the corner as a parameter of Format Corner, so that a
tool picks it with the IBIS corner:
typical is tt, minimum (slow) is ss and maximum (fast) is ff. The IBIS file must use the same
mapping for its own typ, min and max columns.

Parameters
~~~~~~~~~~

``views/larix_tx.ami`` has root ``larix_tx``, AMI_Version 7.1, Init_Returns_Impulse and
GetWave_Exists both True, and Ignore_Bits 2, because the filter starts from a zero history. It
declares the modulation as IBIS 7 does. ``Modulation`` is In, NRZ or PAM4, and ``PAM4_Mapping``
is ``"0132"``, the Gray code of "Symbols". The three PAM4 thresholds are Info and lie halfway
between the stimulus levels (−1/3, 0 and 1/3 in the stimulus's own units), because a receiver
model brings its own thresholds at the far end.

================== ===== ======= =================== ==========================================
Parameter          Usage Type    Format              Meaning
================== ===== ======= =================== ==========================================
``mode``           In    String  List nrz, pam4      the ``MODE`` register, default nrz. It must
                                                     agree with ``Modulation``.
``ffe_code``       In    Integer Range 5, 0 to 7     NRZ FFE code, default the code kept in
                                                     ``larix/ffe_code.toml``
``pam4_ffe_code``  In    Integer Range 6, 0 to 7     PAM4 FFE code, default the code kept in
                                                     ``larix/pam4_ffe_code.toml``
``trim_code``      In    Integer Range 15, 0 to 31   LSB trim code in PAM4, default the reset
                                                     code, which the training finds at every
                                                     locked corner
``corner``         In    String  Corner tt, ss, ff   which corner's fit to apply, by IBIS corner
================== ===== ======= =================== ==========================================

A tool passes them as ``(larix_tx (ffe_code 5) (corner "ss"))`` in NRZ, or as
``(larix_tx (mode "pam4") (pam4_ffe_code 5) (trim_code 15) (corner "ss") (Modulation "PAM4"))``
in PAM4. Any of them may be left out, and the mode then follows ``Modulation`` where it is given.
AMI_Init returns 0 and says why in its message for a wrong root, an unknown parameter, a code
outside its range or not an integer, a corner other than tt, ss or ff, a mode that disagrees
with ``Modulation``, a parameter given twice, a malformed string, a bit time more than 1 % from
62.5 ps, or a sample interval outside 1/4096 UI to one UI. NRZ ignores the PAM4 codes.

Library
~~~~~~~

``views/ami/larix_tx_ami.cpp`` is C++17 and includes the generated header. ``make ami`` builds
it with g++ (``-O2 -fPIC -shared``) into ``views/larix_tx_x86_64.so``, which is not committed.
AMI_Init resamples the filter to the tool's sample interval by splitting each impulse between
its two neighbouring samples, which keeps both the sum of the weights and their first moment,
so each impulse keeps its weight and its time at any sample interval. It then filters every
row of the impulse matrix in place, the victim's and each aggressor's. AMI_GetWave applies the
same filter and keeps the last samples across calls, so a wave cut into any chunks comes out
as Init's filter would give it.

Loading the model
~~~~~~~~~~~~~~~~~

A board team builds the library with ``make ami`` and points its tool at ``views/larix.ibs``,
which names ``larix_tx_x86_64.so`` and ``larix_tx.ami`` beside it. In Python,
``larix.ami.initialize`` loads it through pyibis-ami:

.. code-block:: python

   from larix import ami

   model, filtered = ami.initialize(impulse, sample_interval, code=3, corner="ss")

It reads ``views/larix_tx.ami`` with ``AMIParamConfigurator``, sets the IBIS corner, and calls
AMI_Init through ``AMIModel``. Note that pyibis-ami drops the value that AMI_Init returns, so a
refused model would go on with the impulse untouched. ``initialize`` keeps the return value and
raises ``ValueError`` with the library's message instead.

AMI eye
~~~~~~~

``larix.ami.ami_eye`` builds the far-end eye of the lane's own PRBS7 bits
(``larix.model.lane_bits()``) from the IBIS buffer's far-end differential step through the
channel and the step's steady low level. The step's derivative is the channel impulse that
AMI_Init filters, on the model's own grid of 256 samples a UI. The filtered single-bit
response is superposed over the bits with the mid level of the step, which the FFE does not
move, and ``larix.measure.eye`` measures the 127 bits after the 24-bit lead-in, centred as
``larix.model.prbs_eye`` centres the model eye. The step must run until it has settled, because
the mid level is taken from its last sample.

The fit checks the path with a stand-in for the IBIS buffer's step: the code-0 transistor
pulse through the channel fit (``larix.model.far_end``, 512 UI) summed into a step. The AMI eye
of that step at the default code 5 is compared with the model eye of the code-5 pulse itself,
jitter and noise off. Both come from the same ``fit`` run as the table above. The other rows show what the model would miss with one filter for every
corner, with the fitted weights but the tap at exactly one UI, or with the planned weights
(1 − Ip/I, −Ip/I at one UI).

============================== ======================= ======================= =======================
Code 5                         tt                      ss                      ff
============================== ======================= ======================= =======================
Model eye, code-5 pulse        163.6 mV, 0.935 UI      153.0 mV, 0.938 UI      162.9 mV, 0.930 UI
AMI eye, stand-in step         165.6 mV, 0.943 UI      153.7 mV, 0.936 UI      165.2 mV, 0.943 UI
Error, height and width        1.2 %, 0.9 %            0.5 %, 0.2 %            1.4 %, 1.4 %
One filter for all corners     2.8 %, 1.0 %            2.6 %, 0.1 %            2.4 %, 1.5 %
Tap at exactly one UI          2.8 %, 0.7 %            1.4 %, 0.9 %            3.5 %, 1.2 %
Planned weights                6.1 %, 0.8 %            0.2 %, 0.7 %            5.8 %, 1.4 %
============================== ======================= ======================= =======================

At code 0 the AMI eye is the model eye, which ``tests/test_ami.py`` checks on an ideal pulse.
The lane bench compares the AMI eye with the transistor lane at every locked corner. It puts
the IBIS buffer of the corner's column into the channel (``larix.ibis.channel_step``), passes
the derivative of its far-end step through AMI_Init at the lane's FFE code and corner, and
measures the eye of the lane's own PRBS7 bits with the same code as the transistor eye. It
prints ``ami_height_mv``, ``ami_width_ui`` and the two errors that the rows
``ami_height_agreement`` and ``ami_width_agreement`` judge at ss. One ``signoff sim`` of the
lane at ss (on commit 5e93ab3) gave 179.0 mVppd and 0.928 UI against the transistor's 164.0
mVppd and 0.891 UI, errors of 9.1 % and 4.2 %. With the 53.6 Ω termination target and the views
made again, ``signoff sim signoff/larix.toml lane --corner ss`` on commit 1ee9e2d gave 182.7
mVppd and 0.928 UI against the transistor's 168.2 mVppd and 0.890 UI, errors of 8.6 % and
4.2 %. On the boosted stack, with the 51 Ω target, FFE code 5 and both views made again, the
release run of the README gives 154.5 mVppd and 0.918 UI at ss against the transistor's 149.0
mVppd and 0.918 UI, errors of 3.7 % and 0.1 %.

PAM4 in the AMI model
~~~~~~~~~~~~~~~~~~~~~

In PAM4 a tool forms its stimulus with the levels −0.5, −1/6, 1/6 and 0.5 for symbols 0 to 3,
and the same IBIS buffer stands for the driver with its NRZ code-0 edge and swing. The library
adds two things on top of it.

* **The PAM4 tap.** Its filter at PAM4 FFE code k has the form of g_k above and maps the NRZ
  code-0 response onto the response of both segments in PAM4 drive at code k and the default
  trim code. Code 0 is fitted too, because the outer step of the PAM4 drive is not exactly the
  NRZ one. At ss it is 5 % larger.
* **The level placement.** AMI_GetWave first moves each stimulus sample to the level at which
  the transistor driver holds that symbol at the trim code, on straight lines between the four
  symbols' points, and then filters it. The levels are the held states of the pam4 bench (see
  "PAM4 bench") at every fourth trim code and the last, straight between, and their odd part,
  as in the level tables. They are kept in units of the outer span at the default trim code, so
  at code 15 the outer levels stay at ±0.5 and only the inner ones move, and another trim code
  also scales the outer span.

AMI_Init can only filter, so in PAM4 it applies the tap scaled by the outer span of the trim
code, and a statistical PAM4 eye in a tool sees the inner levels at exact thirds. The
time-domain eye through AMI_GetWave has the placed levels.

``python3 benches/pam4_lane.py ami-fit --run DIR --workers 2`` makes the fit corner by corner at
tt, ss and ff. It calibrates, runs the held states at the trim codes of the level tables, the
eight pulse runs of both segments in PAM4 drive (``larix.model.run_pulses`` in pam4 mode) and
the NRZ code-0 run, and fits each code with ``larix.ami.fit_code``. It writes the generated
header ``views/ami/larix_tx_pam4.h`` and the record ``views/ami/larix_tx_pam4_fit.toml`` with
the held levels in volts, and builds the library. The table comes from
``python3 benches/pam4_lane.py ami-fit --run RUN --workers 2`` on the cells
of commit 3958a49, with termination codes 25, 41 and 9.

================================== ======================= ======================= =======================
PAM4 fit                           tt                      ss                      ff
================================== ======================= ======================= =======================
Code 0, m and c                    1.001, +0.010           1.053, +0.027           1.000, +0.002
Code 5, m and c                    0.818, −0.187           0.866, −0.190           0.814, −0.192
Code 5, τ_m and τ_t (ps)           3.2, 58.5               1.9, 59.2               2.6, 57.3
Code 5, residual (mV rms)          1.69                    1.93                    2.04
Inner levels at trim 15            ±0.1658                 ±0.1640                 ±0.1661
RLM of the held levels, trim 15    0.995                   0.984                   0.997
================================== ======================= ======================= =======================

``larix.ami.pam4_ami_eye`` forms the far-end PAM4 eye of given symbols. It differentiates the
IBIS buffer's far-end step into the channel impulse, loads the library through pyibis-ami in
PAM4, hands AMI_GetWave the stimulus of the symbols in blocks of 64, convolves what comes back
with the impulse, adds the step's mid level, and then searches the sampling phase and latency
and measures the three eyes with ``larix.pam4`` as the pam4 bench does. The pam4 bench runs it
at every locked corner on its own 127 symbols, trained trim code and PAM4 FFE code, and prints
``ami_height_mv``, ``ami_width_ui``, ``ami_rlm`` and the two errors that the rows
``pam4_ami_height_agreement`` and ``pam4_ami_width_agreement`` judge at ss. On the tree of commit
b1b7371, ``signoff sim signoff/larix.toml pam4 --corner ss`` gave an AMI eye of 39.9 mV by
0.472 UI against the transistor's 36.0 mV by 0.478 UI, errors of 11.0 % and 1.3 %. With the IBIS
view written again from its new sweeps, the release run of the README gave 40.7 mV by 0.473 UI,
errors of 13.3 % and 1.0 %, and 7.3 % and 11.1 % in height at tt and ff. The AMI eye is
taller because its far-end RLM is 0.984, the RLM of the held levels, where the transistor's is
0.962. The transistor's far-end levels (−83.2, −26.3, 31.9 and 86.3 mV) are about 2 mV high
on average and the inner ones more, an even part that the held levels do not show and the odd
placement leaves out.

IBIS view
---------

``views/larix.ibs`` describes the pad for board and package teams. It carries one component,
``larix_tx``, whose pins ``padp`` and ``padn`` form a differential pair on one model,
``larix_tx``. The tables come from the transistor driver (``larix_driver``, see "Driver decks") in ngspice at tt, ss and
ff, which fill the typ, min and max columns. Every run uses the driver wire loads doubled, the
termination code that calibration finds at its corner, the FFE tap off (code 0) and both
feedback codes at their register defaults (4). The file is made by ::

   python3 -m larix.ibis write --run RUN --workers 2

and its first lines give that command, the corners, the codes, "schematic, driver wire loads
x2" and a sha256 of ``cells/*.sp``, ``tx/*.sp`` and ``channel/*.sp``.
``tests/test_ibis.py`` compares that digest with the sources, so a cell that changes after
the file was made fails the tests until the file is made again.

============================== ========================================================================
Keyword                        What it holds
============================== ========================================================================
``[IBIS Ver]``                 7.1, whose reserved parameters the AMI file uses for its
                               modulation, and which pyibis-ami reads
``[Component]``                ``padp`` (signal ``txp``) and ``padn`` (``txn``) on model ``larix_tx``,
                               ``vdd`` as POWER and ``vss`` as GND
``[Diff Pin]``                 ``padp`` with ``padn`` as its inverting pin
``[Package]``                  zero, because the package trace belongs to the channel model
``[Voltage Range]``            0.7, 0.665 and 0.735 V
``[Temperature Range]``        25, 105 and −40 °C
``C_comp``                     die capacitance at the pad, the 200 fF pad included
``[Pulldown]``, ``[Pullup]``   the whole pad in each state, 61 points from −0.735 to 1.47 V
``[Ramp]``                     20 to 80 % of the rising edge into 50 Ω to ground and of the falling
                               edge into 50 Ω to Vcc
``[Rising Waveform]``,         both edges into 50 Ω to ground and into 50 Ω to Vcc, 300 ps in 2 ps
``[Falling Waveform]``         steps
``[Algorithmic Model]``        ``Executable Linux_gcc_64 larix_tx_x86_64.so larix_tx.ami``
============================== ========================================================================

How the tables are meant
~~~~~~~~~~~~~~~~~~~~~~~~

The driver has no pull-up device of its own. The released pad is pulled up by its 50 Ω
termination, and the pulled pad carries that termination and the output current. The tables
therefore hold the whole pad in each state: ``[Pullup]`` is the current into the pin with the
driver released (voltage column Vcc − Vpad) and ``[Pulldown]`` the current with the driver
pulling. A simulator switches between them with its Ku and Kd factors, so each steady state
gets the termination once. There are no clamp tables, because the termination and the
junctions are already in both, and a clamp table would count them twice. Note that at ss the
released pad still takes 0.59 mA at Vcc, because the output stage does not switch fully there.

Below ground the output stage conducts backwards and pulls the other pad down with it, and
above Vcc the junctions of the termination switches conduct. These parts of the tables matter
only for reflections well outside the pad's working range.

Each V-I table is a DC sweep of one pad in 5 mV steps with the driver held and the clocks
standing still. 50 µA into one output of each holding latch keeps the operating point in a data
state. The other pad holds the opposite state behind 50 Ω on the voltage of the fixture that
both pads would share at that point, v(pad) + 50 Ω × the pad's current, kept between 0 V and
Vcc, so the tables give the driver's own levels in any load of 50 Ω from each pad to one node,
such as the V-t fixtures or 100 Ω across the pads. A frozen clock is not quite the running
lane, because the retiming latch that is transparent then holds whatever bit its ``mux4``
landed on, and the main mux leaks a little of its unselected input. The generator therefore
also holds both states for 10 ns with the clocks running, both pads in 50 Ω to 0.75·Vcc, which
pulls ``padp`` and releases ``padn``, and moves each table onto that hold, the difference
scaled with the driver's tail current at each pad voltage. The move is about 2 µA at tt, 25 to
31 µA at ss and under 0.1 µA at ff. The file is written only when every V-t table starts and
ends within 5 mV of the V-I crossing of its fixture, which checks the tables against clocked
levels that the hold did not set. A transient sweep of the pad with the clocks running would be
the direct way, but the pad current settles with a time constant of about 1.5 ns after every
move of the pad, so neither steps nor ramps gave clean tables (see "IBIS view" in the design
notes).

The waveforms are ``padp`` with both pads in the same fixture, through 16 zeros, 16 ones and
16 zeros. Time zero of each table lies 20 ps before the earliest 10 % crossing of either edge
in either fixture, and the falling tables start exactly 16 UI after the rising ones, so a
rising ``padp`` and a falling ``padn`` line up as they do on silicon. The pads carry some
8 GHz clock ripple, which stays in the tables.

C_comp comes from an AC run from 1 to 8 GHz with the clocks standing still and the operating
point held in a data state by 50 µA into one output of each latch. The far-end 100 Ω holds
the pads at their lane levels and is taken out of the 2 × 2 admittance afterwards. C_comp is
the mean of the pulled and the released pad. Its min column is the ss corner, so, unlike the
usual convention, it holds the largest value.

Loading the file
~~~~~~~~~~~~~~~~

A board team keeps ``larix.ibs``, ``larix_tx_x86_64.so`` and ``larix_tx.ami`` in one folder
and selects component ``larix_tx``, pin ``padp`` and model ``larix_tx``. The simulator drives
``padn`` as the inverting pin, puts the package and board channel after both pads, and hands
the impulse response to the AMI library. From Python:

.. code-block:: python

   from pyibisami.ibis.file import IBISModel

   ibs = IBISModel("views/larix.ibs")
   ibs.model.ccomp        # C_comp, typ, min and max
   ibs.dll_path           # views/larix_tx_x86_64.so
   ibs.ami_path           # views/larix_tx.ami

pyibis-ami 10.1.0 reads the file without a warning. It rejects ``Linux_gcc_x86_64`` as a
platform, because it takes the last field as the word size, so the file names
``Linux_gcc_64``.

The buffer in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~

``larix.ibis.channel_step(path, column, setup, folder)`` reads the file and builds the IBIS
buffer of one column in ngspice. Each pad is a B source,
I = Ku(t)·Ipu(Vcc − V) + Kd(t)·Ipd(V), with the V-I tables as ``pwl()`` of the pad voltage,
beside C_comp. Ku and Kd of each edge come from its two waveforms by the two-equation method,
with the current into C_comp taken out of the fixture current first. ``padp`` follows the
rising edge and ``padn`` the falling one into ``package_trace``, the far pads of 200 fF ×
``cfac`` and ``receiver_input``, that is the lane's channel without its near pads, which
C_comp carries. It returns the far-end differential step from the start of the edge tables,
and the far-end level before it. Note that ``pwl()`` in a B source extends its end segments
beyond the table.

``python3 -m larix.ibis check --run DIR --workers 2`` puts the buffer of each column into
both fixtures and compares it with its own V-t tables, and runs the channel step.

Results
~~~~~~~

The figures below come from ``python3 -m larix.ibis write --run RUN
--workers 3`` on the cells of commit 3958a49, which are the cells released, and which prints
them. Levels and swing into 100 Ω are where the two V-I tables meet a 100 Ω load across the
pads.

=========================================================== ============ ============ ============
Figure                                                      typ (tt)     min (ss)     max (ff)
=========================================================== ============ ============ ============
Termination code                                            25           41           9
C_comp (fF)                                                 326.4        **350.9**    318.5
C of the pulled and the released pad (fF)                   334.0, 318.7 367.7, 334.0 325.2, 311.9
High and low pad into 100 Ω across (V)                      0.605, 0.421 0.563, 0.400 0.640, 0.452
Launched swing into 100 Ω (mVppd)                           369          325          376
Rising edge into 50 Ω to ground, 20–80 % (ps)               16.84        17.15        **17.39**
Falling edge into 50 Ω to Vcc, 20–80 % (ps)                 13.46        15.43        **14.39**
V-t start and end levels against V-I crossings, worst (mV)  1.05         3.15         0.39
=========================================================== ============ ============ ============

Three figures of this file miss what the project holds it to, and each stands on the pending
list with its test kept as a strict xfail, and with a paragraph in the file's notes that tells
board teams what to do about it. C_comp at ss is 350.9 fF against the 330 fF budget. Of it the
pad takes 220.0 fF, the 800- and 400-fin CG pairs 40.1 and 21.2 fF, the 480- and 160-fin tap
pairs 16.4 and 5.5 fF, the termination's off segments 27.9 fF and the wire loads 19.8 fF (AC
probe decks at ss on the same cells), so the devices take 130.9 fF of the 110 fF
that the budget leaves beside the pad. The max column's edges are slower than typ's, which the
circuit does (see "Max edges slower than typ" in the design notes), and typ does not lie
between min and max in every row of the V-I tables (below).

The earlier file, made on commit 1ee9e2d with the 53.6 Ω target (codes 20, 35 and 5), gave a
C_comp of 318.3, 326.1 and 311.8 fF and V-t levels within 3.97 mV of its V-I crossings.

The rows below come from ``python3 -m larix.ibis check --run RUN --workers 2``
on an earlier file, made with the 50 Ω target (codes 27, 43 and 11) before the output stack
of two segments. ``check`` has not been run on the present file.

=========================================================== ============ ============ ============
Figure, earlier file with the 50 Ω target                   typ (tt)     min (ss)     max (ff)
=========================================================== ============ ============ ============
Buffer against its own V-t tables, worst rms (mV)           0.33         0.24         0.54
Buffer against its own V-t tables, worst point (mV)         2.79         1.69         5.07
Buffer's steady levels against V-I crossings, worst (mV)    0.50         4.79         0.57
Far-end step through the channel, swing (mVppd)             399          324          402
Far-end step through the channel, 20–80 % (ps)              93.3         94.1         92.7
=========================================================== ============ ============ ============

The far-end step runs 4 ns after the edge, so its swing stops short of the channel's slow tail.
The lane bench compares the eye that the buffer's step gives through the AMI filter with the
transistor lane (see "AMI eye"). The worst point of the buffer against its own tables lies on the steepest part
of the fastest edge (the falling edge into Vcc at ff), where the 2 ps table steps are coarse.

``tests/test_ibis.py`` holds the file to pyibis-ami's parser, to the sources' digest and to its
own physics: monotonic V-I tables, C_comp above the pad and under the 330 fF budget at ss,
the min column slowest and the max column fastest in both ramps, and every V-t table within
5 mV of its V-I crossings. A test that typ lies between min and max in the V-I tables stands as
a listed miss. Calibration trims the termination to the same target at every corner, so the
columns differ in the switched current of the driver, which is ordered by corner (at 0.5 V
min 6.44, typ 7.34 and max 7.47 mA), and in the Vcc that the released pad's termination pulls
up to, which moves a row the other way (the released pad takes −2.80, −3.92 and −4.63 mA). So
typ lies outside min and max at 0.22, 0.33, 1.10, 1.25 and −0.735 V in ``[Pulldown]`` and from
1.36 V up in ``[Pullup]``. The levels and the swing into 100 Ω are ordered, and the file's
notes tell board teams to compare columns by those.

Calibration hardware
--------------------

The replica and the StrongARM comparator tell the calibration loop whether the termination
sits above or below its target of 51.0 Ω a side (``TERMINATION_TARGET_OHM`` in
``larix/calibration.py``). Both are idle in mission mode, because the bench (and later the
sequencer) only sources ``iref`` and clocks the comparator during calibration.

``replica`` is one ``term`` side scaled 1:4. Every resistor is four times its ``term`` value
and every PMOS switch has a quarter of the fins, so at the same drop the replica is exactly four
pad sides in series resistance, and it follows process, temperature and ``rfac`` as ``term``
does. Its code pins are active low, like ``term``'s. A sink mirrored from ``iref`` pulls 1 mA
through it.

The reference is not on the die. The bench places a 204 Ω precision resistor (four times
the target, which does not move with ``rfac``) from ``vdd`` to a 200 fF pad, and a copy of the
sink, matched to the replica's and gated from the same ``iref`` net, pulls 1 mA through it. At
the trip point both sides drop about 204 mV, so the comparator's inputs sit at ``vdd`` − 0.204 V
(0.461 V at ss, 0.531 V at ff).

============= ============================================ =====================================
Cell          Ports                                        Note
============= ============================================ =====================================
``replica``   ``vrep c0 c1 c2 c3 c4 c5 iref vdd vss``      ``iref`` is the mirror's diode node;
                                                           100 µA in, 1 mA in the sink
``strongarm`` ``inp inn clk outp outn vdd vss``            ``inp`` on the reference pad,
                                                           ``inn`` on ``vrep``
============= ============================================ =====================================

Termination target
~~~~~~~~~~~~~~~~~~

The replica copies the termination alone, but the pad does not see it alone. Each pad also sees
the stack beside it: the pulled pad the CS-CG side that drives it, and the released pad the
``ffe_leg`` device that the tap turns on there. With the boosted stack the pulled side's stack is
1.61 kΩ at ss at the design current, the two data states lie within about 2.5 Ω of each other,
and the target goes back toward the middle of the 45 to 55 Ω window. It is 51.0 Ω
(``TERMINATION_TARGET_OHM``, a 204 Ω reference).

We found the margin the window must keep from the mismatch bench and the code step. The
comparator's 3σ offset moves the calibrated resistance by ``cal_shift_pct`` (3.3 to 3.4 % in the
release run of the README), and the search ends within half a step of the trip (about 0.5 %), so
each pad must stay about 3.9 % of 50 Ω, 1.95 Ω, inside the window: 46.95 Ω or more and 53.05 Ω or
less. With 51.0 Ω the pads sit 0.3 to 2.8 Ω under the target, so the lowest and highest pads of
the three corners lie in the middle of that range.

The table comes from ``python3 benches/bench.py blocks --corner NAME --workers 3`` on commit
b80cbe7, with the driver wire loads doubled and FFE code 5. Rout is the lowest and highest of
both pads in both data states.

====== ========== ================ ================= ===============================
Corner Term code  Rout lowest (Ω)  Rout highest (Ω)  Return loss to 8 GHz, worst (dB)
====== ========== ================ ================= ===============================
tt     25         49.76            50.77             8.66
ss     41         48.62            50.40             8.43
ff     9          48.17            50.71             8.81
====== ========== ================ ================= ===============================

The lowest pad keeps 3.17 Ω (ff) above 45 Ω and the highest 4.23 Ω (tt) under 55 Ω, both more
than the 1.95 Ω the comparator and the code step take. At ff the code lies nine codes from the
end of the range, which keeps DR4's four spare codes. The earlier targets of 50 Ω and 53.6 Ω,
and the scan behind the second, are in the design notes ("Output resistance with the full
current at ss").

Mirrors
~~~~~~~

The sink and its reference copy must match to 3 % at 3σ. With 30 mV/√nfin a single 600-fin
device needs gm/Id ≤ 5 for that, which is 12.6 mA at tt, and at ss the gate could not reach
it under 0.665 V. Each mirror device is therefore a stack of twelve 600-fin ``nmos_lvt``
devices on one gate, which behaves as one long device with twelve times the area. The diode
is the same stack with 60 fins a device, fed 100 µA from ``iref``. At 1 mA the stack runs at
gm/Id of about 6.9 at tt, 5.5 at ss and 8.6 at ff, and its gate sits at 0.48 V at tt and
0.52 V at ss. The diode's own mismatch moves both copies together and cancels at the trip.
``iref`` carries 1 pF of decoupling because the sink's drain steps with every code.

Comparator
~~~~~~~~~~

``strongarm`` evaluates while ``clk`` is high and precharges while it is low. A NAND SR latch
holds the decision through the precharge half, and an inverter on each side drives the
synchroniser's flop. ``outp`` high means that the reference drop is the smaller one, so the
replica is still above the target and the loop must raise the code. We run it at 250 MHz,
and the code changes at the falling edge, half a period before the next decision.

=============================== ======= ================================================
Devices                         Fins    Why
=============================== ======= ================================================
tail (``clk``)                  96      a switch, under 50 mV while the pair integrates
input pair                      400     3σ offset 6.4 mV, 3.0 % of the 214 mV drop
latch NMOS                      256     3σ moves the trip 1.8 mV a device
latch PMOS                      32      0.3 mV at the input for 3σ
precharge of x, y / of p, q     16 / 32
SR latch NAND, PMOS / NMOS      4 / 8
output inverters                4
=============================== ======= ================================================

Kickback from the input pair depends on what each input sees, so the replica's output carries
200 fF (× ``cfac``) to match the reference pad. ``benches/cells/strongarm_tb.sp`` measures the
offset with a 0.25 mV ramp and moves one device at a time by 3σ. At tt the latch NMOS pair adds
2.5 mV and the latch PMOS and precharge pairs 0.3 mV each, so the latch adds about 0.5 mV to
the pair's 6.4 mV.

Replica table
~~~~~~~~~~~~~

``larix.calibration.replica_table`` runs two decks at a corner. A DC sweep of the register
value, each code pin driven through 1 kΩ, gives ``difference_v`` (the reference drop minus the
replica drop, the comparator's input) and the replica's resistance divided by four
(``resistance_ohm``, one pad side at the replica's own drop, about 214 mV near the trip). A
transient then steps the code once a 250 MHz clock and reads ``outp`` and ``outn`` at 95 % of
each period, which gives ``up``. It steps only through a window around the code where the DC
difference turns positive: every code whose difference lies within ±12 mV, the first code
beyond on each side and two more, 18 or 19 codes at tt. The comparator's trip lies within
2 mV of zero and its 3σ mismatch moves it by 6 to 7 mV, so 12 mV covers more than 4σ. Outside
the window ``up`` is the sign of the DC difference, and the table fails when a window end that
borders those codes disagrees with it. A difference that never changes sign runs all 64 codes.
The window cut the ngspice time of the mismatch bench at tt from 789 to 340 CPU seconds with
every decision the same (``signoff sim signoff/larix.toml mismatch --corner tt`` on commit
0d1975f and on the tree of commit f4a65cc). A table whose input does not rise with the code, whose resistance does not fall, or
whose decisions are not up at low codes and down above one code raises an error.
``benches/cells/replica_tb.sp`` holds the replica against a ``term`` side at the same 200 mV
drop. At tt, ss and ff the two agree within 0.023 % at every code, so ``resistance_ohm`` is the
termination's own large-signal resistance at that drop. Note that it is not the small-signal
output resistance at the pad, which also holds the driver's drain conductance.

Mismatch bench
~~~~~~~~~~~~~~

``benches/mismatch.py`` first makes the table without mismatch and runs the calibration search
(``larix.rtl.calibrate`` from code 32) on it. It then repeats both for 30 fixed seeds. A seed
writes ``delvtrand`` on every device of ``replica`` and ``strongarm`` and on the bench's copy of
the sink, drawn from a normal distribution with σ = 30 mV/√nfin. In BSIM-CMG ``delvtrand`` is
an instance parameter in volts, and a positive value lowers the threshold's magnitude by exactly
that amount in NMOS and PMOS (checked by a one-device run in ``tests/test_calibration.py``).

============================ =================================================================
Figure                       Meaning
============================ =================================================================
``cal_shift_pct``            3 × rms over the seeds of the termination's shift, the no-mismatch
                             resistance at the seed's code against that at the nominal code,
                             so the code step is included
``seeds``                    seeds run (30)
``mirror_error_pct``         3 × rms of the sink-to-reference current ratio against the
                             no-mismatch ratio, at the seed's code
``offset_3sigma_mv``         3 × rms of the comparator's offset, read halfway between the two
                             codes where its decision flips (within about ±1 mV)
``cal_code``,                 the nominal calibrated code and its resistance a side
``cal_resistance_ohm``
``untrimmed_resistance_ohm`` resistance a side at the reset code 32
============================ =================================================================

The 3σ figures are taken about the no-mismatch value, so a common shift counts as well as the
spread.

The same 30 seeds then draw ``delvtrand`` for every device of ``cscg`` and ``bias`` (a draw of
its own for each seed, apart from the calibration's) into a static deck of the output cell: the
bias cell, ``cscg``, ``tap_dac``, ``lsb_trim`` at its reset code, both ``ffe_leg``, both
``term`` at the calibrated code and the far-end 100 Ω, with the CS and tap gates held by
sources at the gm3 and tap levels of the blocks bench, PAM4 FFE code 3 and ``mode`` high. Two
operating points give the pad difference with both segments driving one way (V_pp) and with
the LSB segment reversed (V_pm), so the LSB weight is w = 2·(V_pp − V_pm)/(V_pp + V_pm).

=============================== ==============================================================
Figure                          Meaning
=============================== ==============================================================
``loop_weight_error_pct``       3 × rms over the seeds of w against its no-mismatch value (row
                                ``loop_weight_offset``, 5 %)
``loop_weight_error_max_pct``,  the largest of those errors, the seeds, and w with no
``loop_seeds``,                 mismatch
``loop_weight_nominal``
``loop_outer_level_error_pct``  3 × rms of V_pp against its no-mismatch value, the outer
                                level's spread from the bias replica and the loops (row
                                ``pad_current_offset``, 15 %)
=============================== ==============================================================

Results
~~~~~~~

The table below comes from ``python3 benches/mismatch.py --corner NAME`` at each corner, the
locked three and the crossings named in ``larix.spice``, with a local stand-in for
``larix.rtl.calibrate`` that steps one code at a time from code 32 until the decision turns.
The real RTL search is not in these figures yet. The tt run was made before the retries of
the starting point were added, and ``signoff sim signoff/larix.toml mismatch --corner tt``
with the final code gave the same no-mismatch table to eight digits (that run was stopped
after its first two seeds). The calibrated resistance is large-signal at the 200 mV drop.
Every run in the table was made with the earlier 50 Ω target (a 200 Ω reference). With the
51 Ω target and the boosted stack the release run of the README gives a 3σ shift of 3.30 %,
3.30 % and 4.06 % at tt, ss and ff over 30 seeds each.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
   * - Calibrated code (from 32)
     - 27
     - 43
     - 11
     - 42
     - 11
     - 12
     - 41
   * - Calibrated resistance a side (Ω)
     - 49.46
     - 49.80
     - 49.53
     - 49.72
     - 49.66
     - 49.48
     - 49.56
   * - Resistance at code 32 (Ω)
     - 47.20
     - 54.70
     - 39.90
     - 54.26
     - 40.22
     - 40.87
     - 53.73
   * - Codes the seeds found
     - 25 to 30
     - 41 to 47
     - 9 to 14
     - 40 to 45
     - 9 to 14
     - 10 to 14
     - 39 to 44
   * - ``cal_shift_pct`` (limit 5)
     - 3.53
     - 3.84
     - 3.73
     - 3.72
     - 4.16
     - 3.16
     - 3.59
   * - Largest shift of one seed (%)
     - 2.79
     - 3.16
     - 3.32
     - 2.45
     - 3.24
     - 2.15
     - 2.53
   * - ``offset_3sigma_mv``
     - 6.92
     - 6.69
     - 6.61
     - 6.49
     - 7.74
     - 6.00
     - 6.73
   * - Offset without mismatch (mV)
     - 1.21
     - -0.01
     - 0.72
     - 0.29
     - 0.23
     - 1.01
     - 0.92
   * - ``mirror_error_pct``
     - 1.35
     - 1.10
     - 1.65
     - 1.39
     - 1.30
     - 1.10
     - 1.65
   * - Sink current (mA)
     - 1.003
     - 0.999
     - 1.006
     - 1.000
     - 1.003
     - 0.999
     - 1.006
