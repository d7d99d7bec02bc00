Design review
=============

Before any circuit was drawn, the plan was read by reviewers who had no part in it and who worked
concrete cases through it by hand. A second reading of the plan and the specification found one more
case. Every case that held is listed here with the fix that the design now carries and the test or run
that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Unary cell 1 runs 1 LSB high. The first plan stored the negative of the correction, so code 64
       took 68 units and the output rose by 2 LSB instead of staying put.
     - Every linearity and function row fails.
     - A stored word is a correction. Unary cell n stores u_n - m and L bit k stores c_k - m 2^k/64,
       so a high cell stores a negative word.
     - ``tests/test_model.py`` and ``tests/test_rtl.py``: one unary cell and one L bit 1 LSB high and
       1 LSB low; the high cell's word is negative and calibrated INL is below raw INL. The linearity
       bench prints the model's raw INL of the same run's cells, ``model_raw_inl_lsb``, beside the
       calibrated transistor INL, ``inl_lsb``.
   * - 2
     - A plain successive-approximation search returns the largest code that does not overshoot. With
       I_busb - I_busa = 6.8 units both searches return 6, so w = 12 against 13.6.
     - search_words fails in most runs; INL misses in a few percent of samples.
     - Each search returns the centre of its final bracket, d = +-(code + 1/2).
     - Model and RTL cases at +-0.9 and +-6.8 units with the side order both ways. The search bench
       compares the transistor words with the model's search on the same run's currents.
   * - 3
     - The C-DAC's 63 to 64 step had sigma 0.113 LSB with 4% units at 10 nA, and the plan had no DNL
       budget.
     - dnl misses in 1 to 2% of samples.
     - The unit cell is 2 um wide and 12 um long, sized for 2% sigma at 10 nA. The plan now budgets
       INL at 0.58 LSB and DNL at 0.48 LSB.
     - The linearity bench prints ``cdac_step_lsb`` for each sample. The yield run of the model is not
       built yet and is on the pending list.
   * - 4
     - The convert bench saw only the analog supply, because the controller ran in d_cosim and drew
       nothing, and ideal bridges drove the switch gates.
     - The supply row could pass with a controller drawing 80 uA.
     - Each cell drives its own switch gates from vdd. The convert bench synthesises the controller to
       the kit's standard cells and adds its OpenSTA power at 1 MHz.
     - The convert bench prints ``analog_ua``, the current of its own synthesis of the controller
       (``controller_synthesised_ua``, without clock tree) and their sum ``total_ua``. The flow bench
       prints the routed controller's current.
   * - 5
     - A calibration started by the tester had no wake-up, so the first comparison of L bit 2 came
       2 us after pd fell, with the buses slewing from a fixed park level.
     - A misread first trial puts c_5 off by up to 32 LSB, and every later word with it.
     - Every calibration starts with the same 64-cycle wake-up with the cells parked and the equalise
       closed. While pd is high the buses are held at a replica of ref.
     - The startup bench measures a pd release. The search bench starts in normal operation with pd
       high, then runs the wake-up and its three cells back to back, as a calibration does.
   * - 6
     - A model without output conductance, the LED mirror and leakage spends about 0.1 of the 0.15 LSB
       agreement before any real error.
     - model_agreement misses.
     - The model reads each cell's output conductance and the LED stand-in's curve from the same run.
     - The linearity bench prints ``model_gap_lsb`` at tt.
   * - 7
     - The first CI estimate left out the planted faults, each of which reruns its row at every
       corner.
     - CI time over its aim.
     - Faults are aimed at short benches.
     - The README records the time of the last CI run.
   * - 8
     - With lvt PMOS in the sense mirror, ref sits at vdd - Vsg, 0.82 V at 64 LSB and 1.04 V at 4 LSB
       at ss_cold. That is above a PMOS-input preamp's range of about 0.9 V, so L bit 2's search can
       read the wrong sign, and no gated bench ran L bit 2.
     - A false word for L bit 2, which enters every later correction.
     - The mirror uses regular-threshold PMOS, which puts ref between 0.50 V and 1.13 V over the
       corners and mirror currents. The lvt-input preamp covers that with at least 116 mV of margin
       at both ends.
     - The search bench searches L bit 2 at every corner, and the project's own row ``search_l2``
       holds its word to 1 code.

Review of the first cut
-----------------------

The first cut was then read as a design review of its netlists, its waveforms and a whole CI run,
with small simulations of single devices and of the calibration at other temperatures. The revised
plan was read once more by a reviewer with no part in it. These are its cases, numbered on from the
table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Each unary cell was one W=37.5 L=3 device against L-DAC units of W=2 L=12. The kit bins them
       apart, and their ratio moved by 0.08% per C at tt, so words taken at 27 C left 0.82 LSB INL
       and 0.91 LSB DNL at 40 C.
     - inl and dnl fail within 13 C of the calibration temperature.
     - Every current source is built of the unit device. A unary cell is 64 units, and the devices
       that set vbn and vbq are units at the cells' density.
     - The rows ``drift_inl`` and ``drift_dnl`` at every corner: the model's calibrated INL and DNL on
       the same sample's transistor cell currents 20 C toward the middle of the range, with the
       words of the corner's temperature.
   * - 10
     - The bias devices were L=3 against L=12 cells, so the unit current did not track iref/25.
     - Full scale moves by about 9% over process and temperature.
     - As 9. The reference is 25 units fed by iref, copied into the diodes of vbn and vbq through
       unit-built PMOS mirrors, with every NMOS at the cells' cascode density.
     - The row ``unit_current`` at every corner. The crossed corners of ``doc/corners.rst`` give
       full scale between 41.05 and 41.22 uA.
   * - 11
     - The 1024-code sweep cost 95 to 302 Newton iterations a code, and ten of fifteen linearity
       runs passed the bench's 1,800 s timeout on a loaded machine.
     - CI fails, and its verdict depends on the machine's load.
     - The sweep is made cheaper (``doc/failures.rst``, "Static sweep cost") and every run is guarded
       by iteration counts, never by seconds.
     - CI's wall and CPU time in the README.
   * - 12
     - With unit-built cells about 1,250 units hang on vbn, some 86 pF. A 25-unit reference at 1 uA
       settles it with a time constant of about 3.9 us, and the start-up row fails.
     - startup fails at every corner.
     - vbn is held by a 200-unit diode at 8 uA, the same 40 nA a unit, fed by a unit-built PMOS copy
       of the reference. While vcn is low the reference branch carries nothing, its node rises and a
       small device pulls the PMOS mirror on; once the branch takes iref that device is off.
     - The startup row at every corner, and the planted fault that draws the vbn diode at the
       reference's size.
   * - 13
     - The wire loads assumed a 150 um array. Unit-built cells make it about 250 um, and the buses
       carry about 1.8 times their estimate.
     - The search integrates on more capacitance than simulated.
     - The array is drawn, and every bench simulates its extraction.
     - search_words and search_l2 on the extracted array at every corner.
   * - 14
     - The comparator's offset is about 4.3 mV at tt in one sample, and hz carries 0.48 pF in one swap
       state against 0.40 pF in the other, so after the swap sum about 0.7 nA remains.
     - The model has no offset term; at 4 sigma of offset the residue grows.
     - The model takes the comparator's offset and each swap state's hz capacitance.
     - The search rows at every corner cover the transistors. The cells bench reads each corner's
       comparator offsets over 16 instances and the hz capacitance in each swap state, and the
       model's yield run (``model_yield``, ``comparator_noise``) draws each sample's offset from them.

Review of the plan beyond the specification
-------------------------------------------

With every locked row met on the extracted array, the plan gained a section on the work beyond the
specification: a spare unary cell, a smaller controller, the other blocks drawn and a standby mode.
A reviewer with no part in it worked cases by hand against that section, the built netlists and the
RTL. Its cases are numbered on from the tables above. Standby is not built yet, so its two cases
(15 and 17) have no test; they are listed so that the standby work starts from them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - ``sleep`` raised during a calibration cuts the comparator's bias. ``cmp`` keeps its last value,
       so every later search ends at the C-DAC's limit and every later cell would be marked failed.
     - A good part reported unrepairable, and codes from the interrupted cell up off by up to 16 LSB
       until the next calibration.
     - Sleep takes effect only while ``busy`` is low, and a ``test`` edge during sleep calibrates after
       the wake-up.
     - Nothing yet: standby is not built. The controller bench gets a case with ``sleep`` raised in
       the middle of a search when it is.
   * - 16
     - The controller's 28.2 uA was almost all clock, about 47 nA a flip-flop at 1 MHz, and a
       sequential word unit still needs 530 to 640 flip-flops.
     - The 10 uA aim for the controller missed by 2.5 to 3 times, and any standby aim by far more.
     - The registers that only a calibration writes are clocked through the kit's clock gate, enabled
       only while they are written.
     - The flow bench prints the routed controller's current from OpenSTA at tt, 1 MHz, with the
       code held (``routed_controller_ua``): 9.45 uA against the aim of 10 uA. It is an upper bound, since
       OpenSTA opens the gates for part of the cycles. The controller bench checks every word and
       correction with the gates in place.
   * - 17
     - In sleep ``vcn`` is held low, the reference branch stops, ``iref`` rises to its source's
       compliance and turns the start-up device fully on between ``vbp`` and ``vcn``.
     - 40 to 70 uA in standby against an aim of 1 uA.
     - A series switch in the start-up device, open in sleep.
     - Nothing yet: standby is not built. The startup bench gets the release of sleep as a third
       event, with ``iref`` driven from a source whose compliance is ``vdd``, when it is.
   * - 18
     - CI used 347 core-minutes, and every new bench or drawn block adds to it.
     - Every landing on a 2-core machine passes the 120-minute limit by about 50 minutes.
     - The cut comes before any new bench, mostly from the fifteen linearity sweeps. Records too long
       for CI, such as the full calibration on transistors, are make targets whose results are kept
       under ``runs/``.
     - Every CI run prints its wall time and core-minutes, and each part's CPU time. The README
       records the landing run, and ``doc/failures.rst`` ("CI cost") the cost table before and after.
   * - 19
     - Prefix sums made after ``busy`` falls leave the first codes after a calibration with stale or
       zero corrections.
     - Up to 69 us of codes 9 to 64 LSB off after every calibration.
     - ``busy`` stays high until the last sum is written.
     - ``rtl_bench`` checks the correction on the first cycle after ``busy`` falls, after a reset and
       after a ``test`` edge.

The same review worked the spare cell's cases by hand and found them sound: centring over the 15
serving cells and the L-DAC; a defective cell's C-DAC range held by the 40-unit rule (64 + 44 + 16 =
124 of 127); a dead or shorted unary cell ending both searches at 127; a defect in L bits 0 or 1 or
in the dummy failing every unary cell, so that the status reports it; two defects, and a defect at
u1, u15 or u16; start-up with 64 more units on ``vbn``; 2.56 uA more supply with u16 on the dump;
the 186-bit frame. With the spare built, these runs cover them:

============================================== ==========================================================
Case                                           Covered by
============================================== ==========================================================
repair rule, centring, defects at u1, u8, u15, ``tests/test_model.py`` and ``rtl_bench``, known answers of
u16, cells 9 and 11 LSB off, two defects, a    the model and the RTL bit for bit, with a reset and a
dead L bit 0                                   ``test`` edge during the sums
shorted and open unary cells on transistors    the repair bench (``repair_inl``, ``repair_dnl``,
                                               ``repair_flag``) on two defective copies of the extracted
                                               array at every corner; ``make repair`` for the
                                               transistor searches (``runs/repair``)
start-up and supply with u16                   the startup and convert rows of the CI run in the README
186-bit frame                                  ``rtl_bench``, which reads the frame after each calibration
============================================== ==========================================================
