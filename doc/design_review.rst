Design review
=============

The plan, and later the first block cuts joined together, were reviewed for faults that a concrete case can show. Each finding below names its fix and the bench or run that covers it. Rows of our own in ``signoff/channel.toml`` hold the figures named here, and anything still unmet stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With ngspice's default gmin of 1e-12 S the released LNA gates sit at a gmin divider after ``.op`` (0.1 V against 0.45 V), and the ac gain reads tens of dB low.
     - critical
     - ``gmin=1e-18`` in the configuration, junction areas on every device, and every junction on a released node on its driven end. The small-signal benches solve at 1e-14 S (``benches/channel_static.inc``), which then only parallels the pseudo-resistors.
     - The ac bench prints each released gate offset and the LNA side currents, and rows ``gate_offset_*`` hold the offsets within 3 mV at every corner. The ac gain and the function gain agree at tt. The default-gmin reading is in ``doc/design_notes.md``.
   * - R2
     - A 2 uA follower into 21 to 27 pF on vbn settles too slowly for a decision two cycles after the code change, so about one search in ten ends outside 10%.
     - critical
     - A two-stage follower whose first stage runs the same in both modes, with 16 output segments of 0.45 uA while cal is high and two after release, so that its offset stays inside the calibration; LNA switches of w=0.5 l=0.5, so that the gates and vbn settle as one load; a zero resistor of about 230 kohm, so that vbn does not ring at ss_cold.
     - The cal bench prints the vbn error at each decision (``vbn_error_mv``), and the follower shift once vbn has settled after release, with rows ``vbn_settle`` (0.4 mV) and ``follower_shift`` (0.5 mV) at every corner. ``make cal-sweep`` runs the cal bench over 21 values of iref at each corner (``doc/calibration.md``).
   * - R3
     - Flicker noise forces 1000 to 1500 um² input devices, whose gate capacitance lowers the feedback factor and raises the noise.
     - major
     - Flicker budgeted with device area, gate capacitance carried into the feedback factor.
     - The noise bench splits the input noise into its 1/f and white parts by a fit of the density (``irn_flicker_uvrms``, ``irn_white_uvrms``, ``irn_corner_hz``), and the lna block bench prints its own noise.
   * - R4
     - Power-up charges the C1 arrays through the electrode, a 14 mV common-mode step that the LNA amplifies by 50 after an early release.
     - critical
     - en rises at least 50 ms after the supply.
     - The function bench holds en low with the clock off for 50 ms and prints the input common mode at the fall of cal and the LNA output common-mode drift over the tone.
   * - R5
     - With a 100 fF C4 the PGA sets the lower corner and its MIM mismatch brings CMRR near 53 dB.
     - major
     - C4 of 200 fF, C3 of 4 pF, two stacked pseudo-resistors in the PGA.
     - The lna and pga block benches print each block's lower corner, and the cmrr bench runs its 20 samples.
   * - R6
     - Comparator mirror drain mismatch, PMOS leakage on NMOS gates, short switches, asynchronous en release, a floating comparator node and fixed bridge levels.
     - minor
     - Cascoded mirrors, NMOS shorting switches on every LNA and PGA gate, each in its own p-well with its body on the driven end, long switches in the PGA (the LNA's are w=0.5 l=0.5, with both ends at one voltage once released), synchronised en release, a clamped comparator node, bridges at {vdd} through the kit's buffer cells.
     - The cal bench at every corner and the power bench, which averages its current from 0.2 to 1.2 ms after release. The logic bench's reset test in Icarus (row ``logic_reset``) and its testbench (row ``logic_bench``), which checks every bit of the search against cmp as the synchroniser saw it.

Review of the first block cuts
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The logic read all zero under d_cosim, because d_cosim fills a vector from its most significant bit and the instance listed clk first.
     - critical
     - The instance lists ``[dcmp den dclock]`` and ``[ddone dcal dd7 ... dd0]``, most significant first.
     - The cal, power and function benches, which run the logic through d_cosim.
   * - B2
     - The replica (2 x 62.5/4) was no copy of an LNA side, so the calibrated LNA would draw about 40 uA.
     - critical
     - The replica is half of one side, built from the LNA's own unit devices with half-width cascodes on the same vcn and vcp.
     - The cal bench prints the LNA side current after release against twice iref, held within 10% by row ``lna_side``.
   * - B3
     - The cascode biases starved the input devices (72 to 87 mV of NMOS drain).
     - major
     - vcn and vcp copy each LNA cascode's own gate-source voltage plus a small drop.
     - The lna block bench takes vcn and vcp from bias_casc and prints both input devices' drain voltages, held at 0.15 V or more by rows ``lna_nmos_vds`` and ``lna_pmos_vsd``.
   * - B4
     - Bias start-up took 41 us with a 1.05 V overshoot of vbn.
     - critical
     - A stronger idac branch built from copies of the unit device, a DAC sink cascoded on vcn, a start-up pull-down on idac of about 0.65 uA that stops within 7 mV of the operating point, and follower lines that copy iref, so that the follower is biased before the DAC output rises.
     - The startup bench at every corner, from a 0 V supply with the real bias blocks: row ``startup`` and row ``vbn_overshoot`` (50 mV).
   * - B5
     - The released operating point fell back to a transient op without an error and printed nonsense near 1e15 ohm.
     - critical
     - Every released solve is seeded with ``.nodeset`` from the cal-state solution, and the small-signal benches solve at 1e-14 S of gmin, which only parallels the pseudo-resistors; at 1e-18 S no seeding, iteration limit or ngspice homotopy converged at 0 C (``doc/design_notes.md``).
     - Each small-signal bench prints the LNA and PGA current released against the cal state (``core_shift_pct``), held within 1% by rows ``core_shift_*`` at every corner, at 0 C and over the cmrr bench's 20 mismatch samples. Row ``hold_ss70`` holds the LNA current 10 ms after release at ss 70 C 1.6 V within 10% (hold bench, a transient from the cal state).
   * - B6
     - The PGA's released gates sat 81 to 149 mV from the outputs, because a pseudo-resistor well and the switch bodies sat on floating or gate nodes.
     - major
     - Every well of the feedback path and each switch's body go to the driven output.
     - The ac bench's PGA gate offsets and the pga block bench, within 3 mV at every corner and at ss 70 C 1.6 V. The planted fault ``tests/faults/pga_switch_body_on_vss.patch`` puts one switch body back on vss, and row ``pga_gate_offset_p_ss70`` catches it.
   * - B7
     - An ideal 1 ohm resistor passed iref to the comparator, the follower moved 0.59 mV at release at ss_cold, a simulator log was committed, and vlnggen's flags reached ngspice.
     - minor
     - The comparator takes the reference gate through a port, the follower segments are matched, logs are ignored, and the Makefile passes the flags after ``--``.
     - The cal bench's follower shift at every corner (row ``follower_shift``).

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The calibration budget left out vbn settling and comparator delay at the sampling instant, so a trial 4% below the reference could read high and end 10.5% low.
     - major
     - The comparator's reference sits 2.5% above iref, half a step, which centres the quantization error. vbn settling and comparator delay together stay under 2% of current at the sampling instant.
     - The cal bench's vbn error at each decision, and the comparator bench's flip time for a 2% imbalance. ``make cal-sweep`` runs the cal bench over 21 values of iref from 0.8 to 1.2 times nominal at each corner, recorded in ``doc/calibration.md``.
   * - C2
     - Leakage times pseudo-resistance is worst at slow process and 70 C, where a released NMOS gate 36 mV low would cost about 60% of the LNA current.
     - major
     - Every junction on a released path sits at zero bias, with wells and switch bodies on the driven end.
     - Rows ``gate_offset_*_ss70`` hold the released gate offsets within 3 mV at ss 70 C 1.6 V, rows ``mismatch_*_offset_*`` over 20 mismatch samples, and row ``hold_ss70`` the LNA current 10 ms after release at ss 70 C within 10%. ``make crossings`` runs the block benches at ss 70 C 1.6 V, ff 0 C 2.0 V, ff 70 C 1.6 V and with the passives against the transistors, recorded in ``doc/crossings.md``.

Review of the signed-off channel
--------------------------------

The channel that met every row was run beyond its rows: artifacts and electrode-offset steps, slow supply ramps, supply steps after release, en high from time zero and a fresh clone's ``make demo``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - After a 50 mV, 0.5 ms differential artifact the output was still -466 mV at 100 ms at tt, and a 10 mV electrode-offset step left it beyond 0.1 V for 5 s, because the gates pumped while the outputs clipped drain through 4e13 to 1.6e15 ohm.
     - major
     - Fast settle: the LNA and PGA switches move to a new input ``short``, which cal_sar drives from cal or from its new input ``settle`` once the code is held. The PGA's switches open 16 us after the LNA's (16.3 us at tt, pga_release bench, 2026-12-24), so the PGA takes up what the LNA moves while the electrodes give back the charge that closing the LNA's switches passed them.
     - The artifact bench at every corner, rows ``artifact_offset`` and ``artifact_gain`` (50 mV pulse) and ``offset_step_offset`` and ``offset_step_gain`` (10 mV step), with row ``settle_vbn`` on vbn through fast settle. The planted fault ``tests/faults/pga_switches_on_cal.patch`` leaves the PGA on cal, and row ``artifact_offset`` catches it. ``make artifact-record`` runs the bench without fast settle, recorded in the datasheet.
   * - D2
     - On a 1 ms supply ramp the reference node sat at vdd until vdd reached 1.4 V, because the reference diode's cascode gate was vcn. The supply peaked at 416 uA and vbn overshot by 92 mV at ss_cold.
     - major
     - A reference diode that takes iref with no other bias, and follower lines that stay off until the bias is valid.
     - The startup bench on ramps of 5 us, 1 ms and 10 ms at every corner, rows ``startup_overshoot_ramps``, ``startup_supply_peak`` and ``startup_ready``. The locked row ``startup`` stays on the 5 us ramp.
   * - D3
     - A 100 mV supply step after release left the LNA current 10% low 98 ms later, through the released gates' coupling to the outputs.
     - minor
     - Fast settle after a supply event, and the supply-step tolerance in the datasheet.
     - The supply_step bench at every corner, row ``supply_step_lna`` (2%, 1 ms after fast settle).
   * - D4
     - With en high from time zero, cal_sar's outputs were unknown in Icarus, and in silicon the channel could be released at a random code.
     - minor
     - The analog macro drives ``ready``, high once the bias is valid, and cal_sar holds its reset while ``ready`` or en is low.
     - The reset test's instance with en high from time zero and ``ready`` rising later, and the logic testbench's cases of ``ready`` falling mid-search (rows ``logic_reset`` and ``logic_bench``). The startup bench prints when ``ready`` rises against the bias settling.
   * - D5
     - ``make demo`` failed on a fresh clone, because nothing drew the core first.
     - minor
     - The demo target draws the layout, and writes a picture of the function run (supply, cal, code and output tone) beside its figures.
     - ``make demo`` on a fresh clone.

Review of the second release's plan
-----------------------------------

Findings P1 to P5 belong to the gain steps and the second channel. Rows named here sit in ``signoff/channel.toml`` (P3, P4) and ``signoff/dual.toml`` (P1, P2, P5).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Twenty mismatch samples of a two-channel search with the logic need about 164 core-minutes at tt, which does not fit CI.
     - major
     - The 20 samples come from the control-block search, one search with the logic runs at each corner, and 20 seeds of it are a make target.
     - Rows ``mismatch_lna_side_a`` and ``mismatch_lna_side_b`` over 20 samples at tt (mismatch bench of dual, control-block search); rows ``cal``, ``vbn_settle``, ``lna_side_a``, ``lna_side_b`` and ``follower_shift`` from one search with the logic at each corner (cal bench of dual); ``make dual-seeds`` for the 20 seeds with the logic, recorded in ``doc/calibration.md``; CI's run time in the README.
   * - P2
     - Doubling the follower's output segments for two channels halves its internal pole and uses up the ss_cold settling margin.
     - major
     - The compensation scales with the load: about half the zero resistor, twice the Miller capacitor and the first-stage tail.
     - Row ``vbn_settle`` at every corner (cal bench of dual, 0.34 mV worst at ss_cold), rows ``follower_shift`` and ``settle_vbn`` for release and fast settle, and the dual cal bench at iref of 1.2 uA, recorded in ``doc/design_notes.md``. Every output segment scales with the load as well, not only the compensation (``spice/bias_dac.spice``, parameter ``lnas``).
   * - P3
     - A 66 dB step would clip on local field potentials and keep about 10% of band margin.
     - minor
     - The steps go down from 60 dB (42, 48, 54, 60) by switching C4 units, and the unselected units' 1.4 pF is carried into the 60 dB step.
     - Rows ``gain_42``, ``gain_48``, ``gain_54``, ``f_high_steps``, ``f_low_steps`` and ``noise_steps`` at every corner (ac and noise benches at ``gain_step``), and the locked rows ``gain`` and ``f_high`` at 60 dB with the unselected units on the gate.
   * - P4
     - Gain switches near mid-supply barely conduct at 1.6 V.
     - minor
     - Transmission gates of low-threshold devices with their bodies on the driven node.
     - Row ``pga_pm_42`` at every corner (loop bench), and rows ``step_tone_42``, ``step_tone_48``, ``step_tone_54`` and ``step_tone_60``, each step's gain on a 1 mVpp tone in transient at ss_cold (step_tone bench).
   * - P5
     - A 5% target for each channel's current after one search cannot be met with the comparator's own spread and the replica's area.
     - minor
     - The target is 8%, within the 10% limit.
     - Rows ``mismatch_lna_side_a`` and ``mismatch_lna_side_b``: -3.01 to +1.76% over 20 samples at tt. One LNA side against the replica over 80 mismatch samples at the LNA's current density reads -1.23 to +1.11% (``make device-mismatch``, recorded in ``doc/design_notes.md``).

Review of the second release
----------------------------

The second release was run beyond its rows in copies of its benches, with lna_core extracted, and its netlists and benches were read for device-level faults. Findings that a later part of the third release builds are marked not built; their test or run is the one that part will add.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The junctions across C4 and C2 distort low-frequency signals at 70 C: 6.6% THD at 30 Hz at the PGA's 60 dB step, against 0.50% at 1 kHz.
     - major
     - Not fixed. At 70 C the feedback resistance is the zero-bias junctions on each gate node, not the pseudo-resistor's channels, and a junction is linear over about 34 mV only. Three attempts are recorded in the rows ``lf_thd_42_70`` to ``lf_thd_60_70``, and ``doc/design_notes.md`` gives the analysis. A reference for each gate that follows its output's DC and not its signal, such as a DC servo, is the way left.
     - Rows ``lf_thd_42`` to ``lf_thd_60`` (lf_thd bench, THD of a 30 Hz tone at each step's input range within 1%, tt and ss_cold) pass: 0.68 to 0.81% at tt and 0.21% at most at ss_cold. Rows ``lf_thd_42_70`` to ``lf_thd_60_70`` (every corner at 70 C) read 6.9 to 8.2% and stand unmet in ``signoff/pending``. ``make input-range`` now sweeps 10 Hz to 10 kHz on the same bench.
   * - E2
     - Isolated p-wells carry no junction to their deep n-well, and a pga bench with those junctions added converged to a point that broke Kirchhoff's current law at an output by 73 nA, which the supply check did not see.
     - major
     - Every isolated p-well now carries its junction to the deep n-well at vdd, and each deep n-well its junction to the substrate: the PGA's gain and shorting switches (areas estimated), and the LNA's four switches (areas from the drawing), whose diode_pd2nw lines are gone. The combined library's diode_pw2dn carries 9e-10 ohm of series resistance, which made the false solution, so the kit's no-resistor form of the same junction is used. Every released solution writes the drain current of every device (``show all : id``), and ``clinicfront/measure.py balance`` compares the PMOS and NMOS cascode currents at each LNA and PGA output, read from the netlist that was simulated, extracted or not.
     - Rows ``balance_ac``, ``balance_ac_temps``, ``balance_noise``, ``balance_cmrr`` (20 samples) and ``balance_loop`` in ``signoff/channel.toml``, and ``balance_ac``, ``balance_noise`` and ``balance_mismatch`` (20 samples) in ``signoff/dual.toml``, each within 0.1% of the branch current, with the junctions in place.
   * - E3
     - The PGA's release delay is 15.7 us at tt and 17.5 us at ss_cold, where a comment and this table stated 45 us, and no row holds it.
     - minor
     - The delay stays at 16 us, which leaves under 1 mV of the electrode's return at the output and stores less of the input than a longer one. The ramp source is a w=5 l=5 low-threshold PMOS carrying 25 nA at every corner into 0.6 pF, and the netlist, the datasheet and this table give the same figure.
     - Row ``pga_release_delay`` at every corner (pga_release bench, 12 to 21 us): 16.3 us at tt, 16.8 us at ss_cold and 15.6 us at ff_hot (2026-12-24).
   * - E4
     - ``ready`` rises before the supply is final on a 100 ms ramp, and a dip to 1.5 V leaves it high with the LNA current 9.7% off.
     - major
     - Not built. ``ready`` held low until the supply has stopped rising inside its range, and dropped on a dip below it.
     - Not built: the startup bench on a 100 ms ramp, a calibration bench from power-up with en high, and a supply-dip bench with the logic, each with a row on the LNA current.
   * - E5
     - After a monophasic pulse the electrode's own charge keeps the output moving after fast settle, and fast settle stores the input present as it ends.
     - minor
     - Not built. The datasheet states the figures; no circuit change.
     - Not built: a charge-balanced 200 mV pulse at every corner, and the datasheet's figures.
   * - E6
     - ``short`` falls in the same cycle as ``cal``, so the LNA's switches open while the follower's extra segments turn off.
     - minor
     - Not built. ``short`` falls one cycle before ``cal``.
     - Not built: the logic testbench's check of the order, with the cal bench's LNA side row.
   * - E7
     - Smaller faults: an ideal 0 V source inside the LNA subcircuit, documents that disagree with the netlists, the gain_change bench's early en, and ``make demo`` failing on a fresh machine for want of matplotlib.
     - minor
     - ``.ci/run`` installs matplotlib and runs ``make demo`` after ``make check``. The zero-volt source is gone, and the benches read the LNA's current from its PMOS cascodes, named from the simulated netlist (``clinicfront/measure.py probe``). The documents were read against the netlists and benches and corrected. The gain_change bench raises en 50 ms after the supply.
     - ``make demo`` on the fresh clone in CI, which must write ``build/demo/function_tt.png``. The LNA side and shift rows of the cal, hold and supply_step benches and of dual's cal bench, and the core shift rows of the small-signal benches, on the cascode currents. Rows ``gain_change_before``, ``gain_change_after`` and ``gain_change_offset`` with en at 50 ms.
   * - E8
     - Crosstalk rows read the simulator's floor with ideal rails, and differential PSRR (66.3 dB worst of 8 samples at tt) has no row.
     - minor
     - Not built. A PSRR bench, and dual's benches on a shared supply and ground resistance.
     - Not built: PSRR rows at 1 kHz, worst of 20 samples at tt and nominal at every corner, and the crosstalk rows on shared rails.
   * - E9
     - ``ready`` guards the search only with iref already up as the supply ramps, and the PGA's common-mode loop needs its 2 pF load; the documents claimed more.
     - minor
     - The datasheet and README state both conditions.
     - None: documents only.

The sign-off itself took over an hour on 8 cores. Its small-signal benches now set the trim code by ``alter`` between the search's trials instead of setting the circuit up again, every ``op`` goes straight to gmin stepping (``option noopiter``), the cmrr bench's common-mode drive is set by ``alter``, the model bench fits all four gain steps in one run per corner from one lna bench, and the fault of a missing C2 unit is caught by the lna bench's gain row instead of by the model bench. The README gives CI's time and each bench's share.
