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
lane deck each block has its own ``vdd`` source and its own ground return.

The bench sources a 100 µA reference into ``iref`` of the ``bias`` cell, which gives four
bias nets. Each block takes the one that matches what its current must hold:

============ ====================================== ===========================================
Net          What it is                             Blocks that take it
============ ====================================== ===========================================
``iref``     the reference node itself, which is    ``tap_dac``, so the cscg and ffe_leg tails
             also the gate of the output sinks
``nswing``   gate of a 10-fin ``nmos_lvt`` whose    ``cmos2cml``, ``cml_ckbuf``, ``cml_latch``,
             current is 0.357·vdd over an on-die    ``cml_mux2``, ``cml_dly`` and ``gm_stage``
             2.5 kΩ·rfac, 100 µA at tt
``nbias``    gate of a diode-connected ``nmos_lvt`` ``fb_gm`` (and the error amplifier in
             at 10 µA a fin                         ``bias``)
``pbias``    gate of a diode-connected ``pmos_lvt`` ``fb_shift``
             carrying the reference
============ ====================================== ===========================================

The output stage drives the calibrated 50 Ω, so its current sets the launched swing and must
follow the external reference. The reference current flows down a 1:90 replica of the driver
stack inside ``bias`` (a 13-fin CG with its gate at 0.8·vdd, a 10-fin ``nmos_rvt`` CS held on
at 0.957·vdd and a 20-fin sink), and ``iref`` is both the top of that stack and the gate of
every ``tap_dac`` sink. The sinks therefore get their gate at the drain voltage they really
see, about 0.10 V at tt and under 0.05 V at ss, where a plain diode mirror at 0.4 V would
carry 25 % too little. ``pbias`` is fed through a second copy of the same stack for the same
reason, and ``nbias`` is a PMOS copy of ``pbias`` into a 10-fin diode.

A resistor-loaded stage must hold its swing (I·R) instead. Its load moves with ``rfac`` by
±15 %, so its tail must move the other way. An error amplifier in ``bias`` holds 0.357·vdd
across a 2.5 kΩ resistor of the same kind as the loads, and ``nswing`` is the gate of the
device that carries that current. At tt ``nswing`` equals ``nbias``, so a tail sized on one
is sized on the other. Every CML stage and the predriver take ``nswing``, and their swing then
scales with vdd alone, by design. The price is that their currents move with the resistors:
0.83 times the tt value at ss and 1.24 times at ff. The predriver follows ``nswing`` and not the reference, because its job is the gate
swing of the CS pair. The feedback cells keep ``nbias``, because their codes are currents that
set the loop gains.

Tails sit at 0.10 to 0.15 V of drain voltage, well under the reference's own drain voltage,
and ASAP7 devices have a low output resistance (about 2 V of Early voltage), so each tail is
sized for its current at its real drain voltage rather than by the ratio alone.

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
3 fF class. Decks set ``.param wireload=1``, and the doubled-load run sets it to 2.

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
               ``vdd`` and ``vdd`` − 37.5 Ω × 9 mA. The ``ffe_leg`` gates sit at 0.49 V high
               (the ``cml_dly`` output). ``ftail`` then sits above ``mtail`` at the low codes,
               and a ``tap_dac`` unit in its knee carries more current on the higher tail, so
               the pad current rises with the FFE code (see ``benches/cells/ffe_tb.sp``).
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
