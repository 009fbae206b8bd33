Design review
=============

The plan was read by reviewers who had no part in it and who got only the requirements and
the plan. Each finding below was worked through with numbers before the plan was changed, and
no limit was eased. The last column names the run that covers the fix. Where that run is not
built yet, it names the bench that will cover it, and the item stands on the pending list in
``signoff/pending``. Rows LR1 to LR4 were found later, in runs of the first joined lane with
``benches/bench.py lane``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The FFE current summed onto the pads on top of the 9 mA main current. At ss with
       code 7 the pulled pad fell to 0.215 V, too low for the CS-CG stack and its tail.
     - eye and de-emphasis at ss
     - ``tap_dac`` steers unit currents from the cscg tail to the ffe_leg tail, so the pads
       carry 9 mA at every code.
     - ``blocks`` prints ``pad_low_v`` and the stack's headroom at FFE code 7 at each corner,
       with ``deemph_range_db``. ``lane`` prints the same headroom at the lane's FFE code.
       ``benches/cells/ffe_tb.sp`` at tt measured 9.00 mA at code 7.
   * - DR2
     - An additive tap of 0.25·I gave 4.44 dB, under the 4.5 dB row before any edge loss.
     - de-emphasis range
     - With a constant total, de-emphasis is 20·log10(I/(I − 2·Ip)), 6.0 dB at code 7 in
       eight equal steps.
     - ``blocks``, ``deemph_range_db`` and ``deemph_monotonic_codes`` at every corner (rows
       ``deemph_range`` and ``deemph_steps``).
   * - DR3
     - A 100-fin comparator pair has a 3σ offset of 12.7 mV, which moves R by 6.4 %.
     - calibration offset
     - 300 fins a device, latch adding under 1 mV, mirrors of 600 fins, 30 fixed seeds.
     - ``mismatch`` bench at tt, ss and ff and at the four crossings of ``larix.spice``,
       30 seeds each: ``cal_shift_pct`` 3.53 % at tt, 3.84 % at ss, 3.73 % at ff and at most
       4.16 % at the crossings (ff_hot_low), with the
       comparator's 3σ offset and the mirrors' 3σ error printed beside it. The latch's share
       comes from ``benches/cells/strongarm_tb.sp`` at tt (about 0.5 mV).
   * - DR4
     - At ff the 0.8 to 1.2 code range tops out at 49.4 Ω, so calibration fails.
     - bring-up at ff
     - A code range of 0.75 to 1.35 of nominal conductance with 4 codes spare at each end,
       switch share 10 % at tt.
     - ``logic`` bench: ``cal.unreachable_reference_raises_cal_fail`` and
       ``top.unreachable_reference_sets_cal_fail_and_status`` cover saturation at both ends,
       ``cal_fail`` and its status code, and ``cal.replica_table`` and
       ``top.bring_up_with_replica_table`` calibrate against the replica table of each corner.
       ``blocks`` prints ``term_code`` and ``cal_fail`` at each corner.
       ``mismatch`` prints the calibrated code at each corner and the codes its seeds found:
       27 at tt, 43 at ss and 11 at ff, with every seed between 9 and 47 (with the earlier
       50 Ω termination target).
   * - DR5
     - The return-loss budget sat exactly at 8 dB at tt and gave 7.75 dB at ss.
     - return loss at ss
     - 330 fF in all on each pad at ss with 51.5 Ω, 100 fF besides the pad at tt.
     - ``blocks``, ``rl_min_db`` at the calibrated code at every corner (row ``return_loss``),
       with the driver wire loads doubled since the sign-off runs them that way: 8.61, 8.38 and
       8.84 dB at tt, ss and ff in the release run of commit 9c75db4 (README). ``make wireloads`` records
       the shift from single loads (0.24 to 0.31 dB).
   * - DR6
     - A single pole at 8.8 GHz rises in exactly 25 ps, so the plan's bandwidth failed the
       rise-time row.
     - rise time
     - 12.3 GHz overall and 16 GHz for the predriver, 18 ps at tt.
     - ``blocks``, ``rise_ps`` at every corner (row ``rise_time``).
   * - DR7
     - Both 4:1 muxes share the 2 GHz phases, so E and O change together and had no margin
       against the 8 GHz clock.
     - eye width, PRBS at ss
     - E and O are retimed by two CML latches, and the phases put their change a quarter
       period from both clock edges.
     - ``lane`` at every corner, and ``make phasescan``, which moves the clock over one period
       at tt, ss and ff (design description, "Phase scan", run on commit f7df778). From the
       81 ps working point the first bit in error lies 32.5 ps earlier and 29.4 ps later at tt,
       19.4 and 44.4 ps at ss, and 43.1 and 19.4 ps at ff. The data path through ``mux4`` and
       ``cmos2cml`` moves 28 ps over the corners while the clock path does not, so the plan's
       ±31 ps is not held at ss and ff, and tt misses it by 1.6 ps. It stands on the pending
       list as ``phase_margin``.
   * - DR8
     - The tap reached the pad 0.25 to 0.3 UI early, which cost about 1.3 dB of boost and
       made an ideal-tap AMI model optimistic.
     - eye at ss, AMI agreement
     - ``cml_dly`` delays the post-cursor data by the main path's latency, skew ±6 ps.
     - ``blocks`` prints ``tap_skew_ps`` at every corner: −2.36 ps at tt, −1.92 ps at ss and
       −2.50 ps at ff in the release run of commit 9c75db4 (README), with the driver wire loads doubled.
       The model takes a transistor pulse for every FFE code, so the tap's real timing is in
       each model eye, and ``lane`` prints the model's agreement with the transistor eye
       (7.9 % in height and 2.9 % in width at ss in the same run). The AMI filter carries the
       tap time fitted at the pads, 56.0 to 58.7 ps after the main edge (AMI fit on commit
       be562c3), and ``lane`` prints the AMI agreement (rows ``ami_height_agreement`` and
       ``ami_width_agreement``, 9.9 % and 2.7 % at ss in the same run).
   * - DR9
     - A 28 ps jitter budget left the model eye at 0.37 UI at 1e-12, under 0.40 UI.
     - model eye width
     - Deterministic jitter and duty error within 24 ps at ss.
     - ``blocks`` at ss gives a model eye of 0.778 UI at 1e-12 at the chosen code 4, and
       ``lane`` at ss a transistor eye of 0.90 UI (the release run of commit 9c75db4 (README)).
   * - DR10
     - The CS-CG midpoint sits near 0.23 V at ss, too low for an NMOS-input fb2.
     - overshoot and rise at ss
     - ``fb_shift`` lifts the midpoint by about 0.3 V into the same NMOS-input ``fb_gm``.
     - ``blocks``, ``fb_shift_vds_low_v`` and ``fb2_vds_low_v``, with ``overshoot_pct`` and
       ``rise_ps`` at ss.
   * - DR11
     - The pad's Rout is the trimmed termination in parallel with the driver's drain
       conductance, which the replica does not copy.
     - Rout low
     - cscg and ffe_leg output resistance above 2 kΩ a side.
     - ``blocks``, ``rout_min_ohm`` and ``rout_max_ohm`` at the pad with the driver biased,
       both sides in both data states, by current injection with the lanes held (rows
       ``rout_low`` and ``rout_high``). ``rout_low`` is missed by 0.14 Ω at ss with the 53.6 Ω
       termination target and FFE code 4, see LR3.
   * - DR12
     - A PMOS-input fb2 left 80 to 108 mV for two saturated devices, and the fb codes moved
       the DC current in the loads.
     - overshoot and rise at high fb codes
     - One NMOS-input ``fb_gm`` with the off units steered into a dummy pair.
     - ``blocks``, ``fb1_vds_low_v`` and ``fb2_vds_low_v`` over fb codes 0 and 7.
   * - DR13
     - With the trim residual the pulled pad is at 0.319 V at ss, and the steering switch
       sits in series with every unit.
     - de-emphasis, eye height at ss
     - Unit source, switch, CS and CG fit under 0.319 V at ss. The far-end 100 Ω does not
       move with ``rfac``.
     - ``blocks`` prints ``pad_low_v``, ``main_tail_low_v``, ``tap_tail_low_v``,
       ``cs_vds_low_v`` and ``cg_vds_low_v`` at FFE code 7 at each corner, and ``lane`` the
       same at the lane's code. Code 0 is covered by neither bench yet.
   * - DR14
     - A 5-bit code stepped 1.4 to 2.4 % of R, so the comparator's 3σ moved the code by two
       or three steps.
     - calibration offset
     - A 6-bit code over 0.75 to 1.35 of nominal conductance, step about 1 %.
     - ``mismatch`` bench at every corner. It runs the search on each seed's own table, so
       ``cal_shift_pct`` holds the code step as well as the offset.
   * - DR15
     - CMOS E and O cross at vdd/2, which starves the NMOS pair of the retiming latch.
     - eye width at ss
     - A ``cmos2cml`` converter in front of each retiming latch, counted in the energy.
     - ``lane`` at ss, and ``make phasescan``: at ss no bit is in error from 62.25 to 124.75 ps,
       19.4 ps before and 44.4 ps after the working point, which holds the ±15 ps that the plan
       gives ss. The error-free range reaches data offsets of +32.7 and −29.8 ps from the middle
       of the low half, so the latches behind ``cmos2cml`` take data to within about a
       picosecond of either clock edge at ss.
   * - DR16
     - E and O changing in the middle of the high half would swap every pair of bits.
     - PRBS at every corner
     - E and O change in the middle of the low half, and the bit order is checked.
     - ``lane`` compares every far-end bit with the bit sent, so a swapped pair fails it. On the
       logic side ``gearbox.lane_order_matches_lanes_from_serial`` and
       ``top.lanes_carry_prbs7_from_the_seed`` hold the lanes to ``larix.prbs.lanes_from_serial``.
   * - SR1
     - Nothing timed the gearbox's lane edges against the mux4 phases, so the joined
       transmitter could send bits in the wrong order while every row passed.
     - bit order of the joined lane
     - The mux4 window and its launch rule are stated in the design description, and the
       lane bench drives the lanes at that launch time.
     - ``lane`` at every corner. The gearbox's lane register runs on ``c90``, so the lanes
       change 125 ps after ``c0``, and ``gearbox.lanes_change_on_lane_clock_only`` and
       ``gearbox.lane_zero_carries_bits_0_8_16_24`` check its edge and order. ``flow`` holds the
       routed lanes to the window with output delays on ``c90`` at its slow and fast corners.
       In the release run of commit 9c75db4 (README) the lane had no bit in error at tt, ss and ff, and the routed logic had 15.6 ps
       of setup slack (on a lane output) and 21.1 ps of hold slack.
   * - SR2
     - The IBIS buffer and the AMI filter would both apply the driver's response, which
       doubles the edge and can scale the swing twice.
     - AMI eye for board teams
     - The AMI filter will carry only what the IBIS buffer lacks, with its gain defined to
       match, and its agreement rows are measured with the IBIS buffer in the impulse.
     - The IBIS buffer holds the tap-off edge and swing, and the AMI filter maps the code-0
       launched response onto each code's, so code 0 is the identity and the swing is applied
       once. ``lane`` forms the AMI eye from the IBIS buffer's own step through the channel
       (``larix.ibis.channel_step``) and prints its agreement with the transistor eye: 9.9 %
       in height and 2.7 % in width at ss in the release run of commit 9c75db4 (README).
   * - LR1
     - The output stage carried 6.55 mA at ss, 8.97 mA at tt and 11.15 mA at ff, because the
       tap_dac sinks took a diode-referenced gate while they sit in their knee at 0.06 to
       0.09 V at ss.
     - eye at ss, DR1, DR13
     - The reference flows down a 1:90 replica of the driver stack in ``bias``, and its top
       (``iref``) is the gate of the sinks. The CML stages and the predriver take ``nswing``
       instead (see LR2).
     - ``lane`` prints ``pad_current_ma`` at the lane's codes at every corner: 8.99 mA at tt,
       9.63 mA at ss and 8.71 mA at ff.
   * - LR2
     - At ss_low_rc the far-end eye was 48 mVppd and 0.71 UI. The predriver gave way first
       (gm3 swing 0.12 V against 0.36 V at tt), and every CML stage lost about 30 % of its
       swing.
     - eye at the crossings
     - Every resistor-loaded stage takes ``nswing``, whose current is 0.357·vdd over an on-die
       resistor of the same kind as the loads, so I·R holds over the resistor spread. The
       predriver loads are a quarter higher for gain at the hot slow corners.
     - ``lane`` at ss_low_rc, run by hand outside the sign-off: 99 mVppd and 0.72 UI, with
       0 of 127 bits in error (design notes, "Crossed corners").
   * - LR3
     - The CS-CG output resistance is 0.4 to 0.9 kΩ against the 2 kΩ of DR11, and the sides
       read 46.3 and 53.6 Ω at tt. Once the stack carries the full 9 mA at ss it falls to
       146 Ω (``benches/cells/stack_tb.sp``).
     - rout_low
     - The stack's resistance is not raised. A gain-boosted CG was tried on a static deck (see
       the design notes), but it needs new bias ports on ``cscg`` and was not carried into the
       lane. Calibration now trims the termination to 53.6 Ω instead of 50 Ω, to centre the two
       sides in the 45 to 55 Ω window, which brings the pulled pad at ss to within 0.14 Ω of
       45 Ω.
     - ``blocks`` prints ``rout_min_ohm`` and ``rout_max_ohm`` after calibration at every
       corner. With the 50 Ω target the lowest was 47.0 Ω at tt, 43.8 Ω at ss and 49.4 Ω at ff
       (clean-clone sign-off of commit a75a966). With the 53.6 Ω target
       ``python3 benches/bench.py blocks --workers 3`` gave 49.45 to 53.25 Ω at tt, 45.17 to
       52.34 Ω at ss and 52.76 to 54.74 Ω at ff at FFE code 3. At the FFE code 4 that the
       model then chose, ``signoff run signoff/larix.toml --release`` on commit 9c75db4 gives
       49.89 to 53.23 Ω at tt, 44.86 to 52.09 Ω at ss and 52.88 to 54.69 Ω at ff, so
       ``rout_low`` stays on the pending list.
   * - LR4
     - ``fb_gm`` draws its tails through the ``gm_stage`` loads, so the feedback's energy
       read as 0.0000015 pJ/bit and was charged to the Gm stages.
     - datasheet energy by block
     - Each block has its own ground return in the lane deck, and its energy is vdd times the
       mean return current. The total still comes from the supplies.
     - ``lane`` prints ``energy_NAME_pj_per_bit`` for every block and
       ``energy_returns_total_pj_per_bit`` beside the total.

Review of the release
---------------------

The release was read again, from a clean-clone sign-off of commit 4cfc864 and from the lane at
crossings of the ranges run outside the sign-off. The stack section and the PAM4 mode of the
plan were then read once more (PR1 to PR5). The rows below are the ones that the output stack
answers (PR3, PR4), with PR2, which the PAM4 data path answers, and PR1 and PR5, which the
level training answers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR1
     - At ss the pulled pad sat at 0.286 V with 10.06 mA on the pads, the main sink at
       0.040 V, the CS pair at 0.106 V and the CG at 0.128 V. The stack's own resistance fell
       to 146 to 410 Ω and ``rout_low`` read 44.86 Ω.
     - rout_low
     - 7.5 mA on the pads, and a gain-boosted CG whose loop holds the common tail at
       0.189·vdd, with the bias replica held at the same voltage. The termination target went
       back to 51 Ω.
     - ``blocks`` static stack at ss, 10 % over current: pad 0.360 V, main sink 0.113 V, unit
       sinks 0.102 V, CG 0.120 V, stack 1.61 kΩ at the design current. Rout after calibration
       48.6 to 50.4 Ω at ss (commit b80cbe7, and the release run in the README).
   * - RR2
     - FFE steps at ss of 2.23 dB for code 1 and 0.33 dB for code 7, because a unit steered
       into the ``ffe_leg`` tail carried more than one left in the starved main tail.
     - deemph_steps
     - Both tails sit near 0.12 V: the main tail by the boost loop, and ``ftail`` through a
       480-fin ``ffe_leg`` pair on 0.47 V gates.
     - ``blocks`` prints ``ffe_step_largest_ratio`` and ``ffe_step_smallest_ratio``: 1.28 and
       0.80 at tt, 1.14 and 0.92 at ss, 1.31 and 0.80 at ff (commit b80cbe7).
   * - RR3
     - With the tap off, code 0 read −0.44 dB at tt and −0.41 dB at ff.
     - deemph_range
     - Accounted for, not removed: the first bit of a run stands about 4 % under the rest
       because of the pad's own pole (200 fF on about 37.5 Ω), and it settles within two bits.
       Halving the pad capacitance halved the deficit.
     - Step runs of ``benches/blocks.py`` at tt with 200 fF and 100 fF pads (design notes,
       "Code 0 reads below 0 dB").
   * - RR4
     - At ss, 0.665 V, 105 °C with R −15 % and C +10 % the lane had no error but a far-end
       eye of 98.3 mVppd and 0.82 UI.
     - eye at the crossings
     - The device that sets ``nswing`` sits under a cascode at the tails' own drain voltage,
       so the CML and Gm tails carry their current at hot slow corners with low resistors.
       The crossing joined the project's own list as ss_low_r.
     - ``lane`` at ss_low_r, run by hand: see the crossings' table in the design notes.
   * - RR5
     - The current source of ``fb_shift`` kept 1.5 mV at tt and 17.5 mV at ss.
     - fb2 at every corner
     - A smaller lift from wide ``pmos_slvt`` followers, and a diode clamp on each output
       that takes the source current once the released side passes about 0.5 V.
     - ``blocks`` prints ``fb_shift_vds_low_v``: 0.136 V at tt, 0.119 V at ss and 0.177 V at
       ff (commit b80cbe7).
   * - PR3
     - The pulled-pad budget counted three devices but the steering switch is a fourth, and
       the pad current may run 10 % over. At 7.5 mA and 10 % over only 0.105 V a device is
       left.
     - stack budget
     - The boost loop fixes how the drop is shared: the tail target sets the sinks' share,
       the CS pair takes what its gate leaves it, and the CG gets the rest. The steering
       switches are 220 fins, 10 mV at ss.
     - ``blocks`` static stack with the reference raised until the pads carry 10 % over
       (8.1 to 8.2 mA at ss). The CS pair at code 7 keeps 0.081 V and stands on the pending
       list (commit b80cbe7).
   * - PR4
     - With the raised midpoint the released side of ``fb_shift`` rose to 0.59 to 0.61 V at
       ss and its source kept 0.055 to 0.075 V.
     - fb_shift headroom
     - The lift is set from the pulled side (0.18 V at ss) and the released side is clamped,
       so both midpoint levels fit at ss and ff.
     - ``blocks`` ``fb_shift_vds_low_v`` and ``fb2_vds_low_v`` at fb codes 0 and 7 (RR5).
   * - PR2
     - One drive for both modes either left the NRZ eye near 75 mV at ss or compressed the
       PAM4 outer level by 27 %.
     - PAM4 drive
     - ``pam4_sum`` gives NRZ its own sink, and PAM4 an outer level of about 40 % of the NRZ
       swing, with a 5-bit trim of half-fin steps that the level training sets at each
       corner.
     - ``lane`` eye at ss and ``pam4`` RLM and trained trim codes at tt, ss and ff in the
       clean-clone CI run of commit 6a1b2b1 (README, Results).
   * - PR1
     - The complementary pattern 0, 2, 2, 2 with the comparator's inputs also swapped hands
       the comparator the input of the first search, so a 6.8 mV offset stays whole. With
       that slip planted, the logic bench's planted-offset cases trained to codes with a
       static RLM down to 0.62 on the level tables.
     - pam4_rlm
     - ``larix_level_cal`` makes one inversion only: the complementary pattern with the
       inputs as they are (``level_chop`` low), or the same pattern with the chopper of
       ``level_sense`` swapped (``level_chop`` high), and inverts the answer in either. Both
       searches walk in from the ends of the range, so the comparator's ±0.9 mV of hysteresis
       cancels too.
     - Logic bench ``level_cal.planted_offset`` and ``top.pam4_planted_offset`` with ±6.8 mV
       at every corner and both methods, and the fault ``level_search_inputs_swapped``, which
       makes them fail, both in the clean-clone CI run of commit 6a1b2b1. In that run the
       mismatch bench's ``level_rlm_at_3sigma`` from the 30 seeds of the level comparator was
       0.984, 0.998 and 0.987 at tt, ss and ff.
   * - PR5
     - After a change from PAM4 to NRZ the training pattern reaches the pads as 1, 0, 0, 0,
       both searches saturate and ``level_fail`` stops NRZ bring-up.
     - NRZ bring-up after a mode change
     - ``larix_seq`` trains only on entry into PAM4. NRZ holds the trim code, never trains, and
       reads ``level_fail`` as 0.
     - Logic bench ``top.pam4_nrz_pam4_without_false_failure``, in the clean-clone CI run of
       commit 6a1b2b1.

Review of the PAM4 lane
-----------------------

The PAM4 lane was read again from the clean-clone CI run of commit 0d1975f, and the runs of the
sign-off were timed from its run folders. RV4 below is the sign-off's own time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV4
     - CI took 45.6 minutes against the 30 minutes it aims at. The pam4 runs started 20
       minutes in, last in the rows' order, behind a load of 35 to 43 on 8 cores, and moving
       the PAM4 rows first only moved the tail, so the CPU time itself had to fall.
     - CI time
     - The blocks bench, the model's pulse runs and the held levels run the driver without its
       four ``mux4`` cells, which took two thirds of every transient. The circuit faults are
       aimed at the static bench at tt and the lanes' window at the synthesis timing bench, in
       place of whole pam4, blocks and flow runs. The replica transient steps only through the
       codes near the trip. Every bench prints its CPU time.
     - ``.ci/run`` on a clean clone of commit ab44b7b, 26 min 29 s and 145 CPU minutes (design notes, "Sign-off time").

Review of the PAM4 lane's swing and linearity
---------------------------------------------

The landed PAM4 lane was run outside the sign-off with its MSB and LSB paths apart and at
crossings of the ranges (RV1 to RV3), a first amendment that kept one chain and trained its
drive against a reference was read by a reviewer (AR1 to AR5), and the plan that replaced it,
two fully switched segments of the driver, was read once more (SR1 to SR5). No limit was eased.
The runs that cover the fixes are the clean-clone CI run of commit d34bfa5 and ``make
crossings`` on the same cells (``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Far-end RLM 0.917 at ff and 0.906 at a cold fast crossing, with a static RLM of 0.98 to
       0.998 at the trained code.
     - ``pam4_rlm``
     - The levels are made by currents in two fully switched segments of the driver, so the
       transitions add and the static levels predict the far end.
     - Row ``pam4_rlm`` at every corner, and the pam4 bench at the six crossings.
   * - RV2
     - The 0 to 3 transition peaked 6 %, 14 % and 21 % short of the MSB and LSB responses
       summed at ss, tt and ff, growing with the swing.
     - linearity
     - As RV1.
     - ``superposition_error_pct`` of the pam4 bench at every corner, row
       ``pam4_superposition`` (±3 %).
   * - RV3
     - Static outer level 73, 99 and 128 mV at ss, tt and ff, and 49 mV at a hot fast
       crossing, where the worst eye fell to 19.6 mV.
     - PAM4 eye
     - As RV1. The levels follow the reference current and the calibrated termination.
     - ``outer_level_error_pct`` at every corner and crossing, row ``pam4_outer_level``
       (±15 %, SR5).
   * - AR1
     - A reference of the fixed reference current through a load-kind resistor moves ±15 %
       with the resistors while the pad level it sets does not.
     - amendment
     - Superseded: there is no amplitude loop.
     - RV3's runs.
   * - AR2
     - The superposition error grows with the square of the level, so no trained drive ahead
       of the chain meets both the eye row and the linearity budget.
     - amendment
     - Superseded: fully switched segments have no such trade.
     - RV2's figure.
   * - AR3
     - At one crossing the outer level fell from 128 to 49 mV between −40 and 105 °C, so a
       code trained at bring-up drifts as the lane warms.
     - PAM4 eye over temperature
     - Superseded: the segments' levels do not follow the chains' gain.
     - The pam4 bench at ff with R −15 % and C −10 %, trained at 25 °C and run at −40 and
       105 °C on the codes found there (``make crossings``).
   * - AR4
     - A constant-level pattern puts the transmitter's own offset into a trained amplitude.
     - amendment
     - Superseded with the amplitude loop. The trim training keeps its complementary pattern,
       which cancels level offsets.
     - Logic bench planted-offset cases.
   * - AR5
     - At a lower, linear level the trim signal stepped 0.5 to 0.6 mV a code, so the
       comparator's 3σ trip moved each search 12 to 14 codes.
     - training range
     - The trim is sized from each corner's crossing, the 3σ trip over the step at the real
       level and the loops' residue, with two codes spare at each end. Its step is 8 fins, 1.6 %
       of a unit.
     - ``level_rlm_at_3sigma`` of the mismatch bench at every corner, and the logic bench.
   * - SR1
     - A 1/3 copy of the chain triples its resistors but not the fixed wire loads, about 13 ps
       of skew over the chain.
     - inner-eye jitter
     - gm1, gm2 and the feedback cells are the same half-size copies in both segments, and
       only gm3 and the stacks split 2:1.
     - ``segment_skew_ps`` of the pam4 bench at every corner with doubled wire loads, row
       ``pam4_segment_skew`` (±3 ps), and ``nrz_segment_skew_ps`` of the blocks bench.
   * - SR2
     - Each stack's boost loop holds its own tail, so a 24 mV σ loop offset moves the LSB
       weight by 4 to 13 % σ.
     - training range
     - Two-stage loops with PMOS inputs on the tails and large stacked devices, the LSB loop
       held to the MSB tail.
     - ``loop_weight_error_pct`` of the mismatch bench at every corner, row
       ``loop_weight_offset`` (5 %).
   * - SR3
     - A ±8 % trim spans ±4.5 mV against the comparator's 3σ of 7.2 mV.
     - training range
     - 5 bits of 1.6 % of a unit a step, about ±24 % of a unit.
     - Mismatch bench training at the trip ±3σ, logic bench planted-offset cases.
   * - SR4
     - A second stack cell adds its own wire loads to each pad and lowers the return loss.
     - return loss
     - Both stacks sit in one ``cscg`` on one pad net with one set of wire loads, the full
       cell's width split 2:1.
     - Row ``return_loss``, and C_comp of the IBIS view.
   * - SR5
     - A ±5 % outer level is tighter than the pad current's 10 % and Rout's 45 to 55 Ω it
       rests on.
     - budget
     - ±15 %, with the loops' offsets counted.
     - Row ``pam4_outer_level`` at every corner and crossing, and ``pad_current_offset`` for
       the offsets.

Review of the two-segment driver
--------------------------------

The released two-segment driver was run outside the sign-off with symbols 3 and 0 held at four
corners, and with one 3σ draw on the bias replica at ss, and the phase scan's tables were read
(RV5 to RV7). The changed plan was then read once more (RV8 to RV12). No limit was eased. The
runs that cover the fixes are the clean-clone CI run of this change's final commit, named in the
README, and ``make crossings`` on the same cells (``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV5
     - With symbols held, the CS pairs steered 1.01, 0.95, 0.96 and 0.84 of the pad current
       at tt, ss, ff with 105 °C and R −15 %, and ss with 0.665 V, 105 °C and R −15 %, while
       the pad current held within 4 %, so the outer level's −10 % and −18.9 % were switching
       losses.
     - levels, NRZ eye at hot corners
     - gm3 pairs of twice the fins and fb1 at 0.4 of its current, so gm3 steers its whole tail
       and the CS gates swing about 0.36 to 0.4 V at the hot slow corners. The tap legs are 400
       and 133 fins on a ``cml_dly`` output 30 mV higher and 0.24 V a side.
     - Rows ``switched_fraction`` (0.98) of the static bench at tt, ss and ff, with each pair's
       figure, and the static bench at the six crossings (``make crossings``).
   * - RV6
     - The 20-fin bias replica and its 16-fin drain loop moved the pad current 33.5 to 35.4 %
       at 3σ, and one 3σ draw took the NRZ eye at ss from 135 to 115 mVppd.
     - ``pad_current_offset``, NRZ eye
     - A 397-fin replica at twenty references, its ratio set by long stacks of large devices
       on resistors, its drain held by a two-stage loop of 1280-fin sides.
     - Row ``pad_current_offset`` at tt, ss and ff (mismatch bench, 30 seeds), and the static
       decks of every bench at every corner with no node set.
   * - RV7
     - The half-rate window of ±31 ps is the whole half period and left no room for the data
       path's shift with the corner.
     - eye width, PRBS at the corners
     - One c0-to-CK delay with ±15 ps each side at every corner and crossing.
     - Not built yet: short transients at the delay and ±15 ps at every corner and crossing,
       and ``make phasescan``. ``phase_margin`` stands on the pending list.
   * - RV8
     - Raising a linear gm3's swing moves the CS on-side gate by 35 to 75 mV against about
       15 mV of room in the stack at ss, and no one fixed gate level serves FFE codes 0 and 7
       at ss with or without 10 % over current.
     - stack headroom, ``stack_cs_code7``
     - A loop in ``cscg`` holds the CS gate level at a CG replica on a 0.43·vdd divider by
       drawing a common current out of gm3's outputs, and the CG clamp is a CG copy on a
       0.44·vdd divider.
     - The blocks bench's stack and tail figures at tt, ss and ff and at the six crossings, and
       the switched fraction of the static bench.
   * - RV9
     - 7.18 mA, an 8 % 3σ draw and a 0.97 fraction give −14.6 % to −19.1 % of outer level,
       outside ±15 %.
     - ``pam4_outer_level``
     - Pad current recentred (397 fins under 1500), switched fraction 0.98, the band split into
       ±7 % systematic and 8 % mismatch.
     - Rows ``pad_current_low`` and ``pad_current_high`` (7.275 to 7.725 mA) of the static bench,
       ``pam4_outer_level`` and ``pad_current_offset``, and the crossings.
   * - RV10
     - At an outer level 15 % low the comparator's 3σ trip takes about 15 % of weight, and
       with the loops' residue and spare codes the search passes ±22.4 %.
     - ``pam4_level_trained``
     - Trim steps of 9 fins, −27 % to +28.8 % of a unit.
     - The level training at ss with 0.665 V, 105 °C and R −15 % with the trip 3σ either side
       (design notes, "Levels held"), and ``level_rlm_at_3sigma`` of the mismatch bench.
   * - RV11
     - A plain mirror's replica drain sits a Vgs above the sinks' 0.13 V, and at the knee the
       copy moves 10 % or more before any mismatch.
     - pad current
     - The replica keeps a loop that holds its drain at the sinks' drain voltage.
     - As RV6 and RV9.
   * - RV12
     - The corner runs carry no mismatch, so the serializer copies' own timing spread is not
       in the measured window.
     - eye width
     - The window less the copies' 3σ timing spread from a seeded run.
     - Not built yet: a seeded mismatch run of the serializer cells at ss. It stands on the
       pending list.
