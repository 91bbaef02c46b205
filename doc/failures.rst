Design failures
===============

Each failure met while designing Lednam, with its cause and fix. Figures are
from the schematic, simulated by ``signoff sim`` or ``signoff run`` at the
corner named. Attempts at a missed row are dated.

Operating point does not converge
---------------------------------

A plain ``op`` of the whole driver fails in ngspice, and ngspice then falls
back to a transient of its own, which can leave the nested Miller loops
unsettled. Every deck therefore finds its operating point with
``optran 0 0 0 100n 100u 0`` and then runs a transient, and each bench checks
that the output common mode is within 50 mV of vdd/2 before it measures.
signoff notes this fallback for each bench.

Output common mode 60 mV off
----------------------------

The first CMFB left the output common mode about 60 mV from vdd/2 at tt.
The cause was ratio errors in the mirrors that feed the fold sinks and the
CMFB loads, from channel-length modulation at unequal drain voltages, and
from the kit's threshold shift, which depends on a device's total width, so
that one wide device does not equal several unit devices. The pbias and
nbias feeders were cascoded, the CMFB loads lengthened to 8 um, and every
ratio-critical mirror built from repeated identical unit instances. The
offset fell to about 4.5 mV.

Iq off by DIBL in Mn
--------------------

With Mn at 0.5 um, its drain sits near vdd/2 while the NMOS stage input
device that sets its current sits at a diode voltage, and drain-induced
barrier lowering put the quiescent current well off its 20:1 ratio. Mn and
the NMOS stage input device now both use 1 um. The iq row is met at every
corner.

THD in range H
--------------

THD in range H was the row closest to its limit.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Date
     - Change
     - THD, range H, 100 kHz
   * - 2026-12-23
     - C1 from 8 pF to 4 pF, for more loop gain at 100 kHz
     - -56.4 dBc to -61.4 dBc at tt
   * - 2026-12-23
     - Mn at 1 um (for the Iq ratio above)
     - -58.9 dBc at tt
   * - 2026-12-23
     - C1 at 3 pF
     - -61.2 dBc at tt, no gain over 4 pF
   * - 2026-12-23
     - First run at every corner, no change
     - -56.0 dBc at ss_hot, row missed
   * - 2026-12-23
     - Minimum-current clamps: o3 held below the gate level of Mp at
       150 uA, o2 above that of Mn at 200 uA
     - -59.6 dBc at ss_hot
   * - 2026-12-23
     - Clamp levels swept at ss_hot: Mp floor 300 uA with Mn floor 400,
       200 and 100 uA gave -57.6, -61.5 and -62.2 dBc. Mp floor 600 uA
       with Mn floor 200 and 100 uA gave -64.5 and -66.7 dBc
     - -66.7 dBc at ss_hot
   * - 2026-12-23
     - Clamp reference device Mgp doubled to 20 um, because the clamp's
       leakage at idle had moved iq_mc to 31.6 % (ff_cold, range L)
     - -63.5 dBc at ss_hot and -69.2 dBc at tt, iq_mc back to 22.7 %, kept

The spectrum showed odd harmonics that grew with order (the 9th at
-63 dBc), the mark of a sharp edge rather than a soft curve. The cause was
the class-AB handover. On a sinking half-cycle the NMOS stage drives o3 to
vdd and Mp turns fully off, and when the output turns back o3 must slew down
again with only the 75 uA of the NMOS stage load into C3 and the gate of Mp.
Loop gain does not remove an edge that fast, which is why a smaller C1 gave
nothing more. The clamps keep both output devices conducting, so the inner
loops stay closed through the handover. The Mn floor costs THD when it is
set high, because the clamp then acts on the normal signal swing. The Mp
clamp leaks a little at idle, which adds to the NMOS stage load and so to
Iq, so its reference device is made twice as wide as one clamp unit. Iq now
sits 1 to 5.5 % above nominal over the corners.

Edge in the range H spectrum
----------------------------

The THD figure summed harmonics 2 to 10 only. Over harmonics 2 to 40 the
range H spectrum was a comb that grew with order and peaked at the 11th to
15th harmonic, and thd_h was -56.8 dBc at ss_hot, so the row was in fact
missed. The cause was stage 3. Its input device shared the gate o2 with Mn
at a twentieth of its width, so every 10 mA sinking peak drove it to about
0.5 mA against the 75 uA of its load. o3 then ran to the Mp clamp (2.10 V
at a 3.0 V supply, Mp down to 89 uA) for about 4 us of each 10 us period,
and the C3 loop was open while it stayed there. No clamp setting can fix
this, because any stage whose input is o2 must leave its range when o2
moves by the 0.4 V that Mn needs.

The output stage was redrawn with a floating class-AB control. Stage 3
drives the Mp gate (o3) from its mirror and sinks its 100 uA load from the
Mn gate (gn), and the floating pair Mabp and Mabn between the two gates
carries that current. Their gate levels come from two translinear legs, so
Iq is the reference current (50 uA) times the ratio of Mp and Mn to their
references (23). Both output gates now follow stage 3, o2 moves by about 6 mV on
the full tone, and the clamps are gone. Mabp has its n-well on its own
source, because with the well on vddo its body effect left its gate bias
about 0.1 V above vss at ss, -40 C and 3.0 V, too low for the sink that
makes it. Mp was widened to 600 um so that its gate stays at least 1.2 V
above vss while sourcing 10 mA there, which leaves Mabn its drain-source
voltage. On the schematic (``signoff sim``, thd_h), THD over harmonics 2 to
40 is -95.6 dBc at tt, -94.6 dBc at ss_cold and -90.4 dBc at ss_hot. The
spectrum at ss_hot falls with order (3rd -93, 9th -104, 15th -121 dBc).
Neither output device falls below 0.49 mA over the tone at ss_hot. These
figures are from the compensation of that time. The changes for the inner
loops (``Inner loops at 200 pF``) lowered fT and THD again.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Date
     - Change
     - Result
   * - 2026-12-23
     - Floating class-AB control, references at a thirtieth of Mp and Mn
     - iq +15.3 % (H) and +23.3 % (L) at tt, +31.3 % at ff_cold in
       range L, so iq was missed
   * - 2026-12-23
     - References at a twenty-sixth. The output devices sit at a higher
       drain-source voltage than their diode references, and the barrier
       lowering that this leaves raised Iq by about 15 %
     - iq +1.5 % (H) and +9.0 % (L) at tt, -9.1 % (H) at ss_cold and
       +16.9 % (L) at ff_cold. iq_mc missed, +34.1 % at ff_cold in
       range L (sample 15), because range L spreads more (sigma 5.4 %
       against 3.2 % in range H there)
   * - 2026-12-23
     - References at a twenty-fourth, which centres the two ranges
       together
     - iq -15.8 to +8.9 % over the corners, iq_mc -19.7 to +24.9 %
       (ff_cold, range L, sample 15)
   * - 2026-12-23
     - After the inner-loop changes (``Inner loops at 200 pF``), which
       add devices and so redraw every later device's mismatch
     - iq_mc -23.0 to +33.7 % (ff_cold, range L, sample 10), missed.
       Range L spreads with a sigma of 7 to 8 %
   * - 2026-12-23
     - Class-AB pair and its references three times as wide, to shrink
       their share of the mismatch
     - +30.2 %, and the differential margin at ff_hot_low and 200 pF
       fell to 46.1 degrees. Reverted
   * - 2026-12-23
     - References at twice the current, with the ratio halved so that
       Mpr and Mnr double in area
     - The reference leg of Mp ran out of headroom at ss_cold in
       range H (Iq -100 %). Reverted
   * - 2026-12-23
     - References at a 23rd
     - iq -18.8 to +5.4 %, iq_mc -25.9 to +29.4 % (ff_cold, range L,
       sample 10), kept. The margin at the top is 0.6 %, so the row is
       met but close

Limit cycle in range L
----------------------

The first run at every corner gave one iq_mc sample 71 % off its nominal
(ss_cold, range L, mismatch sample 1). The record showed a relaxation
oscillation near 300 kHz with about 0.7 V on each output, and the loop
bench at that sample could not find its operating point. Each output fell
at the input stage's slew rate (5 uA into 7 pF) with o3 at vdd and Mp off,
then jumped back with o2 near vss and Mn off. The small-signal margins at
that corner were 74 degrees differential and 64 degrees common mode, so the
loop was stable for small signals but had a large-signal cycle in which the
inner loops open when o2 and o3 run to a rail. The minimum-current clamps of
the previous section keep o2 and o3 off the rails, and the same sample then
settles with a differential offset of 13 mV and Iq 5.2 % above nominal
(``signoff run``, schematic, final sizes). The clamps went with the
floating class-AB control, which keeps both output devices conducting by
itself, and the iq_mc samples of every corner were run again on it.

Pole spacing
------------

The first pole bench solved a half circuit fitted from block simulations.
It held o1, o2, o3 and the output, and folded the cascode source c3 and the
Mn gate gn into its admittances. Its fit missed a second complex pair near
80 MHz that those two nodes make, and its error at 10 MHz was 10 to 26 %,
not the 2.5 % once written here, which came from an older circuit. The
four attempts made on that bench are kept below for the record. Each read
ratio_min 1.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Date
     - Change
     - Result
   * - 2026-12-23
     - C1 6 pF, C2 8 pF, C3 1.5 pF, range L extra 4, 4 and 2 pF, from a
       search on the fitted half circuit
     - ratio_min 2.23 (range H) and 2.64 (range L) at tt, but 1.52 in
       range H at ss_hot. THD in range H -59.5 dBc at tt and -53.6 dBc at
       ss_hot, so thd_h is lost
   * - 2026-12-23
     - The same with Iq raised to 2.2 mA, for more output-stage gm
     - ratio_min 1.69 at tt and 1 at ss_hot in range H. THD -55.6 dBc at
       tt and -50.2 dBc at ss_hot, power 17.3 mW
   * - 2026-12-23
     - C1 4.5 pF, C2 6.5 pF, C3 1.25 pF, range L extra 3, 4 and 2 pF, the
       best spacing found for fT above 3 MHz
     - ratio_min 1.95 (range H) and 2.38 (range L) at tt. In range H,
       1 at ss_hot (p2 and p3 meet near 6.9 MHz) and at ff_cold (p3 and p4
       meet near 29 MHz), 1.66 at ss_cold. THD -57.9 dBc at ss_hot

   * - 2026-12-23
     - After the floating class-AB output stage (C1 3.0 pF, C2 5.1 pF,
       C3 1.5 pF in range H), C1 doubled to 12 units, for an fT near
       2.5 MHz as the spacing rule asks
     - fT 2.62 MHz, p2 12.1 MHz real, p3 and p4 a complex pair at
       23.2 MHz (damping 0.59), so ratio_min is still 1 in both ranges at
       tt. THD in range H -74.1 dBc at ss_hot. Reverted

The pole figure now comes from the whole driver (``benches/poles.sp``,
``lednam/ratfit.py``). The outer loop is opened for AC only at the far end
of Rf with Tian's probe, every inner loop stays closed, and the return
ratio from 1 kHz to 1 GHz is fitted as a rational function whose order is
the least that brings the largest relative error within 1e-6. At tt in
range H it agrees with a plain break of the outer loop within 0.8 % in
magnitude and 0.4 degrees in phase over the whole sweep (fT 3.316 against
3.310 MHz, the pairs at 3.60 and 80.1 MHz against 3.61 and 80.9 MHz). A
complex pair counts as a ratio of 1.

On the kept circuit the figure is 1 in both ranges at every corner
(schematic, ``signoff sim`` of the poles bench, 2026-12-23). In range H the
first pair sits just above fT (tt: fT 3.32 MHz, pair at 3.60 MHz with
damping 0.43) and a second pair lies at 70 to 96 MHz (damping 0.73 to
0.86). Range L has a pair at 1.1 to 2.1 MHz (damping 0.56 to 0.65) and one
at 18.6 to 26.9 MHz (0.77 to 0.82).

Three attempts were made on the exact bench, each on the schematic and each
reverted. The figures are from ``signoff sim --schematic``: poles at all
five corners in both ranges, the margins at 200 pF at tt, ff_cold and
ff_hot_low, THD at ss_hot, PSRR at ss_hot over four mismatch samples and
power at tt. The kept circuit reads on the same runs: pm_cm 50.8 degrees
worst, thd_h -72.4 dBc at ss_hot, PSRR 63.8 dB least of four samples,
12.16 and 3.45 mW.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Date
     - Change
     - Result
   * - 2026-12-23
     - Stage 1 widened as the plan orders: the tail doubled to 40 uA in two
       groups, one on each source of the pair, each source degenerated by
       10 kohm to a midpoint that carries the n-well, so gm1 fell to about
       60 uS with no loss of headroom. Fold sinks of one fixed and five
       CMFB units, each CMFB unit on its own 60 kohm (0.3 V), and the
       cm_ctrl diode degenerated alike. C2 32 units for a lower f2
     - ratio_min 1 everywhere. Range H: fT 1.04 to 1.84 MHz, first pair
       2.1 to 3.7 MHz (damping 0.58 to 0.61), second pair 69 to 96 MHz.
       Range L: pairs at 0.9 to 1.7 MHz and 18.5 to 26.8 MHz. pm_cm
       51.5 degrees worst. thd_h -64.1 dBc at ss_hot. PSRR 58.2 dB.
       12.23 and 3.47 mW
   * - 2026-12-23
     - The first attempt, with stage 3 at 200 uA (M14, the mirror, the
       cascode and the class-AB pair twice as wide, the load 80 units)
       to move the c3 and gn poles up, Rs14 about 3 kohm, C3 3 units,
       C2 40 units
     - Range H: every pole real, ratio_min 2.22 (tt), 2.64 (ss_cold),
       2.01 (ss_hot), 2.0007 (ff_cold), 2.004 (ff_hot_low). Range L: 1.66,
       1.48, 1.53, 1.70 and 1 (a pair at 7.5 MHz, damping 0.99, at
       ff_hot_low), each set by p2/fT. pm_cm at 200 pF 30.2 degrees
       (ff_hot_low, range H) and below 45 at four of six points, so pm_cm
       is lost. thd_h -64.7 dBc at ss_hot. PSRR 58.0 dB. 13.61 and 3.80 mW
   * - 2026-12-23
     - The second attempt, with four units of plain Miller capacitance
       from the output to o3 beside C3, Rs14 about 1.9 kohm, C2 56 units
       and C1 14 units, to keep the inner loop's common-mode margin
     - Every pole real in range H but at ss_cold, where p2 and p3 meet
       (2.3 and 3.0 MHz). ratio_min 1.96 (tt), 1 (ss_cold), 1.56 (ss_hot),
       1.93 (ff_cold), 1.72 (ff_hot_low) in range H, 1.23 to 1.47 in
       range L. pm_cm 40.4 degrees worst (ff_hot_low, range L). thd_h
       -57.4 dBc at ss_hot, so thd_h is lost. PSRR 58.0 dB. 13.61 and
       3.80 mW

Each attempt traded a binding row, so none was kept, and pole_ratio stays
open with its figure of 1 on the kept circuit. The best spacing found was
the second attempt's 2.0 in range H at every corner, with range L at 1 to
1.7.

The three attempts show where the rows pull apart. Real poles spaced by 2
need w3 = gm3/C3 at least about four times w2 = gm2/C2, the output pole and
the internal poles at least about four times w3, and fT at most half the
lowest of them. In differential mode at 100 pF the output pole sits near
55 MHz with the line resistor, which leaves room. The common-mode inner
loop at 200 pF has no line resistor, so its output pole is only gm_out/CL,
about 19 MHz at tt. The C3 loop must cross below it, which asks for a large
C3, and a large C3 brings the pole of the cascode source (gm18/C3) down
onto the output pole, which makes the pair at 70 to 100 MHz. Plain Miller
capacitance on o3 avoids that pole and holds the common-mode margin, but
every capacitor added to the C3 loop lowers w3 and so forces w2 and fT
lower still. With fT near 1 MHz and w2 near 2 MHz, the mid-band loop
gain no longer suppresses the class-AB handover. The range H spectrum of
the third attempt at ss_hot is a comb from the 3rd to the 11th harmonic
near -68 to -75 dBc, not the cubic term of stage 1, which the degenerated
pair had already pushed down.

The spacing therefore needs the output stage mended first: a class-AB
control whose pair keeps a floor of current through the handover, so that
less loop gain is needed at 100 kHz, and more output-stage gm (Iq) for the
common-mode output pole, at a cost in power that the second attempt's
13.6 mW leaves room for. Range L needs its own capacitor set, because its
figure is set by p2/fT in every attempt.

Conditional crossings
---------------------

Every loop is now checked for crossings of -180 degrees while its gain is
still above 1, below its last unity crossing, because clipping or slew
lowers the output stage's gain and can move the unity crossing onto such a
point. The loop bench reads this on the drains' return ratio (extracted
core), and the miller bench on each Miller loop opened alone at its inner
plate (schematic, ``benches/core_probed.spice``).

Both rows are missed, and both stand in ``signoff/pending``. On the drains
(``signoff sim`` of the loop bench at tt, ss_cold and ff_hot_low, every
load and range, 2026-12-23) the range H differential return ratio falls
through -180 degrees at 22 to 31 kHz with 110 to 121 dB and comes back at
2.2 to 2.4 MHz with 8.6 to 10.8 dB. Every mode of every case crosses with
19.9 dB or more. This shape follows from the probe's position. Opening the
drains opens every loop at once, so at low frequency the return ratio
passes three high-impedance nodes (o1, o2 and o3) in series, each an
integrator below its Miller capacitor's crossover, and its phase heads
towards -270 degrees with all the gain of the amplifier. Any nested Miller
amplifier read at this point crosses -180 degrees at high gain, so the row
as written cannot be met by this topology. The bench prints beside it the
least gain above 0 dB among the crossings (``cross_least``), which is the
drop that would put -1 on the curve, 8.6 dB at its smallest in range H.

Opened alone, the C1 and C2 loops cross with 5 to 15 dB in both modes in
every case run (tt and ff_hot_low, schematic), with 21 to 26 degrees of
differential margin for the C1 loop in range H, and only the C3 loop's
differential mode stays clear. The worst figure is 22.0 dB (ff_hot_low,
range H, 0 pF, C2 loop, common mode). These loops are closed inside the
outer loop in normal operation, and the phase-margin rows read at the
drains are met.

The overload bench shows what the crossings mean at large signal. It drives
2.5 times full scale, 100 kHz in range H and 10 kHz in range L, and reads
the recovery to within 1 % of the linear waveform's peak after each
clipping (``signoff run``, extracted, 2026-12-23). At tt, at ff_cold and in
range L the output stays within the band without clipping, because the
2.5 V peak still fits between the rails. At 3.0 V in range H it clips below
the linear peak, stays clipped past the end of the overdrive, then one
output jumps (0.35 V to 1.13 V in 75 ns at ff_hot_low), clips again and
rings. Recovery takes up to 2.72 us (ss_hot) against the row's 2 us, with
8 to 10 further excursions out of the band. Both overload rows stand in
``signoff/pending``.

Common-mode margin at fast, hot and low supply
----------------------------------------------

The shortest benches were run once at crossings of the specification's
ranges that the corners do not hold (``make crossings``, results in
``doc/crossings.md``). At ff, 3.0 V and 85 C with low passives, pm_cm in
range H fell to 44.7 degrees, against 45, for every load from 0 to 200 pF.
The common-mode crossover had risen to 2.0 MHz there, against 0.9 MHz at tt
and 2.7 MHz for the differential loop, because the error pair's gain
follows the low res_high_po degeneration and the fast devices. The crossing
is now a corner of the configuration (ff_hot_low), so every row is judged
there.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Date
     - Change
     - pm_cm, range H, 200 pF, ff_hot_low
   * - 2026-12-23
     - Lead capacitors across the sense resistors from 0.2 pF to 0.4 and
       0.6 pF
     - 44.9 and 45.0 degrees, no real gain
   * - 2026-12-23
     - Degeneration from 47 to 70 and 94 kohm
     - 54.4 and 61.0 degrees, but at 94 kohm the output common mode moved
       by up to 83 mV under mismatch (47 kohm: 48 mV), so eight psrr_h_mc
       samples failed their operating-point check. Reverted
   * - 2026-12-23
     - cm_ctrl diode and its feeding mirror doubled, to move the cm_ctrl
       pole up
     - 43.4 degrees, worse. The phase is lost in the main amplifier's
       common-mode path, whose output pole has no 1/RL
   * - 2026-12-23
     - nbias chain from 2 to 8 units, then degeneration 66 kohm
     - 52.9 degrees, and the common mode under mismatch within -38.9 and
       +16.6 mV over the corners. Kept

The error pair's transconductance sets both the common-mode crossover and
the output common-mode error that mismatch leaves, so the degeneration
alone could not fix both. To find what the common-mode error came from, a
mismatch sample with -41 mV was simulated again with the mismatch switched
off in one group of devices at a time, using copies of the kit's device
subcircuits with the mismatch term removed (outside the project). Without
any mismatch the error was -5.6 mV. Switching it off in the bias block gave
-19.9 mV, in the nbias chain alone -19.5 mV, and in the CMFB devices
-27.6 mV. The nbias chain sets every NMOS current against the PMOS ones, so
its mismatch unbalances the fold currents, which the CMFB must then correct
with a common-mode error. Four times as many units there halved that part,
which left room for more degeneration.

Operating point of the loop bench
---------------------------------

Every deck finds its operating point by a transient (``optran``), so the
loop bench's linearisation point was compared once with the end of a
200 us transient from the same deck (range H, 200 pF, schematic, copies of
the ``signoff sim`` decks run in plain ngspice). At ss_cold every node that
the loop passes through (sum, o1, o2, o3, gn, outputs, cm_ctrl and the bias
lines) agrees within 0.003 mV, and at ff_hot_low within 0.03 mV, against a
limit of 1 mV. The output-device drain currents agree within 0.07 %.

The supply currents do not agree as well. At ff_hot_low the DC solution
reads 819.0 uA from vdd and 3122.8 uA from vddo, and the transient
785.5 uA and 3083.7 uA (1.9 % less in total). The transient's total current
is flat to 1e-8 from 18 us to 1 ms (power bench, 200 us and 1 ms runs), so
it is not a slow settling that a longer run would remove. Which devices
carry the difference was not found. The power and iq benches read the
transient, and they now fail unless the means over their last two windows
agree within 0.1 %. The power rows have 34 % margin, which covers the
difference either way.

Inner loops at 200 pF
---------------------

The loop bench had its probe between the output side and the feedback
side, with the Miller capacitors on the output side, so it opened only the
global loop and the common-mode loop. The three Miller loops of each side
stayed closed and unmeasured. A transient with a 0.1 mA common-mode kick
at ff_cold in range H with 200 pF per output grew into a 27 MHz oscillation
of 187 mV peak to peak, while the bench reported 57 degrees. The
oscillation is common mode and far above the 40th harmonic, so neither THD
row saw it.

The core now has the Miller capacitors on the feedback side (fbp, fbn),
so the probe between the drains and that side opens every loop at once.
The phase of that return ratio rises through +90 degrees at low frequency,
so the margin is read as how far T lies from -1 at each unity crossing, and
a current kick in each mode after the AC runs decides whether the loop is
stable at all. With the earlier circuit at ff_cold and 200 pF the kick
leaves a common-mode ring 1.26 times its first peak, and the bench fails.

The cause was the ladder of the nested loops. In common mode at 200 pF the
output pole (about 20 MHz) sat below f3 = gm3/(2 pi C3), which was 66 MHz,
so the C2 path dominated the Mp gate at the inner crossover. Figures below
are the worst of ff_cold, ff_hot_low and tt at 200 pF in range H, from
``signoff sim`` of the loop bench (schematic), and THD in range H at
ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Date
     - Change
     - Result
   * - 2026-12-23
     - As landed after the class-AB output stage, every loop opened
     - differential 24.8, common mode 2.2 degrees at ff_cold. THD
       -88.6 dBc
   * - 2026-12-23
     - A 2 pF capacitor between the Mp and Mn gates, to bypass the
       class-AB pair's pole
     - common mode 0.9 degrees, no gain. Reverted
   * - 2026-12-23
     - Stage 3 degenerated (5 kohm), C1 24 to 26 units, C2 24 to 26,
       C3 5 to 6, range L extras 0, 6 and 6
     - differential 59.3, common mode 53.5 degrees, but THD -52.2 dBc,
       because f2 and f3 fell with fT. Reverted
   * - 2026-12-23
     - Cascode compensation of the inner loop, as in Pernici, Nicollini and
       Castello, section IV: C3 returns to the source of a PMOS cascode
       (M18) at the output of stage 3, which the inner loop sees over the
       gate capacitance instead of through a Miller divider. Stage 3
       degenerated (5 kohm). C1 12, C2 16, C3 6 units
     - differential 55.8, common mode 50.0 degrees (ff_hot_low), THD
       -73.4 dBc. Range L common mode fell to 34 degrees, because the
       cascode's own pole drops to about 9 MHz at a quarter of the
       current and C3x sat on it
   * - 2026-12-23
     - C3x moved to the Mp gate, so range L adds a plain Miller capacitor
       beside the cascode one
     - range L common mode 56.8 degrees or more. Every corner and load:
       differential 55.8 and common mode 50.0 degrees worst (ff_hot_low,
       range H, 200 pF), THD -73.2 dBc at ss_hot
   * - 2026-12-23
     - First run on the extracted core, no change
     - differential 49.3 degrees at ff_hot_low, range H, 200 pF, so
       pm_diff was missed. THD -71.4 dBc at ss_hot
   * - 2026-12-23
     - C2 18 units. A lower f2 leaves more room between the global loop
       and the C2 loop in differential mode
     - schematic: differential 67.6, common mode 51.1 degrees at
       ff_hot_low and 200 pF, THD -72.4 dBc at ss_hot. Extracted, in the
       whole ``signoff run``: differential 57.7 and common mode 54.9
       degrees worst (ff_hot_low, 200 pF), THD -70.7 dBc at ss_hot, kept

Model two times too fast at its input
-------------------------------------

The first fit of the model read 8 dB more loop gain than the transistors
between 100 kHz and 3 MHz, and 7 dB less THD at tt (-83.9 against
-76.9 dBc). The stage 1 sweep moves sum_p up and sum_n down by the same
step, so the differential input is twice the step, but the curve was fitted
against the step. The model's gm1 was twice the block's. Fitted against the
differential input, gm1, gm2 and gm3 agree with the pole bench's figures
within 1 % and the model's THD at tt is -78.0 dBc.

Block sweeps too slow under the kit's settings
----------------------------------------------

signoff runs ngspice with the kit's hsa compatibility mode, and in that
mode every point of a .dc sweep of the held circuit fell back to gmin
stepping. One extraction took 9 minutes at tt, against 7 s for the same
deck without the mode. The model bench now reads its curves from slow
transient ramps, 1 ms a sweep, where the charging currents are a
thousandth of the currents read. An extraction takes about 45 s.

Model margin that did not see a Miller fault
--------------------------------------------

The model's margin was first read as the loop bench reads the transistors,
with every loop opened at the drains. With C1 at a tenth of its area that
figure stayed at 74.7 degrees, because the crossings that it reads belong
to the inner loops. The model bench then opened the outer differential loop
alone, between the output and Rf, with the inner loops closed, which is the
margin that C1 sets.

The first CI run with the planted fault still did not catch it. The faulted
model left its operating point on the tone, so the bench exited without any
figure, and the margin row had no value to fail. Its margin was also read
as the distance of T from -1, which gave 53.7 degrees at tt, although the
phase had passed -180 degrees at 3 MHz with 14 dB of loop gain left. The
bench now reads the outer loop's margin as 180 degrees plus the phase
unwrapped from 1 kHz (``loop.outer_margin``), prints the margin before it
runs the model's tone, and leaves out only the THD figures when the model is
off its operating point. ``signoff sim`` of the model bench at the five
corners gives 62.4 to 64.9 degrees, and -52.8 to -55.6 degrees with the
planted fault.
