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
start the 8 GHz clock 90 ps after ``c0``, which puts the change in the middle of the low half.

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
when all three stop. The transient also starts from the DC run's own node values at code 0.

**Transient stopping on a clock edge.** With trapezoidal integration the latch nodes rang and
the run stopped with "timestep too small", and with gear at the default reltol it still
stopped on the clock edge of the code nearest the trip in about one seed of three, where the
latch starts almost balanced. The transient now runs gear with reltol 1e-4, and the later
attempts use step ceilings of 23 ps and 11 ps.

**Run time.** A seed costs about 15 s of CPU (one DC sweep of 64 codes and a 256 ns transient
of 69 devices), so the bench takes about 10 CPU minutes a corner with its 31 tables, more than
we aimed for. The twelve-high mirror stacks are about half the devices.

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
