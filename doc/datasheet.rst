Larix datasheet
===============

Larix is the line-side NRZ transmitter lane of a retimer. It takes a 32-bit word at 500 MHz,
serialises it to 16 Gb/s and drives an optical module's modulator-driver chip over a package
trace into a floating 100 Ω. The driver is a CS-CG stage with segmented back-termination,
calibrated to 51 Ω a side, behind three Gm stages with interleaved frequency-variant feedback,
and a one-post-cursor FFE leg sums into the pads. The lane is a schematic design on the ASAP7
predictive FinFET models at 0.7 V ±5 % from −40 to 105 °C, with no layout of the analog
blocks yet. Every transistor figure below is taken with the wire loads of the driver and
feedback cells doubled in place of extraction. The lane ships with an IBIS view of its pads and
an AMI model of its FFE. It also carries a PAM4 mode at 16 GBd (32 Gb/s) through the same
driver, which trains its level spacing at bring-up (see "PAM4 mode").

Block diagram
-------------

::

   larix_top (RTL, 500 MHz word clock clk)
     PRBS source ─ gearbox ─ lane register (c90) ─ lanes[7:0] ──────────────┐
     registers ─ term, ffe, fb1, fb2 codes ─────────────────────────────────┤
     sequencer ─ larix_cal ─ cal_code, comp_clk ─ replica, strongarm ─ comp_up
                                                                            │
   larix_tx (transistors)                                                   ▼
     l0..l7 ─┬─ mux4 even ─ cmos2cml ─ Er latch ─┬─ cml_mux2 main ─ MSB segment: gm1 ─ gm2 ─ gm3 ─┬─ cscg ─┬─ padp, padn
             └─ mux4 odd  ─ cmos2cml ─ Or latch ─┤   (and the LSB segment in NRZ)  ↑fb1 ↑fb2     │        │   term ×2
                                                 └─ E′, O′ ─ cml_mux2 post ─ cml_dly ─ ffe_leg ────────────┤
     l8..l15 ─ the same serializer for PAM4, own qbuf and cml_ckbuf ─ main ─ LSB segment ──────┘        │
                                                              └─ post ─ cml_dly ─ ffe_leg (133 fins) ─┘
     p0..p270 ─ qbuf ─ mux4          ckinp, ckinn ─ cml_ckbuf ─ latches and 2:1 muxes
     iref ─ bias ─ every tail        ffe_t ─ tap_dac: steers 7.5 mA between cscg and ffe_leg

Normal operation
----------------

The host supplies each block's ``vdd`` pin, sources 100 µA into ``iref``, runs the four 2 GHz
phases and the 8 GHz clock, and gives the logic its 500 MHz word clock ``clk`` and the 2 GHz
phase ``c90``. It then releases ``rst_n`` away from a rising edge of ``clk``. The registers come
out of reset with FFE code 3 in both modes, both feedback codes 4, termination code 32 and
trim code 15. The lane runs at FFE code 5 in both modes, so the host writes 0x55 into ``FFE``
before the start. A host that needs another FFE or feedback
code writes that one instead.

The start pulse runs the bring-up sequence. The sequencer waits for ``bias_ready``, lets
``larix_cal`` search the termination code against the replica and its comparator, loads the
code into the ``TERM`` register, turns the data on and waits for the checker to lock on the
pattern. ``STATUS`` then reads RUN (state 4). The replica and the comparator stop with the
search (``comp_clk`` stays low), so they draw no current in mission mode.

In this release the word comes from the PRBS7 or PRBS15 source of ``larix_top``, and its own
checker watches the same word, so the lane carries a test pattern only. Word bit 0 is the first
bit on the line. The gearbox sends serial bit n on lane n mod 8, and the two 4:1 muxes and the
2:1 mux put the lanes back in order, so lane 0 goes out first.

The FFE code steers unit currents from the main tail to the tap, so the pads carry 7.5 mA at every
code and de-emphasis rises with the code to about 6 dB at code 7. The lane runs at code 5,
which the statistical-eye model chose at ss. The feedback codes set the tail currents of the two
feedback transconductors, and the lane runs at their reset value.

Pins
----

Transmitter
~~~~~~~~~~~

The transistor part is the subcircuit ``larix_tx`` in ``tx/larix_tx.sp``, which places the
serializers in front of ``larix_driver`` in ``tx/larix_driver.sp``. Its code pins are
static CMOS levels, LSB first. ``vdd`` is 0.70 V at tt, 0.665 V at ss and 0.735 V at ff.

=============================== ========= ============================ ==================================
Pin                             Direction Level                        Meaning
=============================== ========= ============================ ==================================
``l0`` to ``l7``                in        CMOS                         the eight 2 Gb/s lanes from the
                                                                       logic's ``lanes``, changing on
                                                                       the rise of ``c90``
``l8`` to ``l15``               in        CMOS                         the eight LSB lanes of PAM4, in
                                                                       the same order, held low in NRZ
``p0``, ``p90``, ``p180``,      in        CMOS                         the four 2 GHz phases, rising
``p270``                                                               125 ps apart
``ckinp``, ``ckinn``            in        CML, ``vdd`` and             8 GHz clock, differential
                                          ``vdd`` − 0.25 V
``iref``                        in        100 µA into the pin          bias reference, sourced from
                                                                       ``vdd_bias``
``term_c0`` to ``term_c5``      in        CMOS, active low             termination code, the complement
                                                                       of the logic's ``term``
``ffe_t0`` to ``ffe_t2``        in        CMOS                         FFE code
``fb1_b0`` to ``fb1_b2``        in        CMOS                         feedback 1 code
``fb2_b0`` to ``fb2_b2``        in        CMOS                         feedback 2 code
``trim_b0`` to ``trim_b4``      in        CMOS                         PAM4 LSB trim code, held in NRZ
``mode``                        in        CMOS                         1 for PAM4, 0 for NRZ
``padp``, ``padn``              out       ``vdd`` down to about        the differential output, 51 Ω to
                                          ``vdd`` − 0.29 V             ``vdd_out`` a side after
                                                                       calibration, 7.5 mA switched
``vdd_bias`` ... ``vdd_lsb``    supply    ``vdd``                      one supply a block: ``bias``,
(14 pins)                                                              ``qbuf``, ``mux4``, ``cmos2cml``,
                                                                       ``ckbuf``, ``latch``, ``mux2``,
                                                                       ``dly``, ``sum``, ``gm``, ``fb``,
                                                                       ``shift``, ``out`` and ``lsb``,
                                                                       the LSB serializer of PAM4
``vss_bias`` ... ``vss_dac``    ground    0 V                          one ground return a block, the
(15 pins)                                                              same names and ``vss_dac``, which
                                                                       carries the pad current
=============================== ========= ============================ ==================================

``larix_tx`` takes one parameter, ``wiring``, which scales the wire loads of the driver and
feedback cells. The sign-off runs it at 2.

The calibration hardware sits beside ``larix_tx``. ``replica`` is a 1:4 copy of one termination
side with a 1 mA sink mirrored from ``iref``, and its code pins are active low like ``term_c``.
``strongarm`` compares the replica's drop with that of an off-die 204 Ω precision resistor
from ``vdd`` to a reference pad, pulled by a matched 1 mA sink. Its ``clk`` is the logic's
``comp_clk`` and its ``outp`` goes to ``comp_up``.

The termination is trimmed to 51 Ω a side, a quarter of the reference. Each pad also sees the
stack beside it, the CS-CG side that drives it or the tap device that the FFE turns on there.
The pulled side's stack is above 1.6 kΩ at ss, and the two data states lie within about 2.5 Ω
of each other, under the target. With the driver running each pad reads 49.8 to 50.7 Ω at tt, 48.6 to 50.4 Ω
at ss and 48.3 to 50.8 Ω at ff in the sign-off run (tables below). Note that 204 Ω is not an
E96 value. The nearest, 205 Ω, gives a 51.25 Ω target, which has not been run.

Logic
~~~~~

The logic is ``larix_top`` in ``rtl/larix_top.sv``. Every flop has the asynchronous reset
``rst_n``, and the bus is sampled on the rising edge of ``clk``. The gearbox passes its word
flag from ``clk`` to ``c90`` without a synchroniser, so ``clk`` must be ``c90`` divided by four
with the phase given below. The routed logic holds the flag's timing for ``c90`` rising from
268 ps before to 37 ps after ``clk`` (design description, "Layout of the logic"), and a divider
clocked by ``c90`` puts ``clk`` inside that range.

============== ========= ===== ==============================================================
Port           Direction Width Meaning
============== ========= ===== ==============================================================
``clk``        in        1     500 MHz word clock, ``c90`` divided by four, rising 0 to
                               250 ps after a rise of ``c90`` at the pins
``c90``        in        1     2 GHz phase that clocks the lane register
``rst_n``      in        1     asynchronous reset, active low, released away from a rising
                               edge of ``clk``
``addr``       in        4     register address
``wdata``      in        16    write data
``write``      in        1     write strobe
``rdata``      out       16    read data of ``addr``, combinational
``bias_ready`` in        1     the reference current is up, synchronised inside
``comp_up``    in        1     comparator answer, 1 asks for a higher code
``comp_clk``   out       1     comparator clock, 62.5 MHz while calibration runs, low
                               otherwise
``cal_code``   out       6     replica code
``cal_fail``   out       1     the last calibration could not reach the reference
``term``       out       6     termination code (``term_c`` takes its complement)
``level_high`` in        1     level comparator answer, 1 when the low-passed ``padp`` −
                               ``padn`` is above its trip
``level_clk``  out       1     level comparator clock, running only while the level training
                               runs
``level_swap`` out       1     exchanges the level comparator's inputs
``ffe``        out       3     FFE code of the mode
``fb1``        out       3     feedback 1 code
``fb2``        out       3     feedback 2 code
``mode``       out       1     1 for PAM4, drives ``mode`` of ``larix_tx``
``trim``       out       5     LSB trim code, drives ``trim_b`` of ``larix_tx``
``lanes``      out       16    lane j drives ``l``\ j of ``larix_tx``, the LSB lanes low in NRZ
============== ========= ===== ==============================================================

The time-outs and the start code of the search are parameters of ``larix_top``:
``BIAS_TIMEOUT`` (2000), ``CAL_TIMEOUT`` (1024) and ``LOCK_TIMEOUT`` (64) word clocks, and
``RESET_CODE`` (32).

Registers
---------

Registers are 16 bits wide. Unmapped addresses and unlisted bits read 0, and writes to them are
ignored. A pulse field lasts one word clock and reads 0. Note that a write to ``CONTROL`` sets
``prbs15`` and ``data_on`` from the same word, so a pulse must carry the values that the host
wants to keep in both.

======= =========== ================ ===== ======= ====== =================================================
Address Register    Field            Bits  Reset   Access Meaning
======= =========== ================ ===== ======= ====== =================================================
0x0     CONTROL     ``start``        0     0       W      starts the bring-up (pulse)
0x0     CONTROL     ``prbs15``       1     0       RW     PRBS15 in place of PRBS7
0x0     CONTROL     ``data_on``      2     0       RW     sends the pattern whatever the sequencer's state
0x0     CONTROL     ``insert_error`` 3     0       W      flips bit 0 of the next word (pulse)
0x0     CONTROL     ``clear_errors`` 4     0       W      clears the error count (pulse)
0x1     FEEDBACK    ``fb1``          2:0   4       RW     feedback 1 code
0x1     FEEDBACK    ``fb2``          6:4   4       RW     feedback 2 code
0x2     FFE         ``ffe``          2:0   3       RW     FFE code in NRZ
0x2     FFE         ``ffe_pam4``     6:4   3       RW     FFE code in PAM4
0x3     TERM        ``term``         5:0   32      RW     termination code, loaded by a calibration that
                                                          succeeds (a bus write in the same clock wins)
0x4     STATUS      ``state``        2:0   0       R      sequencer state (0 IDLE, 1 BIAS, 2 CALIBRATE,
                                                          3 LOCK, 4 RUN, 5 FAIL, 6 LEVEL, 7 SWITCH)
0x4     STATUS      ``cal_busy``     3     0       R      calibration is running
0x4     STATUS      ``status_code``  6:4   0       R      why the last bring-up failed, 0 for none
0x4     STATUS      ``cal_fail``     8     0       R      the last calibration could not reach the
                                                          reference
0x4     STATUS      ``locked``       9     0       R      the checker is locked
0x5     ERRORS      ``errors``       15:0  0       R      bits in error while locked, held at 65535
0x6     CALIBRATION ``cal_code``     5:0   32      R      replica code
0x6     CALIBRATION ``steps``        14:8  0       R      comparator decisions of the last search
0x7     MODE        ``pam4``         0     0       RW     PAM4 in place of NRZ
0x7     MODE        ``level_chop``   1     0       RW     the second level search chops the comparator's
                                                          inputs in place of the complementary pattern
0x8     TRIM        ``trim``         4:0   15      RW     LSB trim code, loaded by a level training that
                                                          succeeds (a bus write in the same clock wins)
0x9     LEVEL       ``busy``         0     0       R      level training is running
0x9     LEVEL       ``level_fail``   1     0       R      the last level search saturated, read as 0 in
                                                          NRZ
0x9     LEVEL       ``steps``        14:8  0       R      level comparator decisions of both searches
0xA     LEVEL_CODES ``first``        4:0   0       R      code of the first search
0xA     LEVEL_CODES ``second``       12:8  0       R      code of the second search
======= =========== ================ ===== ======= ====== =================================================

The checker locks after four words in a row that match its prediction, and it drops the lock
after four words in a row with more than 8 wrong bits. The PRBS select should be changed with the
data off, because a change while locked costs four words of errors.

Electrical characteristics
--------------------------

The figures are taken by the sign-off benches at three corners. Resistors and capacitors are
ideal and move with the corner (``rfac``, ``cfac``).

====== ======== =========== =========== ============
Corner Supply   Temperature Resistors   Capacitors
====== ======== =========== =========== ============
tt     0.70 V   25 °C       nominal     nominal
ss     0.665 V  105 °C      +15 %       +10 %
ff     0.735 V  −40 °C      −15 %       −10 %
====== ======== =========== =========== ============

The lane bench calibrates at its corner and then sends PRBS7 through the transistor lane, the
package trace and the receiver's 100 Ω. Its bit count is 127 bits after a 24-bit lead-in, so
it shows that the lane works and is not an error rate. The eye is measured at the far-end
pads over the same bits. The blocks bench measures the driver at the pads without the channel.
The mismatch bench repeats the calibration search over 30 fixed seeds of threshold mismatch
(30 mV/√nfin) on the replica and the comparator.

The model rows are estimates. The model superposes the transistor single-bit response of each
FFE code through a fit of the channel and assumes 0.01 UI rms Gaussian random jitter, 1 mV rms
Gaussian noise and no crosstalk. The agreement rows compare the model eye, and the IBIS-AMI eye
of the same bits, with the transistor eye at the same corner and codes, with jitter and noise
off. An error is ``|model − transistor| / transistor × 100``.

Energy is the mean supply power over the 127 checked bits divided by 16 Gb/s, with the
calibration hardware idle. The energy of each block is ``vdd`` times the mean current of its own
ground return, because the feedback transconductors draw their tails through the Gm stages'
loads and the supply currents alone would charge them to the Gm stages. The energy row of the
specification judges the total from the supplies.

.. include:: datasheet_tables.rst

The run is the clean-clone CI run of the README, ``signoff run signoff/larix.toml`` on commit
99adc6e, which ended in SIGNOFF OPEN: every binding row of both modes met its limit at tt, ss and
ff, and the project's row ``switched_fraction`` missed at ss, where the LSB tap pair steers 0.976
of its tail at PAM4 FFE code 6 against 0.98 (see the pending list). No release of these cells
has been run, and the last release run, of commit 15469ee, ended in SIGNOFF FAIL, so Larix is
not signed off. The lowest Rout after calibration was 48.5 Ω at ss and the highest 50.8 Ω at ff.
The energy at tt was 1.21 pJ/bit in NRZ, under the 2.0 pJ/bit limit and just over the 1.2
pJ/bit stretch goal, and 0.814 pJ/bit in PAM4 at 32 Gb/s, under the 1.0 pJ/bit limit and over
the 0.75 pJ/bit stretch goal. The bias cell's replica by area and the output cell's gate-level
loop added about 2 mA and 1.7 mA of supply current at tt.

PAM4 mode
---------

With ``mode`` high the lane sends PAM4 at 16 GBd. Each pair of bits (a, b), a first, is one
symbol, Gray coded so that levels 0 to 3 carry 00, 01, 11 and 10. The logic takes a 64-bit
word at 500 MHz and fills sixteen lanes, ``l0`` to ``l7`` with a and ``l8`` to ``l15`` with
a xor b, in the order of the NRZ lanes. The driver has two segments on the pads, each fully
switched: the MSB segment carries two units of the pad current and the LSB segment one unit
times the trim, and the tap subtracts the whole previous symbol through a second, smaller FFE
leg. In NRZ both segments carry the same bit, the LSB serializer is off, its lanes are held
low and ``trim_b`` is held.

The trim code evens the spacing of the four levels, and the bring-up finds it. After the
termination calibration, and on every entry into PAM4, the sequencer runs the level training:
the logic sends the symbol pattern 3, 1, 1, 1 and walks the trim code up from 0 until
``level_sense``, a low-pass of the pads into a second StrongARM, first finds the mean pad
voltage above its trip, then sends 0, 2, 2, 2 and walks down from 31 with the comparator's
answer inverted, and loads the mean of the two codes, so the comparator's offset cancels.
The training takes at most 2496 word clocks. ``level_fail`` is raised when a search reaches an
end of the range, and the bring-up then stops in FAIL with status code 6. The host must not
swap the comparator's inputs and send the complementary pattern in one search, which the logic
never does.

The PAM4 table above comes from the same run. Every PAM4 row of the transistor lane was met
at tt, ss and ff, with the far-end RLM at 0.962 to 0.965 and the trim trained to code 15 at
every corner, in 36 to 38 comparator decisions and 3.0 to 3.1 µs. The mean of the two searches
rounds a tie up. The held levels at the pads lie within 2.2 % of their design value at tt and
ff and 10.1 % under it at ss, and their static RLM is 0.984 to 0.997. The worst far-end eye
is the upper one, 36.0 mV by 0.478 UI at ss. The mismatch rows come from 30 seeds at each
corner. In PAM4 the LSB serializer is on and takes 0.210 pJ/bit at tt, and each block's share of
a bit is about half its NRZ share, because the same clocks and tails carry twice the bits.

The IBIS-AMI view in PAM4 gives a far-end eye of 40.7 mV by 0.473 UI at ss against the
transistor's 36.0 mV by 0.478 UI, 13.3 % taller and 1.0 % narrower, within the 20 % of its
rows. Its far-end RLM is 0.984, the RLM of the held levels that the model places, where the
transistor's is 0.962, because the transistor's far-end levels also carry a small even part
that the model leaves out. Board teams should expect the view to show the upper eye about a
tenth taller than the lane gives.

Bring-up
--------

A start pulse takes the sequencer from IDLE, RUN or FAIL through the states below. Each wait
counts word clocks from the entry to its state. A time-out or a failed calibration stops in FAIL
with the data off, and its status code stays in ``STATUS`` until the next start. The host polls
``STATUS`` until the state reads RUN or FAIL.

======= ========= ======================================== ============== ======================
State   Name      Waits for                                Time-out       Status code on failure
======= ========= ======================================== ============== ======================
0       IDLE      a start
1       BIAS      ``bias_ready``, through two flops        2000 (4 µs)    1, bias time-out
2       CALIBRATE the end of the termination search        1024 (2.05 µs) 2, calibration
                                                                          time-out, or 3, out of
                                                                          range
3       LOCK      the checker's lock, with the data on     64 (128 ns)    4, lock time-out
4       RUN       a start, which runs the bring-up again
5       FAIL      a start
6       LEVEL     the end of the level training, in PAM4   4096 (8.2 µs)  5, level time-out, or
                  only                                                    6, out of range
7       SWITCH    one word clock with the data off, on a
                  change to NRZ
======= ========= ======================================== ============== ======================

A change of ``MODE`` while the lane runs turns the data off, trains in LEVEL on a change to
PAM4 and passes through SWITCH on a change to NRZ, and then goes on through LOCK to RUN. NRZ
never trains, holds the trim code and reads ``level_fail`` as 0.

The search starts from code 32 and takes one comparator decision every 8 word clocks (16 ns).
Each answer moves the code by one toward it, and the search ends at the first answer that
differs from the first one, on the lowest code that does not ask for more. A search from 32
takes at most 33 decisions (264 word clocks), well inside its time-out. The training trace
under Plots shows one bring-up at tt. It reaches RUN 164 word clocks (328 ns) after the start
pulse, and 97 of them pass before the testbench raises ``bias_ready``.

============ ===================================== =================================================
Status code  What failed                           What the host does
============ ===================================== =================================================
1            ``bias_ready`` did not come within    Check the supplies and the 100 µA into ``iref``,
             2000 word clocks                      then start again. No search has run, and
                                                   ``TERM`` keeps its value.
2            the search did not end within 1024    The search cannot take this long when its clock
             word clocks                           runs, so the logic is suspect. Reset the logic
                                                   and start again. ``TERM`` keeps its value.
3            the comparator still asked to go on   ``cal_fail`` is set and ``TERM`` keeps its value
             at code 63 or at code 0               (32 after reset). Check the 204 Ω reference and
                                                   ``iref``, then start again. The lane still runs
                                                   at the code in ``TERM``, and its Rout at code 32
                                                   is in the electrical table. The host can also
                                                   write a known code to ``TERM``.
4            the checker did not lock within 64    The pattern is looped back inside the logic, so
             word clocks of the data going on      the logic is suspect. Make sure the PRBS select
                                                   did not change during the bring-up, then start
                                                   again.
5            the level training did not end within The training cannot take this long when its
             4096 word clocks                      clock runs, so the logic is suspect. Reset the
                                                   logic and start again. ``TRIM`` keeps its value.
6            a level search reached an end of the  ``level_fail`` is set and ``TRIM`` keeps its
             trim range                            value (15 after reset). Check ``mode`` and the
                                                   LSB lanes, then start again, or write a known
                                                   code to ``TRIM`` and bring the lane up in NRZ.
============ ===================================== =================================================

Views
-----

``views/larix.ibs`` is an IBIS 7.1 file of the pad pair. Its typ, min and max columns come from
ngspice runs of the transistor driver at tt, ss and ff, each at the termination code that
calibration finds there, with the tap off and both feedback codes at 4. It holds the V-I tables
of each pad with the driver held in each state, the V-t waveforms of both edges into 50 Ω to
ground and to Vcc, C_comp with the 200 fF pad, and the differential pin pair ``padp`` and
``padn``. Note that its min column holds the largest C_comp, because min is the ss corner.

The AMI model adds the FFE tap that the IBIS buffer lacks, with the timing and weights fitted to
the transistor pulses of each corner. Code 0 is the IBIS buffer alone in NRZ, so the swing is
never applied twice. In PAM4 the model also applies the PAM4 tap and the outer step of both
segments, and ``AMI_GetWave`` moves each symbol to the level at which the transistor driver
holds it at the trim code, so the inner levels are the transistor's and not exact thirds.
``AMI_Init`` can only filter, so a statistical PAM4 eye sees the inner levels at exact thirds.
``make ami`` builds the library ``views/larix_tx_x86_64.so`` from its C++ source with g++.
``views/larix_tx.ami`` holds its parameters, and the first two bits or symbols out of the
filter are not valid (``Ignore_Bits`` 2).

================== ===== ======= ===================== ===============================================
Parameter          Usage Type    Values                Meaning
================== ===== ======= ===================== ===============================================
``Modulation``     In    String  NRZ, PAM4             IBIS 7 modulation, default NRZ. The stimulus
                                                       levels of PAM4 are −0.5, −1/6, 1/6 and 0.5.
``mode``           In    String  nrz, pam4             the ``MODE`` register, which must agree with
                                                       ``Modulation``
``ffe_code``       In    Integer 0 to 7, default 5     NRZ FFE code, as in ``FFE``
``pam4_ffe_code``  In    Integer 0 to 7, default 6     PAM4 FFE code, as in ``ffe_pam4`` of ``FFE``
``trim_code``      In    Integer 0 to 31, default 15   LSB trim code in PAM4, as in ``TRIM``
``corner``         In    String  tt, ss, ff            whose fit to apply, tt for typ, ss for min and
                                                       ff for max
================== ===== ======= ===================== ===============================================

``PAM4_Mapping`` is ``"0132"``, the Gray code above, and the PAM4 thresholds of the file lie
halfway between the stimulus levels, in the stimulus's own units. The receiver's thresholds
take precedence at the far end.

A board team keeps ``larix.ibs``, ``larix_tx_x86_64.so`` and ``larix_tx.ami`` in one folder,
loads ``larix.ibs`` in its channel tool and selects component ``larix_tx``, pin ``padp`` and
model ``larix_tx``, with ``padn`` as the inverting pin. The tool passes the parameters as
``(larix_tx (ffe_code 5) (corner "ss"))`` and should set ``corner`` with its IBIS corner. For
PAM4 the team sets ``Modulation`` to PAM4 and ``mode`` to pam4, and the tool then passes
``(larix_tx (mode "pam4") (pam4_ffe_code 6) (trim_code 15) (corner "ss") (Modulation "PAM4"))``.
A trim code other than the trained one models a lane whose training was overridden. From
Python, pyibis-ami 10.1.0 reads the file:

.. code-block:: python

   from pyibisami.ibis.file import IBISModel

   ibs = IBISModel("views/larix.ibs")
   ibs.dll_path   # views/larix_tx_x86_64.so
   ibs.ami_path   # views/larix_tx.ami

and ``larix.ami.initialize`` calls AMI_Init through pyibis-ami and raises ``ValueError`` with
the library's message when it refuses a parameter:

.. code-block:: python

   from larix import ami

   model, filtered = ami.initialize(impulse, sample_interval, code=5, corner="ss")
   model, filtered = ami.initialize(impulse, sample_interval, code=5, corner="ss", mode="pam4", trim=15)

Plots
-----

.. figure:: plots/channel_loss.png

   Insertion loss of the package trace with and without its 200 fF pads, from ``make channel``
   (ngspice AC of ``benches/cells/channel_tb.sp`` at tt), committed with 07cce1f.

.. figure:: plots/eye_tt.png

   Far-end eye at tt over 127 PRBS7 bits on the transistor lane with the driver wire loads
   doubled, from ``make lane`` on commit df098d8 at FFE code 5 (162.6 mVppd, 0.951 UI, no bit
   in error).

.. figure:: plots/bathtub_ss.png

   Model bathtub at ss, an estimate, with the chosen FFE code 5 against the other codes, from
   ``python3 -m larix.model choose --corner ss --run DIR --workers 8 --plot
   doc/plots/bathtub_ss.png`` on the cells of commit b80cbe7.

.. figure:: plots/training.png

   One bring-up of ``larix_top`` at tt on the comparator table of the replica and StrongARM
   simulated at tt, from ``make training`` on commit 9a25ec3 with the 51 Ω termination
   target. The host writes FFE code 5, and calibration takes 9 decisions from code 32 and
   loads code 25.

.. figure:: plots/layout.png

   Routed layout of ``larix_top`` from the stock OpenROAD flow on asap7, drawn by
   ``make layout_plot`` from the final GDS of ``signoff sim signoff/larix.toml flow`` on
   dfa9061.

.. figure:: plots/phase_scan.png

   Bits in error and pad eye width against the 8 GHz clock's delay after ``c0`` at tt, ss and
   ff, from ``python3 benches/phasescan.py --run RUN --workers 3`` on
   f7df778, with the working point at 81 ps.
