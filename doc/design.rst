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

Blocks bench
------------

``benches/bench.py blocks`` measures the transmitter's block figures at one corner. It places
the whole of ``tx/larix_tx.sp`` on the lane bench's sources (phases, 8 GHz clock, lanes and
code pins) and loads each pad with its 200 fF × ``cfac`` and the receiving chip's floating
100 Ω, with no channel. It first runs the calibration at the corner (replica table, then the
RTL search from code 32) and uses the code found for every figure after it. When
``cal_fail`` is raised, the code the search stopped at is used, so the rows that follow fail
on their own figures. The feedback codes are the register defaults and the FFE code is the
committed one in ``larix/ffe_code.toml``, except where a figure names its own code. The runs
are four ngspice decks (step, code 7, operating points and the calibration's own), then the
eight pulse runs of the model, one for each FFE code.

=============================== ==========================================================================
Figure                          Definition
=============================== ==========================================================================
``term_code``, ``cal_fail``     code the calibration ends on from ``reset_code`` (32), and its failure flag
``overshoot_pct``               peak past the final level in % of the step, at the pad, FFE code 0. A
                                rising and a falling step are each taken after 8 and 12 equal bits, with
                                the levels averaged over the last 4 bits of each run. The worse of the
                                two is printed.
``rise_ps``                     20 to 80 % time of the same two steps, the slower of the two
``rout_untrimmed_min_ohm``,     small-signal resistance into each pad at 100 MHz with the other pad at AC
``rout_untrimmed_max_ohm``      ground, from an ``.ac`` current injected at each pad in turn, the
                                floating 100 Ω taken out of the measured impedances. Term code 32.
``rout_min_ohm``,               the same at the calibrated code
``rout_max_ohm``
``rl_min_db``                   worst −20·log10 \|Sdd11\| from 0.1 to 8 GHz of the driver with its pads at
                                the calibrated code, mixed mode with 50 Ω a pad
``deemph_code0_db`` to          20·log10 of the transition swing over the steady swing at the bit centre
``deemph_code7_db``             on the pad of each of the model's pulse runs, which load the pads with the
                                100 Ω alone. A transition bit follows at least 5 equal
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
``pad_low_v``                   lowest of ``padp`` and ``padn`` over the same 40 bits at FFE code 7
``main_tail_low_v``,            lowest ``mtail`` and ``ftail``
``tap_tail_low_v``
``cs_vds_low_v``                lowest ``midp − mtail`` and ``midn − mtail``
``cg_vds_low_v``                lowest ``padp − midp`` and ``padn − midn``
``fb1_vds_low_v``,              lowest drain-source voltage of the devices that carry the tail current of
``fb2_vds_low_v``               ``fb1`` and ``fb2``, on both sides, from operating points at fb codes 0 (the
                                dummy quad and its tails) and 7 (the input pair and its tails)
``fb_shift_vds_low_v``          lowest source-drain voltage of the followers and current sources of
                                ``fb_shift`` at the same operating points
``model_eye_width_ui``,         the model's eye at 1e-12 at the committed FFE code, from the same pulse
``model_eye_height_mv``         runs
``model_choice``                the code the model chooses at this corner. At ss the bench fails when it
                                differs from the committed code.
=============================== ==========================================================================

The operating points are taken with the clocks standing still. The latches that hold at that
instant keep a state of either sign, and the operating point of the whole transmitter needs
gmin stepping, which drops every nodeset, so the point lands in one data state whatever the
lanes hold. Every cell is a mirror image from p to n, so the other data state is the same
point with ``padp`` and ``padn`` swapped. The Rout and headroom figures take the extremes over
both sides of the one point, which covers both data states for a symmetric netlist, and the
return loss is the same in both states. A slip that breaks the symmetry of one side would not
be seen in the state that is not simulated.
