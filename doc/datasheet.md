# Lednam line driver

Lednam is a fully differential class-AB line driver hard macro on SKY130
with the 5 V MOS devices (g5v0d10v5). It drives a transformer-coupled
twisted pair, modelled as 100 ohm differential with 100 pF from each output
to ground, with 2.0 Vpp at a gain of -1. The static mode pin selects range H
for that line or range L, a 600 ohm short-reach load at a quarter of the
bias. The output common mode sits at half the supply. Nothing is trimmed.

Each side has four stages with double nested Miller compensation: a
folded-cascode input stage with a PMOS pair, a non-inverting PMOS stage, a
non-inverting NMOS stage, and a class-AB output stage whose two gates are
driven through a floating class-AB pair. A continuous-time common-mode loop
senses both outputs through res_high_po resistors and sets the fold
currents of the input stage.

## Block diagram

```
           Rin 10k          stage 1          stage 2        stage 3            output
  inp ----/\/\/--+-- sum_p --> folded  --o1p--> PMOS CS  --o2p--> NMOS CS --c3p--> cascode --o3p--+-- Mp --+-- outp
                 |             cascode                                               class-AB pair |        |
  fbp ----/\/\/--+             PMOS pair                                                      gnp  +-- Mn --+
           Rf 10k                 ^                 C1 (o1p), C2 (o2p), C3 (c3p) from fbp
                                  | cm_ctrl
  inn, fbn, sum_n, ... outn:      CMFB <-- res_high_po sense of fbp and fbn, vdd/2 reference
  the same for the n side
                                  bias: ibias (10 uA) mirrors, range switch from mode, replica levels
```

The drawn core, lednam_core, keeps the output-stage drains (outp, outn)
apart from the Miller, feedback and sense side (fbp, fbn). The integrator
joins fbp to outp and fbn to outn at the macro's edge, as the schematic
wrapper lednam does.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| inp, inn | input | common mode 0.9 V, 2.0 Vpp differential at full scale | signal, through the on-chip 10 kohm input resistors |
| outp, outn | output | common mode vdd/2 | to the line transformer (output-stage drains) |
| fbp, fbn | input | joined to outp and outn | Miller, feedback and sense side of each output (lednam_core only) |
| mode | input | CMOS at vdd, static | high selects range H, low selects range L |
| ibias | input | 10 uA into the pin | reference current |
| vdd | supply | 3.0 to 3.6 V | every stage but the output devices |
| vddo | supply | equal to vdd | sources and n-well of the output PMOS |
| vss | ground | 0 V | NMOS sources and substrate |

## Operating conditions

| Condition | Range H | Range L |
|---|---|---|
| Supply vdd = vddo | 3.0 to 3.6 V | 3.0 to 3.6 V |
| Temperature | -40 to 85 C | -40 to 85 C |
| Load | 100 ohm differential, 0 to 200 pF per output | 600 ohm differential, 0 to 200 pF per output |
| Input | common mode 0.9 V, through 100 ohm a side | the same |
| Bias | 10 uA into ibias (10 Mohm, 1 pF source) | the same |
| Output | 2.0 Vpp differential at full scale | the same |

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C,
high passives), ss_hot (3.0 V, 85 C, high passives), ff_cold (3.6 V,
-40 C, low passives) and ff_hot_low (ff, 3.0 V, 85 C, low passives).

## Electrical characteristics

Every figure below comes from one run, named in the last column:

- **CI**: `signoff run signoff/lednam.toml` and `signoff run signoff/lednam_core.toml`
  in `.ci/run` on a clean clone (2026-12-23), at the five corners, with 16
  fixed-seed mismatch samples a corner on the mismatch rows.
- **model**: `signoff sim signoff/lednam.toml model --samples 0` at the five
  corners (2026-12-23), which the CI run repeats.

Min and max are taken over the corners, conditions and mismatch samples of
the row. Typ is the tt figure, the worst of its conditions where a row has
several at tt, and for a mismatch row the median of its tt samples. The
netlist column says whether the driver was simulated from the extracted
core (with its capacitance), the schematic, or the Verilog-A model.

| Row | Condition | Limit | Min | Typ | Max | Netlist | Run |
|---|---|---|---|---|---|---|---|
| thd_h | THD (harmonics 2 to 40), range H, 100 kHz, 2.0 Vpp, line load | at most -60 dBc | -83.0 dBc | -76.9 dBc | -70.7 dBc | extracted | CI |
| thd_h_stretch | the same, stretch | at most -70 dBc | -83.0 dBc | -76.9 dBc | -70.7 dBc | extracted | CI |
| thd_l | THD, range L, 10 kHz, 2.0 Vpp, 600 ohm | at most -70 dBc | -94.5 dBc | -89.3 dBc | -84.6 dBc | extracted | CI |
| main_tt, main | closed-loop gain against 0 dB, range H, 100 kHz | within 0.3 dB | -0.010 dB | -0.007 dB | -0.004 dB | extracted | CI |
| pm_diff | differential margin, every loop opened, 0 to 200 pF | at least 50 deg | 57.7 deg | 83.6 deg | 145.8 deg | extracted | CI |
| pm_cm | common-mode margin, every loop opened, 0 to 200 pF | at least 45 deg | 54.9 deg | 59.5 deg | 97.0 deg | extracted | CI |
| psrr_h | PSRR of the differential output, range H, 100 mV at 100 kHz on vdd and vddo, no mismatch | at least 55 dB | 94.0 dB | 95.2 dB | 96.8 dB | extracted | CI |
| psrr_h_mc | the same, every mismatch sample | at least 55 dB | 58.6 dB | 67.6 dB | 79.7 dB | extracted | CI |
| psrr_1m | the same at 1 MHz, every mismatch sample, stretch | at least 40 dB | 43.1 dB | 52.2 dB | 64.4 dB | extracted | CI |
| iq | output-stage Iq against nominal (1.5 mA H, 0.375 mA L) | within 30 % | -18.8 % | -9.2 % | +5.4 % | schematic | CI |
| iq_mc | the same, every mismatch sample | within 30 % | -25.9 % | -9.6 % | +29.4 % | schematic | CI |
| power_h | quiescent supply power, range H, 3.3 V | at most 20 mW | | 12.16 mW | | extracted | CI (tt only) |
| power_l | quiescent supply power, range L, 3.3 V | at most 6 mW | | 3.45 mW | | extracted | CI (tt only) |
| mode_settle | settling to 2 mV after the mode pin toggles, both ways | at most 20 us | 2.0 us | 2.7 us | 3.4 us | extracted | CI |
| startup | settling to 2 mV after power-up, three cases | at most 50 us | 27.9 us | 34.8 us | 42.6 us | extracted | CI |
| idle_common_mode_mc | idle output common mode against vdd/2, every mismatch sample | within 50 mV | -34.6 mV | -2.0 mV | +29.0 mV | schematic | CI |
| output_floor_mc | least Mp and Mn current over the thd_h tone, every mismatch sample | at least 0.3 mA | 0.321 mA | 0.471 mA | 0.612 mA | schematic | CI |
| pole_ratio | least spacing of the exact poles of the whole driver, 100 pF | at least 2 | 1 | 1 | 1 | schematic | CI, open |
| model_agree | model THD against the transistors at the thd_h condition | at most 4 dB | 0.04 dB | 1.10 dB | 1.49 dB | model and extracted | model |
| model_margin | outer-loop margin of the model, range H, 100 pF | at least 50 deg | 62.4 deg | 64.4 deg | 64.9 deg | model | model |
| loop_crossing | largest gain of the drains' return ratio at a -180 degree crossing, 0 to 200 pF | at most 0 dB | 20.5 dB | 119.3 dB | 132.3 dB | extracted | CI, open |
| miller_crossing | the same for each Miller loop opened alone | at most 0 dB | 11.2 dB | 21.0 dB | 22.6 dB | schematic | CI, open |
| overload_recovery | recovery to 1 % after clipping at 2.5 times full scale, 0 and 200 pF | at most 2 us | 0 us | 0 us | 2.72 us | extracted | CI, open |
| overload_second_clips | further excursions after each clipping | 0 | 0 | 0 | 10 | extracted | CI, open |

The drawn core passes Magic's and KLayout's DRC with no error and matches
its schematic in LVS. It measures 749.2 um by 706.0 um (0.529 mm2).

Five rows are open. pole_ratio reads 1 at every corner in both ranges: the
exact poles of the whole driver (its outer loop opened at Rf for AC only,
fitted as a rational function) hold a complex pair just above fT in range
H (3.60 MHz with damping 0.43 at tt, against fT 3.32 MHz) and a second pair
at 70 to 96 MHz. The drains' return ratio of a nested Miller amplifier
crosses -180 degrees at high gain at low frequency, so loop_crossing reads
more than 100 dB. Each Miller loop opened alone crosses with 11 to 23 dB
(miller_crossing). At 2.5 times full scale the output clips only at
3.0 V, and there, in range H, it recovers in up to 2.72 us with up to
10 further excursions (overload rows). In the 200-sample PSRR record at
tt, one sample (48) sits 51 mV off its common mode under the ripple, past
the benches' 50 mV operating-point check. `doc/failures.rst` gives the
analysis and the recorded attempts for each.

## Typical performance

### Loop gain

The return ratio with every loop opened at the output drains, tt, 100 pF
per output, both ranges (`make plots` from the loop runs of `make`,
extracted core). The margin is read as the distance of T from -1 at each
unity crossing.

![Loop gain](img/loop_gain.png)

### THD against frequency and amplitude

The model's THD (lines) from 10 kHz to 1 MHz at tt, ss_hot and ff_cold in
both ranges, with the extracted transistors at 10 kHz, 100 kHz and 1 MHz
(markers). They agree within 2.4 dB at the 28 points where both were run
(`make model-records` and `make records`, `doc/records/thd_model.csv` and
`doc/records/thd_transistor.csv`). THD in range H rises by about 55 dB a decade as
the loop gain falls, and the full-scale tone becomes slew-limited above
about 600 kHz in range H and 80 kHz in range L. Stage 1's current into C1
sets a differential slew rate of about 3.8 V/us in range H and 0.5 V/us in
range L at tt, against 6.3 V/us that 2.0 Vpp needs at 1 MHz.

![THD against frequency](img/thd_frequency.png)

![THD against amplitude](img/thd_amplitude.png)

### PSRR against frequency

Without mismatch only the small asymmetry of the drawn sides turns supply
ripple into a differential output, so that curve reads far above the
mismatch figures, which the rows judge (`make records`, extracted core, tt).

![PSRR against frequency](img/psrr_frequency.png)

### Mismatch

200 fixed-seed samples at tt (`make mismatch`): PSRR on the extracted core,
Iq and idle common mode on the schematic. PSRR spans 57.0 to 86.1 dB (one
sample failed, see above), the Iq error -18.1 to -1.7 % in range H and
-15.0 to +16.9 % in range L, and the idle common mode -41.0 to +25.1 mV.
The tables are in `doc/records/mismatch.md`.

![PSRR under mismatch](img/mismatch_psrr.png)

![Iq and idle common mode under mismatch](img/mismatch_iq.png)

### Mode toggle and start-up

The mode pin toggled with idle inputs (tt, line load), and the three
start-up cases (a 10 us supply ramp, the outputs held at vddo until 20 us,
and ibias 5 us late), from `make plots` on the runs of `make` (extracted
core). During the supply ramp in range H the output common mode follows the
supply, falls to ground for about 5 us and then settles. The differential
output stays within 9 mV throughout, so the line sees no step.

![Mode toggle](img/toggle.png)

![Start-up](img/startup.png)

## Layout

![Layout of lednam_core](img/layout.png)

The picture comes from `make picture`, from the GDS that `make layout`
builds.
