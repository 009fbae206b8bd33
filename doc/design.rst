Larix design
============

Larix is the line-side NRZ transmitter lane of a retimer. It serialises a 32-bit word at
500 MHz to 16 Gb/s and drives an optical module's modulator-driver chip over a package trace.
It is a schematic design on the ASAP7 predictive FinFET models at 0.7 V ±5 % from -40 to
105 °C. This page holds the conventions that every cell shares, so that the blocks fit when
they are joined in ``tx/larix_tx.sp``.

Supplies and bias
-----------------

Every cell runs from one supply ``vdd`` (0.70 V at tt, 0.665 V at ss, 0.735 V at ff). In the
lane deck each block has its own ``vdd`` source, so energy can be given block by block.

The bench sources a 100 µA reference into ``iref`` of the ``bias`` cell. ``bias`` gives two
gate voltages:

============ ================================================================================
Net          Meaning
============ ================================================================================
``nbias``    gate of a diode-connected ``nmos_lvt`` carrying 10 µA a fin. An NMOS tail of N
             fins on ``nbias`` carries about N × 10 µA, less its drain-voltage error.
``pbias``    gate of a diode-connected ``pmos_lvt`` carrying 10 µA a fin, for PMOS sources.
============ ================================================================================

Tails sit at 0.10 to 0.15 V of drain voltage, well under the reference's own drain voltage,
and ASAP7 devices have a low output resistance (about 2 V of Early voltage), so each tail is
sized for its current at its real drain voltage rather than by the ratio alone.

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
the heavy side. ``nbias`` and ``pbias`` span the lane, so they carry the 3 fF class. Decks set
``.param wireload=1``, and the doubled-load run sets it to 2.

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
               ``vdd`` and ``vdd`` − 37.5 Ω × 9 mA.
============== ==================================================================================

Codes
-----

Every code is a register value, LSB first on its pins, at CMOS levels.

============ ====== ================ =============================================================
Code         Bits   Lane default     Meaning
============ ====== ================ =============================================================
``term``     6      19               termination conductance, 0.75 to 1.35 of nominal in steps
                                     of about 0.95 %. The pins are active low, because the
                                     segments switch with PMOS devices at ``vdd`` and ``term``
                                     has no ``vss``.
``ffe``      3      3                units of 0.32 mA steered from the main tail to the tap
``fb1``      3      4                tail of the first feedback cell, 43 µA a side a unit
``fb2``      3      4                tail of the second feedback cell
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

E and O change together, and must change in the middle of the low half of ``ck`` at the
inputs of the retiming latches. ``Er`` is transparent on the low half and ``Or`` on the high
half. The main mux passes ``Er`` while ``ck`` is high and ``Or`` while it is low, so the even
bit of each pair goes out first.

Model
-----

The statistical-eye model in ``larix/model.py`` estimates the far-end eye at a BER of 1e-12
and chooses the FFE code. It is built from transistor runs, one for each FFE code, at the
corner being judged, so the real timing and shape of the tap come through.

Each pulse run is the whole transmitter (``larix_tx`` with every block as transistors),
driven by the lane deck's own phase, clock, lane and code sources through their source
impedances, and loaded by the package channel and the receiver input exactly as in the lane.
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

The table comes from ``python3 -m larix.model choose --corner ss --run build/model/choose_ss3``
on the cells of this branch, with the termination at code 19 and both feedback codes at 4.

==== ==================== ====================
FFE  Width at 1e-12 (UI)  Height at 1e-12 (mV)
==== ==================== ====================
0    0.599                75.3
1    0.655                89.7
2    0.700                102.0
3    0.736                111.9
4    0.766                119.1
5    0.773                117.0
6    0.767                112.9
7    0.762                108.8
==== ==================== ====================

Code 5 is chosen at ss, with a model eye of 0.773 UI and 117 mV at 1e-12. The whole
evaluation took 811 CPU seconds, nearly all of it in the eight ngspice runs (about 100 CPU
seconds each while the machine was shared), and the channel fit about 9 CPU seconds. Codes 4
to 7 lie within 0.011 UI of each other, so the choice can move when the driver changes.

.. image:: plots/bathtub_ss.png

Agreement with the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m larix.model agree --corner C --run DIR --lane LANE`` runs the pulse at the lane's
codes and superposes the same PRBS7 bits that ``benches/bench.py lane`` sends, with jitter and
noise off. The lane bench's own analysis measures the transistor eye from ``LANE/lane.dat``, and
``larix.measure.eye`` measures both eyes over the same 127 bits after the 48-bit lead-in. An
agreement error is ``|model − transistor| / transistor × 100``.

====== ============================== ============================ ================
Corner Eye height, model / lane (mV)  Eye width, model / lane (UI) Error, h / w (%)
====== ============================== ============================ ================
tt     205.4 / 204.8                  0.899 / 0.905                0.3 / 0.7
ss     135.3 / 136.4                  0.899 / 0.886                0.8 / 1.4
====== ============================== ============================ ================

These come from ``python3 -m larix.model agree --corner tt --run build/model/agree2_tt --lane
build/model/lane_tt`` and the same at ss (``build/model/agree2_ss``), against ``python3 benches/bench.py lane --corner tt
--run build/model/lane_tt`` and its ss twin, at FFE code 3. The least-squares residual of the
pulse fit was 0.8 mV rms at tt and 2.5 mV rms at ss, where the driver is less linear. Within
the pulse run itself, the far end superposed through the fit differs from the transistor far
end by 0.4 mV rms at tt and 1.3 mV rms at ss. Waveforms built by superposition start from
the operating point and carry 512 UI of the far-end pulse, because the trace's series
resistance gives the channel a slow tail.

The lane ran at FFE code 3, its register default. Once the lane runs at the chosen code 5 the
comparison must be made again at that code.
