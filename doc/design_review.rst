Design review
=============

The plan went through a design review before any circuit was drawn, with
only the requirements and the plan as input, and through a second one
later. Each finding below was worked out as a concrete case. The table
gives the case, how serious it was, what we changed, and the run that now
covers it. Rows, benches and corners are those of ``signoff/lednam.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A vdd/2 reference filtered at 20 us lags a 10 us supply ramp by about
       1.3 V, and the output common mode reaches 2 mV only after 95 to
       180 us.
     - serious
     - Reference of 2 x 200 kohm and 40 pF (4 us).
     - startup row, every corner, both ranges
   * - R2
     - Range L capacitors parked on the common-mode reference load o1 to o3
       in range H, carry supply ripple into the reference and dump charge
       on it at each toggle.
     - serious
     - Outer plate stays on the output, switch at the inner plate, an open
       inner plate is held at a replica of its node from the same rail.
     - pm_diff and pm_cm in range H at 0 to 200 pF, mode_settle,
       psrr_h_mc, poles bench with the open capacitors in each load
   * - R3
     - With both outputs near vddo at ss_cold and 3.0 V the input pair is
       cut off and a small CMFB share of the fold sinks cannot pull o1
       back, so the common-mode loop latches.
     - serious
     - Three quarters of each fold sink are CMFB controlled, with a
       degenerated error pair.
     - startup row, case with the outputs held at vddo, and every bench's
       own operating-point check
   * - R4
     - Small CMFB sinks and 2.85 um feedback resistors leave the PSRR near
       49 dB in the worst mismatch sample.
     - serious
     - CMFB sinks of 25 um2 or more at 0.2 V overdrive, Rin and Rf from
       5.73 um wide interleaved units.
     - psrr_h and psrr_h_mc, every corner
   * - R5
     - The NMOS stage input mirrors Mn at 1:20, so gm3 is about 0.5 mS and
       with C3 at 3 pF the output pole is not twice f3.
     - serious
     - C3 and C2, C1 derived from f3 downwards, the pole bench reads the
       real gm3.
     - pole_ratio, pm_diff, pm_cm
   * - R6
     - At a sinking peak o3 slews to vddo, which a linear stage-3 model
       cannot follow, so the model THD cannot agree within 4 dB.
     - serious
     - The NMOS stage and the output devices form one nonlinear model
       block with bounded nodes. In the circuit, o3 is now also clamped
       below vdd by the Mp minimum-current clamp.
     - model_agree (not built yet, listed in ``signoff/pending``)
   * - R7
     - I(vddo)/2 counts the feedback current, 13 % of the range L nominal
       at ff_cold.
     - minor
     - Superseded by S3: each Mn drain current is read on its own.
     - iq and iq_mc, ``tests/test_iq.py``
   * - R8
     - The CI time had no per-run basis, and a 1 MHz tone in the PSRR run
       multiplies its time steps.
     - minor
     - psrr_1m is its own bench, and one run of each bench at ss_cold is
       timed in the README.
     - README, bench times
   * - R9
     - The range L switches at o1 and o3 have only 0.1 to 0.2 V of drive
       at ss_cold with their n-wells on vdd.
     - minor
     - Transmission gates (PMOS with the well on vdd and NMOS) sized for a
       few hundred ohms.
     - loop bench in range L at ss_cold with 200 pF

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The textbook f3 = gm3/(2 pi C3) ignores the low voltage gain of Mp
       into the load, so C3 is not a true Miller capacitor. With the
       plan's figures the estimate passes pole_ratio while the exact half
       circuit has a complex pair near 1.4 fT.
     - serious
     - The pole bench solves the loaded half circuit, fitted from block
       simulations, and judges the exact poles. Its printed estimate of f3
       carries the factor gm_p/(gm_n + gm_p + 1/RL). The case held: at tt
       in range H p2 and p3 are a complex pair at 9.6 MHz, and the row is
       open.
     - pole_ratio, ``tests/test_poles.py``
   * - S2
     - A range L switch at o3 with its n-well on o3 forward-biases its
       drain junction on sourcing peaks in range H, a vertical PNP to the
       substrate that the MOS model does not show.
     - serious
     - Every PMOS switch and park device has its n-well on vdd.
     - A thd_h run at ss_hot (schematic, plain ngspice on a copy of the
       deck) with the o3 switch's well moved to o3 gave 0.69 V of forward
       bias on that junction. With the well on vdd it
       stays reverse biased by at least 1.17 V. thd_h runs at every corner
   * - S3
     - The iq figure averaged both sides, so one output stage at +40 % and
       the other at -20 % read +10 %.
     - serious
     - The iq bench reads each Mn drain current and reports the signed
       deviation larger in magnitude. The sides differ by a few percent in
       the mismatch samples.
     - iq and iq_mc, ``tests/test_iq.py``

Third review
------------

The landed driver was read as netlists and waveforms, with thd_h rerun at
every corner and its record analysed up to the 40th harmonic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - THD summed harmonics 2 to 10 only. The range H spectrum was a comb
       that grew with order up to the 11th to 15th harmonic, and over
       harmonics 2 to 40 thd_h was -56.8 dBc at ss_hot.
     - serious
     - The THD measurement sums harmonics 2 to 40 in both THD benches.
     - thd_h and thd_l at every corner,
       ``tests/test_spectrum.py::test_high_harmonics_count_up_to_the_40th``
   * - T2
     - Stage 3 left its linear range on every sinking half-cycle. Its input
       device was a twentieth of Mn on the same gate (o2), so a 10 mA sink
       pushed it to about 0.5 mA against its 75 uA load, o3 ran to the Mp
       clamp and the C3 loop opened. The entry and exit were the edge in
       the spectrum.
     - serious
     - A floating class-AB control (Mabp, Mabn) between the Mp gate (o3)
       and the Mn gate (gn), both driven from stage 3, with Iq set by
       translinear references at a ratio of 23. o2 now moves by about
       6 mV on the full tone. The clamps are gone. THD over harmonics 2 to
       40 was -90.4 dBc at ss_hot (schematic) before the compensation was
       slowed for V1 below.
     - thd_h at every corner, and the own row output_floor_mc (floor
       bench, schematic, 16 samples at five corners, at least 0.3 mA in
       both output devices)
   * - T3
     - The pole-spacing attempts had traded against a THD figure that hid
       the edge.
     - serious
     - One more attempt after T2 with the lower fT that the pole bench
       asks for (``doc/failures.rst``, Pole spacing). The pair p3, p4 stays
       complex, so pole_ratio stays open.
     - pole_ratio, listed in ``signoff/pending``
   * - T4
     - The output was 1.98 Vpp, because the 100 ohm source and Rin divide
       the source.
     - minor
     - The THD benches drive 0.505 V a side, which gives 2.00 Vpp at the
       output.
     - thd_h and thd_l print vout_vpp (1.995 to 2.002 Vpp over the
       corners on the extraction)
   * - T5
     - psrr_1m read above 200 dB without mismatch.
     - minor
     - The locked row runs 16 mismatch samples at the four locked corners.
     - psrr_1m (stretch)
   * - T6
     - Every operating point came from the transient fallback, and a
       supply current read from a transient could still be moving.
     - minor
     - The loop bench's linearisation point was compared with the end of a
       200 us transient (``doc/failures.rst``). The power and iq benches
       read a supply current only when the means of the last two windows
       agree within 0.1 %, and fail otherwise.
     - power and iq, ``tests/test_wave.py``, ``tests/test_post.py``

Review of the class-AB output stage
-----------------------------------

The new output stage and its part of the plan went to a reviewer with the
specification before its layout started. The reviewer simulated every
corner and held the output at a 10 mA peak.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ff_cold, range H, 200 pF per output, no signal: a common-mode kick
       grows into a 27 MHz oscillation of 187 mV. The Miller loops had
       about 0 to 3 degrees in common mode at 200 pF at every corner, and
       the loop bench could not see them, because its probe did not open
       them.
     - serious
     - The probe opens every loop at the drains, the bench kicks both
       modes, and the inner loop uses cascode compensation with a
       degenerated stage 3 (``doc/failures.rst``, Inner loops at 200 pF).
     - pm_diff and pm_cm at every corner, 0 to 200 pF, both ranges;
       ``tests/test_loop.py``, ``tests/test_post.py``

The cases that held: Iq over the corners and under mismatch (worst
+24.9 % at ff_cold in range L), the output-device floor (0.43 mA or more),
the headroom of the class-AB pair at a 10 mA peak (0.92 V across Mabp at
tt, 0.35 V of gate bias against 0.14 V of saturation for Msp at ss_cold
and 3.0 V), and THD in both ranges.

Review of the drawn driver
--------------------------

The drawn driver was read as netlists, layout and waveforms, and its main
figures were measured again by other methods. The layout cases found in the
same review (L1 to L6) belong to the redraw of the core and are not listed
here yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The pole bench fitted a four-node half circuit and folded c3 and gn
       into its admittances. It missed a second pair near 80 MHz, and its
       fit error at 10 MHz was 10 to 26 %.
     - serious
     - The poles bench now fits the outer return ratio of the whole driver,
       opened for AC only at Rf with Tian's probe, as a rational function
       whose order is set by its error (1e-6). Pairs count as 1, doublets
       are printed and not ranked. At tt in range H it agrees with a plain
       break of the outer loop within 0.8 % and 0.4 degrees. The stage fits
       remain as a diagnostic outside CI (``make pole-stages``).
     - pole_ratio, every corner, both ranges; ``tests/test_ratfit.py``;
       ``doc/failures.rst``, Pole spacing
   * - U2
     - ff_hot_low, range H, 200 pF: the drains' return ratio crosses
       -180 degrees at 2.37 MHz with +9.2 dB, and a 2.5 times overdrive
       recovers with a second clipping and ringing.
     - serious
     - Not fixed. The crossing gain of the drains' return ratio and of each
       Miller loop opened alone is now printed, and an overload bench
       decides large-signal recovery. Both crossing rows are missed and
       stand in ``signoff/pending`` with their figures and analysis.
     - loop_crossing, miller_crossing, overload_recovery,
       overload_second_clips; ``tests/test_loop.py``,
       ``tests/test_miller.py``, ``tests/test_overload.py``
   * - U3
     - Sizing alone does not space the poles: a search reached 2 in range H
       at four corners only with fT near 1.2 to 1.9 MHz and more power.
     - serious
     - Three attempts on the exact bench, each with a redesign step of the
       plan. Each lost a binding row (pm_cm or thd_h), so none was kept,
       and pole_ratio stays open with the analysis.
     - ``doc/failures.rst``, Pole spacing; pole_ratio in
       ``signoff/pending``
   * - U4
     - The loop bench's kick was said to disturb its operating point (outp
       62 uV off, pm_diff 57.67 against 58.37 degrees).
     - minor
     - The kicks now have zero amplitude through every operating point and
       are set only before the transient. With the kick zeroed the old deck
       reads exactly what it read before, so the 0.7 degrees came from
       running the deck in plain ngspice without signoff's hsa
       compatibility mode, not from the kick.
     - loop bench; AC results identical with the kick sources removed
       (ff_hot_low, range H, 200 pF, 57.664 degrees both ways)
   * - U5
     - At ss_hot the class-AB pair switches over completely: Mabp and Mabn
       are each below 1 uA for about a third of the period, and the odd
       harmonics decay slowly.
     - minor
     - Not fixed. The output devices keep their floor (output_floor_mc).
       The third pole-spacing attempt showed that this handover sets THD
       once the mid-band loop gain is lowered, so a floor on the pair's
       current comes first in the next redesign.
     - output_floor_mc, thd_h; ``doc/failures.rst``, Pole spacing
   * - U6
     - iq_mc has 0.6 points to spare, and the references' 13 um fingers
       cannot be one unit with the output devices' 10 um fingers.
     - minor
     - Not fixed here. Mp and Mn become 46 fingers of 13 um with the
       references drawn from the same finger when the output stage is
       redrawn, because the present layout fixes its row heights for
       10 um fingers.
     - iq_mc, every corner and sample; ``make mismatch`` (200 samples)

Review of the stability plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A lower fT breaks thd_h: THD in range H rises about 18 dB an octave,
       so 1.9 MHz gives about -56 dBc at ss_hot.
     - serious
     - The first attempt degenerated stage 1 (tail doubled, 10 kohm per
       source, gm1 near 60 uS). At fT 1.0 MHz (ss_hot) THD read
       -64.1 dBc, and the third attempt at 0.74 MHz -57.4 dBc, where the
       class-AB handover, not stage 1, set the spectrum.
     - thd_h; ``doc/failures.rst``, Pole spacing
   * - W2
     - A lower fT breaks psrr_h_mc, because the CMFB-sink path grows as
       1/fT.
     - serious
     - The first attempt degenerated the CMFB sinks (60 kohm a unit). Four
       samples at ss_hot read 58.0 to 58.2 dB in every attempt against
       63.8 dB on the kept circuit, so the degeneration did not make up
       for the lower fT.
     - psrr_h_mc; ``doc/failures.rst``, Pole spacing
   * - W3
     - The conditional-stability flag was planned on the outer loop, which
       reads clear while the drains' return ratio crosses.
     - serious
     - The flag is on the drains' return ratio (extracted) and on each
       Miller loop opened alone (schematic, ``benches/core_probed.spice``),
       at 0 to 200 pF and every corner. The drains' row cannot be met by a
       nested Miller amplifier (``doc/failures.rst``, Conditional
       crossings), so the least gain drop to a crossing is printed beside
       it.
     - loop_crossing, miller_crossing, overload rows
   * - W4
     - More gm3 raises f3 most at ff_cold, and more Iq pulls the gn and c3
       pairs down.
     - serious
     - The attempts ran every corner on the whole driver. At ff_cold the
       second attempt kept all poles real with ratio 2.0007, set by two
       real poles at 28 and 56 MHz. gm3 biased to track the output gm was
       not tried.
     - pole_ratio at ff_cold; ``doc/failures.rst``, Pole spacing
   * - W5
     - The open range L capacitors add pole-zero pairs that a fine fit
       would rank as poles.
     - serious
     - A pole with a zero within 10 % is a doublet, printed and not ranked,
       and a pole whose own term stays under 2 % of T is minor.
     - ``tests/test_ratfit.py`` (known doublet, pair, wrong order); the
       doublets printed by the poles bench
   * - W, minor
     - Opening the outer loop by holding Rf's far end moves Rf's current
       off the output stage. Range L cannot carry 2.5 times full scale at
       100 kHz. Mp and Mn need 46 fingers of 13 um for a one-unit ratio.
     - minor
     - Tian's probe at the far end of Rf keeps the closed loop's DC point.
       The overload bench runs range L at 10 kHz. The fingers are U6.
     - poles bench; overload bench; U6
