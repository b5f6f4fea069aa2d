Design review
=============

The plan was reviewed before design work. Each fault below is covered by the test or run named beside it. Where that test or run is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With ngspice's default gmin of 1e-12 S the released LNA gates sit at a gmin divider after ``.op`` (0.1 V against 0.45 V), and the ac gain reads tens of dB low.
     - critical
     - ``gmin=1e-18`` in every configuration and deck, junction areas on every device.
     - The ac bench printing the released gate offsets and the LNA supply current, with rows of our own at 3 mV. Not built yet.
   * - R2
     - A 2 uA follower into 21 to 27 pF on vbn settles too slowly for a decision two cycles after the code change, so about one search in ten ends outside 10%.
     - critical
     - The follower runs at 10 uA or more while cal is high and moves under 0.5 mV at release.
     - The cal bench (vbn error at each decision, follower shift at release, logic code against control-block code), and a make target sweeping iref. Not built yet.
   * - R3
     - Flicker noise forces 1000 to 1500 um² input devices, whose gate capacitance lowers the feedback factor and raises the noise.
     - major
     - Flicker budgeted with device area, gate capacitance carried into the feedback factor.
     - The noise bench printing flicker and thermal parts of the input devices, and the lna block bench's own noise. Not built yet.
   * - R4
     - Power-up charges the C1 arrays through the electrode, a 14 mV common-mode step that the LNA amplifies by 50 after an early release.
     - critical
     - en rises at least 50 ms after the supply, and the datasheet states the wait.
     - The function bench holding en low for 50 ms and printing the input common mode at the fall of cal and the output common-mode drift. Not built yet.
   * - R5
     - With a 100 fF C4 the PGA sets the lower corner and its MIM mismatch brings CMRR near 53 dB.
     - major
     - C4 of 200 fF, C3 of 4 pF, PGA pseudo-resistors of at least twice the LNA's resistance.
     - The lna and pga block benches printing each block's lower corner, and the cmrr bench's 20 samples. Not built yet.
   * - R6
     - Comparator mirror drain mismatch, PMOS leakage on NMOS gates, short switches, asynchronous en release, a floating comparator node and fixed bridge levels.
     - minor
     - Cascoded mirrors, NMOS switches only on NMOS gates, long switches, synchronised en release, a clamped comparator node, bridges at {vdd} through the kit's buffer cells.
     - The logic's reset test, the cal bench at ff_hot and the power bench. Not built yet. The en synchroniser is in ``rtl/cal_sar.sv``.
