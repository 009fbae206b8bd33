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

Blocks bench
------------

Bench: ``python3 benches/bench.py blocks --corner tt --run build/blocks/NAME --workers 2``.
These runs were made before the replica, the calibration logic and the model were joined, so
the term code (25 at tt) came from a placeholder table of the ``term`` cell alone at 0.45 V
against 50 Ω, searched in Python, and the pulse runs from a placeholder that writes the
pattern of the model's runs with the bench's own deck.

**Operating point in one data state.** The Rout, return loss and feedback headroom come from
operating points of the whole transmitter with the clocks standing still. The first deck held
the lanes at all zeros and then all ones and set nodesets on the holding CML latches for each
state. Both decks landed on the same state (``padp`` at 0.568 V and ``padn`` at 0.404 V at
term code 32), because the operating point needs gmin stepping and that drops every nodeset,
and the mux4 outputs sat at ``vdd`` whatever the lanes held. Nodesets on the mux4 outputs
as well gave a singular-matrix warning in the nodeset pass, which voids the run. We now read
both sides of the one state that the operating point finds and take the other state from the
p/n mirror symmetry of the cells. This is stated beside the figures in the design
description, because a slip on one side alone would only be seen in one of the two states.

**De-emphasis read through the channel.** With the pulse runs written by the lane deck
(``larix.lane.lane_deck``), which loads the pads with the package channel, code 0 read
−2.60 dB and code 7 3.74 dB at tt. The near-end voltage creeps up for several bits after
each edge while the lossy trace charges, so a steady bit stands above a transition bit even
with the tap off. Into the pads and the 100 Ω alone the same codes read −0.33 and 5.44 dB.
The pulse runs that the bench measures must load the pads with the 100 Ω alone, which is
also what the model convolves with its channel fit.

**fb_shift current source in triode.** At every operating point the current source of
``fb_shift`` on the released side keeps 3.4 mV of source-drain voltage at tt, 11 mV at ss
and 1.5 mV at ff. The midpoint of the released side rises toward the CG gate bias less a threshold, and the
follower lifts it to about ``vdd``, so that side of ``fb_shift`` stops working as a level
shift after a long run. The figure stands as ``fb_shift_vds_low_v`` for the driver cells to
mend.

Model
-----

Runs: ``python3 -m larix.model choose`` and ``python3 -m larix.model agree``, at tt and ss.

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
