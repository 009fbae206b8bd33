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
and its outputs, never its inputs, so each net is loaded once. Decks set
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
               every CML input works from 0.15 V a side. The 8 GHz clock uses the same levels.
Driver         the levels inside the Gm chain are the driver's own. The pads sit between
               ``vdd`` and ``vdd`` − 37.5 Ω × 9 mA.
============== ==================================================================================

Clocking and bit order
----------------------

The 8 GHz clock ``ck`` has a 125 ps period, two bits at 16 Gb/s. ``cml_latch`` is transparent
while ``ckp`` is above ``ckn``, and ``cml_mux2`` passes ``a`` while ``ckp`` is above ``ckn``
and ``b`` otherwise. A latch that is transparent on the low half has its clock pins crossed.

The four 2 GHz phases ``c0``, ``c90``, ``c180`` and ``c270`` rise 125 ps apart. Each ``mux4``
sends ``d0`` from the rise of ``c0`` to the rise of ``c90``, then ``d1``, ``d2`` and ``d3``
in the next three 125 ps windows. The even ``mux4`` carries serial bits 0, 2, 4 and 6 of each
group of eight and the odd one bits 1, 3, 5 and 7, so the lane sends lane 0 first.

E and O change together, and must change in the middle of the low half of ``ck`` at the
inputs of the retiming latches. ``Er`` is transparent on the low half and ``Or`` on the high
half. The main mux passes ``Er`` while ``ck`` is high and ``Or`` while it is low, so the even
bit of each pair goes out first.
