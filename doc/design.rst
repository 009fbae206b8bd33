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

Calibration hardware
--------------------

The replica and the StrongARM comparator tell the calibration loop whether the termination
sits above or below 50 Ω. Both are idle in mission mode, because the bench (and later the
sequencer) only sources ``iref`` and clocks the comparator during calibration.

``replica`` is one ``term`` side scaled 1:4. Every resistor is four times its ``term`` value
and every PMOS switch has a quarter of the fins, so at the same drop the replica is exactly four
pad sides in series resistance, and it follows process, temperature and ``rfac`` as ``term``
does. Its code pins are active low, like ``term``'s. A sink mirrored from ``iref`` pulls 1 mA
through it.

The reference is not on the die. The bench places a 200 Ω precision resistor (four times
50 Ω, which does not move with ``rfac``) from ``vdd`` to a 200 fF pad, and a copy of the sink,
matched to the replica's and gated from the same ``iref`` net, pulls 1 mA through it. At the
trip point both sides drop 200 mV, so the comparator's inputs sit at ``vdd`` − 0.2 V (0.465 V
at ss, 0.535 V at ff).

============ ============================================ =====================================
Cell         Ports                                        Note
============ ============================================ =====================================
``replica``  ``vrep c0 c1 c2 c3 c4 c5 iref vdd vss``      ``iref`` is the mirror's diode node;
                                                          100 µA in, 1 mA in the sink
``strongarm`` ``inp inn clk outp outn vdd vss``           ``inp`` on the reference pad,
                                                          ``inn`` on ``vrep``
============ ============================================ =====================================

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
replica is still above 50 Ω a side and the loop must raise the code. We run it at 250 MHz,
and the code changes at the falling edge, half a period before the next decision.

=============================== ====== ================================================
Devices                         Fins   Why
=============================== ====== ================================================
tail (``clk``)                  96     a switch, under 50 mV while the pair integrates
input pair                      400    3σ offset 6.4 mV, 3.2 % of the 200 mV drop
latch NMOS                      256    3σ moves the trip 1.8 mV a device
latch PMOS                      32     0.3 mV at the input for 3σ
precharge of x, y / of p, q     16 / 32
SR latch NAND, PMOS / NMOS      4 / 8
output inverters                4
=============================== ====== ================================================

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
(``resistance_ohm``, one pad side at a 200 mV drop). A transient then steps the code once a
250 MHz clock from 0 to 63 and reads ``outp`` and ``outn`` at 95 % of each period, which gives
``up``. A table whose input does not rise with the code, whose resistance does not fall, or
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
``cal_code``, ``cal_resistance_ohm``  the nominal calibrated code and its resistance a side
``untrimmed_resistance_ohm`` resistance a side at the reset code 32
============================ =================================================================

The 3σ figures are taken about the no-mismatch value, so a common shift counts as well as the
spread.

Results
~~~~~~~

The table below comes from ``python3 benches/mismatch.py --corner NAME`` at each corner, the
locked three and the crossings named in ``larix.spice``, with a local stand-in for
``larix.rtl.calibrate`` that steps one code at a time from code 32 until the decision turns.
The real RTL search is not in these figures yet. The tt run was made before the retries of
the starting point were added, and ``signoff sim signoff/larix.toml mismatch --corner tt``
with the final code gave the same no-mismatch table to eight digits (that run was stopped
after its first two seeds). The calibrated resistance is large-signal at the 200 mV drop.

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
