# Lednam

Lednam is a fully differential class-AB line driver hard macro for the
transmit path of a wired network transceiver, on SKY130 with the 5 V MOS
devices (g5v0d10v5). It drives a transformer-coupled twisted pair, modelled
as 100 ohm differential with 100 pF from each output to ground, at a gain of
-1 and 2.0 Vpp. A static mode pin selects range H for the line or range L, a
600 ohm short-reach load at a quarter of the bias. The supply is 3.0 to
3.6 V over -40 to 85 C, and the output common mode sits at half the supply.

The amplifier has four stages per side with double nested Miller
compensation. Stage 3 drives the gate of the output PMOS (Mp) through a
cascode, and the gate of the output NMOS (Mn) through a floating class-AB
pair, whose translinear references set the quiescent current at 23 times
their 50 uA. C1 and C2 run from the output back to the outputs of stages 1
and 2. C3 returns to the source of the stage-3 cascode (c3), which moves the
output pole up, as in Pernici, Nicollini and Castello, section IV.

```
  inp  --Rin 10k--+               +-------------+
                  +-- sum_p ----->|             |--o1p--> PMOS stage --o2p--> NMOS stage --c3p--cascode--o3p--> Mp --+--> outp
  fbp  --Rf 10k---+               | input stage |                                                  |                 |
                                  | folded      |                                       class-AB pair, references    |
  inn  --Rin 10k--+               | cascode,    |                                                  +--gnp--> Mn -----+
                  +-- sum_n ----->| PMOS pair   |--o1n--> the same chain for the n side ----------------------------------> outn
  fbn  --Rf 10k---+               +-------------+
                                        ^ cm_ctrl
                                        |
                                      CMFB <-- res_high_po sense of fbp and fbn, vdd/2 reference

  C1, C2 and C3 run from fbp back to o1p, o2p and c3p (and likewise on the n side).
  The wrapper lednam joins outp to fbp and outn to fbn; the drawn core keeps them apart.
  Bias: ibias (10 uA) into mirrors, a range switch from mode, replica levels rep1 to rep3.
```

## Getting started

```
make
make check
```

`make` first makes a virtual environment in the checkout (`.venv`, from the
first `python3` on the path, or `BASE_PYTHON`), because a system Python such
as Debian's refuses pip installs (PEP 668). It installs the measurement
package into it with numpy and matplotlib (`pip install -e '.[plots]'`),
and every target then runs `.venv/bin` first on the path, so the benches'
post scripts that signoff starts as `python3` use it too. It then draws the
core (`make layout`, a Magic script into `build/layout`) and runs the main
benches once at the typical corner without mismatch (`signoff sim ...
--corner tt --samples 0`). It prints their table and fails when a row of it
is missed. The poles bench then runs in a call of its own, whose table is
printed as well, and its status does not fail `make`, because pole_ratio
stands in `signoff/pending`. `make check` also installs pytest (the `test`
extra) into `.venv`, runs the unit tests, prints the open items of
`signoff/pending`, and then runs
`signoff run signoff/lednam_core.toml` (DRC, LVS and extraction of the drawn
core, with THD on its extraction) and `signoff run signoff/lednam.toml`, the
whole sign-off at every corner with the mismatch samples, which judges
pole_ratio.

`make sweeps` runs the records that are too long for CI, each into
`doc/records` with its plots in `doc/img`: `make mismatch` (200 fixed-seed
mismatch samples of the psrr and iq benches at tt, about 30 minutes on
three cores), `make records` (THD and PSRR of the extracted core against
frequency and amplitude, about 16 minutes) and `make model-records` (THD of
the model, about 5 minutes). `make crossings` runs the shortest benches at
crossings of the specification's ranges and records them in
`doc/crossings.md`, `make plots` redraws every plot of the datasheet from
the runs of `make` and the record tables, and `make picture` draws the
layout picture from the built GDS.

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Magic, OpenVAF and the sky130A kit under `PDK_ROOT`,
and the klayout module of `PYTHON_EXE` for the layout picture. signoff runs the
benches, holds every figure to the specification's rows, and ends with one
verdict line. Only SIGNOFF PASS is signed off. While rows or parts stand in
`signoff/pending`, the best verdict is SIGNOFF OPEN.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| inp, inn | input | common mode 0.9 V, 2.0 Vpp differential at full scale | signal, through the on-chip 10 kohm input resistors |
| outp, outn | output | common mode vdd/2 | to the line transformer |
| mode | input | CMOS at vdd, static | high selects range H, low selects range L |
| ibias | input | 10 uA into the pin | reference current |
| vdd | supply | 3.0 to 3.6 V | every stage but the output devices |
| vddo | supply | equal to vdd | sources and n-well of the output PMOS |
| vss | ground | 0 V | NMOS sources and substrate |

The drawn core, lednam_core, has two more pins, fbp and fbn, the Miller,
feedback and sense side of each output. The integrator joins fbp to outp and
fbn to outn at the macro's edge, as the schematic wrapper lednam does.

## Results

The figures below are from one `signoff run` of each configuration, as
`.ci/run` runs them on a clean clone (2026-12-23). Every plain deck
simulates the drawn core, extracted with its capacitance (`parasitics =
"c"`), over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot
(3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot_low (ff, 3.0 V, 85 C, low
passives). The benches that read output-device currents (iq, floor) run on
the schematic, because an extraction renumbers its devices, and the
specification sets the Iq row on the schematic. The poles and miller
benches run on the schematic too, because they open loops inside the core,
which the drawn cell has no pins for. The
mismatch rows take 16 fixed-seed samples a corner, at the four locked
corners or, for the project's own rows, at all five.
`signoff run signoff/lednam_core.toml` ends SIGNOFF PASS and
`signoff run signoff/lednam.toml` ends SIGNOFF OPEN, with pole_ratio and
four of the project's own rows open (loop_crossing, miller_crossing,
overload_recovery and overload_second_clips). The model bench fits the model to the schematic blocks, and compares
it with the extracted core.

| Row | Limit | At tt | Worst over the corners | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| thd_h: THD over harmonics 2 to 40, range H, 100 kHz, 2.0 Vpp, line load | at most -60 dBc | -76.9 dBc | -70.7 dBc | ss_hot | extracted | met |
| thd_l: the same, range L, 10 kHz, 600 ohm | at most -70 dBc | -89.3 dBc | -84.6 dBc | ss_hot | extracted | met |
| pm_diff: differential margin, 0 to 200 pF | at least 50 deg | 83.6 deg | 57.7 deg | ff_hot_low, range H, 200 pF | extracted | met |
| pm_cm: common-mode margin, 0 to 200 pF | at least 45 deg | 59.5 deg | 54.9 deg | ff_hot_low, range L, 200 pF | extracted | met |
| psrr_h_mc: PSRR, range H, 100 kHz, 16 samples a corner | at least 55 dB | 60.6 dB | 58.6 dB | ss_cold, sample 2 | extracted | met |
| iq: output-stage Iq against nominal | within 30 % | -9.2 % (H), -2.3 % (L) | -18.8 % | ss_cold, range H | schematic | met |
| iq_mc: the same, 16 samples a corner | within 30 % | -16.2 to +16.9 % | +29.4 % | ff_cold, range L, sample 10 | schematic | met |
| power_h: quiescent power, range H, 3.3 V | at most 20 mW | 12.16 mW | | tt only | extracted | met |
| power_l: quiescent power, range L, 3.3 V | at most 6 mW | 3.45 mW | | tt only | extracted | met |
| mode_settle: settling after a mode toggle, both ways | at most 20 us | 2.7 us | 3.4 us | ss_hot | extracted | met |
| startup: settling after power-up, three cases | at most 50 us | 34.8 us | 42.6 us | ss_hot, range L | extracted | met |
| main_tt and main: gain against 0 dB, range H, 100 kHz | within 0.3 dB | -0.007 dB | -0.010 dB | ss_hot | extracted | met |
| idle_common_mode_mc (own row): output common mode at idle | within 50 mV of vdd/2 | -26.3 to +25.1 mV | -34.6 mV | ss_cold, range H, sample 15 | schematic | met |
| output_floor_mc (own row): least Mp and Mn current over the thd_h tone | at least 0.3 mA | 0.437 mA | 0.321 mA | ss_cold, sample 5 | schematic | met |
| pole_ratio: least spacing of the exact poles of the whole driver, 100 pF | at least 2 | 1 | 1 | every corner, both ranges | schematic | open |
| loop_crossing (own row): largest gain of the drains' return ratio at a -180 degree crossing | at most 0 dB | 119.3 dB | 132.3 dB | ff_cold, range H, 200 pF | extracted | open |
| miller_crossing (own row): the same for each Miller loop opened alone | at most 0 dB | 21.0 dB | 22.6 dB | ss_cold, range H, 50 pF | schematic | open |
| overload_recovery (own row): recovery to 1 % after clipping at 2.5 times full scale | at most 2 us | 0 us (no clipping) | 2.72 us | ss_hot, range H, 0 pF | extracted | open |
| overload_second_clips (own row): further excursions after each clipping | 0 | 0 | 10 | ff_hot_low, range H, 0 pF | extracted | open |
| model_agree: model THD against the transistors, thd_h condition | within 4 dB | 1.10 dB | 1.49 dB | ss_hot | model against extracted | met |
| model_margin (own row): outer-loop margin of the model, range H, 100 pF | at least 50 deg | 64.4 deg | 62.4 deg | ss_cold | model | met |
| thd_h_stretch (stretch) | at most -70 dBc | -76.9 dBc | -70.7 dBc | ss_hot | extracted | met |
| psrr_1m (stretch): PSRR at 1 MHz, 16 samples a corner | at least 40 dB | 45.6 dB | 43.1 dB | ss_hot, sample 13 | extracted | met |

Without mismatch the PSRR reads 94 to 97 dB on the extraction, which the
small asymmetry of the drawn sides sets. The figure that matters is
psrr_h_mc. The phase margins are read with every loop opened at the output
drains (the global loop, the common-mode loop and the three Miller loops of
each side), as how far the return ratio lies from -1 at each unity
crossing, and a current kick in each mode after the AC runs decides that
the loop settles at all. The kicks fire only in that transient, in one
record at 200 pF, the load with the least margins. Iq is each output stage's Mn drain current against
its nominal (1.5 mA in range H, 0.375 mA in range L), and the worse side is
reported. iq_mc is met with 0.6 % to spare at its worst sample, so any
change that moves Iq must rerun it.

pole_ratio is open. The poles bench opens the outer loop of the whole
driver for AC only at the far end of Rf with Tian's probe, every inner loop
closed, and fits the return ratio from 1 kHz to 1 GHz as a rational
function whose order is the least that brings its largest relative error
within 1e-6 (`lednam/ratfit.py`). Every pole below 200 MHz is ranked, a
complex pair counts as a ratio of 1, and a pole with a zero within 10 % is
a doublet, printed and not ranked. At tt in range H it finds fT 3.32 MHz, a
pair at 3.60 MHz with damping 0.43 and a second pair at 80 MHz (damping
0.79), and it agrees with a plain break of the outer loop within 0.8 % and
0.4 degrees. Range L has pairs at 1.46 and 21.8 MHz. Three attempts at
spacing the poles, recorded in `doc/failures.rst` (Pole spacing), each lost
pm_cm or thd_h, so none was kept.

Two more of the project's rows are open, on conditional stability. The
loop bench prints the largest gain at which the drains' return ratio
crosses -180 degrees below its last unity crossing, and the miller bench
the same for each Miller loop opened alone at its inner plate
(`benches/core_probed.spice`, schematic). Opening the drains opens every
loop at once, so at low frequency the return ratio passes three
integrating nodes and crosses -180 degrees with 110 to 121 dB in range H,
which no nested Miller amplifier can avoid at this probe. The bench prints
beside it the least drop of gain that would put -1 on the curve (8.6 dB at
its smallest, range H, near 2.3 MHz). The overload bench drives 2.5 times
full scale and shows what that means in practice. At tt the output does
not clip, because the 2.5 V peak still fits between the rails at 3.3 V. At
ff_hot_low in range H it clips at 2.39 V, jumps and rings, and is back
within 1 % of the linear waveform 2.15 us after the overdrive ends, with 8
to 10 further excursions, so both overload rows are open there.

The range H spectrum (tt, extracted) is led by the 3rd harmonic at
-80 dBc, falls to -91 dBc at the 11th and keeps a tail near -101 to
-105 dBc between the 17th and 25th. Harmonics 11 to 40 sum to -88.7 dBc,
which adds 0.3 dB to the THD.

![Loop gain](doc/img/loop_gain.png)

![Harmonics](doc/img/harmonics.png)

With idle inputs, the mode toggle settles in 2.7 us from range H to L and
in 1.4 us back. At start-up every case ends on the same 4.2 us tail of the
output common mode, which matches the filter of the CMFB's vdd/2 reference
(about 95 kohm and 40 pF). That tail, not the event, sets the start-up
figure, so all three cases settle at 34.5 us in range H and 34.8 us in
range L.

![Mode toggle](doc/img/toggle.png)

![Start-up](doc/img/startup.png)

The plots come from `make plots` (extracted core, tt, `signoff sim`).

## Records

`make records` runs two sweeps of `benches/records.toml` on the extracted
core outside CI, one `signoff sim` a point without mismatch. thd_sweep is
the thd_h and thd_l deck with the tone frequency, the amplitude a side and
the range as parameters (0.505 V a side gives 2.0 Vpp at the output), and
psrr_sweep is the psrr deck with the ripple frequency as one. Each run
settles for a tenth of a period and at least 4 us (a psrr point for 1.2
periods and at least 4 us), then analyses four periods (two at 10 kHz) at a
step of 1/1000 of a period (1/100 for psrr), at most 100 ns. At 100 kHz in
range H and 10 kHz in range L this is exactly thd_h and thd_l, and the
sweep repeats their figures. The committed tables were recorded with the
earlier, longer decks (at least 20 us and two periods of settling, 1/2000
of a period). At the thd_h, thd_l, psrr and psrr_1m conditions the shorter
decks repeat the longer ones within 0.05 dB at ss_cold and ff_hot_low. The
other record points were not run again. `python3 -m lednam.records` gathers the
figures into `doc/records/thd_transistor.csv` and
`doc/records/psrr_frequency.csv` and draws the plots below. A point whose
run fails stays in its table as failed, and the target then fails. The 33
runs take about 16 minutes on three cores.

THD at a 2.0 Vpp tone:

| Range | Tone | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| H | 10 kHz | -131.0 dBc | -124.1 dBc | -138.1 dBc |
| H | 100 kHz | -76.9 dBc | -70.7 dBc | -83.0 dBc |
| H | 1 MHz | -21.3 dBc | -22.9 dBc | -20.6 dBc |
| L | 10 kHz | -89.3 dBc | -84.6 dBc | -94.5 dBc |
| L | 100 kHz | -24.8 dBc | -23.1 dBc | -28.8 dBc |
| L | 1 MHz | -35.4 dBc | -38.3 dBc | -29.4 dBc |

A full-scale tone is slew-limited well above the specified tones. At tt
the differential output slews at 3.8 V/us in range H and 0.5 V/us in range
L, while 2.0 Vpp needs 6.3 V/us at 1 MHz and 0.63 V/us at 100 kHz. Range H
therefore carries 2.0 Vpp up to about 600 kHz and range L up to about
80 kHz. At 1 MHz range H delivers 1.33 Vpp and range L only 0.19 Vpp, which
is why range L reads better at 1 MHz than at 100 kHz. Range L distorts at
100 kHz even at small amplitude (-60 dBc at 0.4 Vpp), so its 2.0 Vpp is
meant for the short-reach band around 10 kHz.

The range H figure at 10 kHz is far below the others, but it is not a
solver floor. With ngspice's tolerances tightened a hundredfold (reltol
1e-5, vntol 10 nV) it moved by 0.01 dB, and every spectrum falls steadily
with order up to the 40th harmonic.

THD against amplitude at 100 kHz, tt:

| Output | 0.4 Vpp | 0.8 Vpp | 1.2 Vpp | 1.6 Vpp | 2.0 Vpp | 2.4 Vpp |
|---|---|---|---|---|---|---|
| range H | -105.7 dBc | -95.2 dBc | -87.3 dBc | -81.4 dBc | -76.9 dBc | -73.6 dBc |
| range L | -60.3 dBc | -46.8 dBc | -38.0 dBc | -30.9 dBc | -24.8 dBc | -21.3 dBc |

PSRR without mismatch, range H, tt:

| Ripple | 10 kHz | 100 kHz | 300 kHz | 1 MHz | 3 MHz |
|---|---|---|---|---|---|
| PSRR | 117.7 dB | 95.2 dB | 86.5 dB | 82.5 dB | 58.8 dB |

Without mismatch only the small asymmetry of the drawn sides turns supply
ripple into a differential output, so these figures read far higher than
the mismatch rows. Those rows judge the PSRR (psrr_h_mc, 58.6 dB at its
worst sample, and psrr_1m, 43.1 dB), and the plot marks their least
samples and limits.

![THD against frequency](doc/img/thd_frequency.png)

![THD against amplitude](doc/img/thd_amplitude.png)

The THD plots draw the model's curves (lines) with the transistor points of
these records (markers), and come from `make model-records`.

![PSRR against frequency](doc/img/psrr_frequency.png)

## Model

`model/lednam.va` is a continuous-time Verilog-A model of both sides and
the common-mode loop, compiled by OpenVAF. Per side it holds:

| Part | In the model |
|---|---|
| stage 1 | current into o1 against the differential input (a spline of its swept curve), with the o1 conductance and capacitance |
| stage 2 | current into o2 against o1, with the o2 conductance and capacitance |
| stage 3 and the class-AB pair | current into the pair against o2, the pair's own current and charge against its state s = o3 + gn |
| Mp and Mn | ln(I) against s, with a slope and a curvature against the drain voltage |
| C1, C2, C3 | as the block simulations read them; C3 returns its current to the pair, as the stage-3 cascode does |
| feedback side | the rest of the load on fbp and fbn, mostly the parked range L capacitors in range H |
| common-mode loop | sense against a fraction of vdd, the cm_ctrl node and the fold sinks' current into o1 |

The pair has one state, because the floating class-AB control makes o3 and
gn a single high-impedance node whose two halves move in turn. Its charge
includes both output gates, so the model sees Mp's gate while sourcing and
Mn's while sinking. The currents are bounded by flat spline ends, and every
internal node is held inside the rails through 1 mS beyond them.

The model bench (`python3 -m lednam.modelbench`, the command bench `model`)
takes its parameters at the corner that signoff gives it. It finds the
closed-loop levels as the pole bench does, holds every node of the schematic
blocks at those levels, and reads each stage's curve from a slow ramp of
its input. The capacitances come from the pole bench's admittance fit at
10 kHz and from AC runs of the held pair. It writes the model card
(`card.spice`) into its run folder, runs the model and the transistors at
the thd_h tone (2.0 Vpp, 100 kHz, range H, the line load), and prints the
THD of each and their difference, thd_err_db. The transistor run takes the
same netlist as the thd_h bench, the extracted core with its capacitance.
It also prints the phase margin of the model's outer differential loop at
100 pF, with the inner loops closed (`lednam_model_global` in
`model/lednam_model.spice`).

| Corner | Model THD | Transistor THD | thd_err_db | Model margin |
|---|---|---|---|---|
| tt | -78.0 dBc | -76.9 dBc | 1.10 dB | 64.4 deg |
| ss_cold | -74.8 dBc | -74.7 dBc | 0.04 dB | 62.4 deg |
| ss_hot | -72.2 dBc | -70.7 dBc | 1.49 dB | 63.4 deg |
| ff_cold | -84.5 dBc | -83.0 dBc | 1.47 dB | 64.9 deg |
| ff_hot_low | -78.9 dBc | -77.7 dBc | 1.26 dB | 64.4 deg |

These are from `signoff sim signoff/lednam.toml model --samples 0` at the
five corners (2026-12-23). The planted fault `tests/faults/miller_c1_tenth.patch`
gives C1 a tenth of its area. The model's outer loop then crosses over
near 5 MHz with its phase already past -180 degrees, and its margin reads
-52.8 to -55.6 degrees over the five corners, so the row model_margin
catches it. The model also leaves its operating point on the tone, so the
bench prints no THD for it, and model_agree has no value under the fault.

`make model-records` (part of `make sweeps`) fits the model at tt, ss_hot
and ff_cold in both ranges and records its THD from 10 kHz to 1 MHz and
against amplitude at 100 kHz in `doc/records/thd_model.csv`, with the
plots `doc/img/thd_frequency.png` and `doc/img/thd_amplitude.png`, which
overlay the transistor points of `make records`.

## Layout

The core is drawn by `layout/lednam_core.tcl` from one Magic procedure a
block, each placing the kit's device generators and wiring them with
straight metal runs. It measures 749.2 um by 706.0 um (0.529 mm2), passes
Magic's and KLayout's DRC with no error and matches the schematic in LVS.
The input pair is a common-centroid row (dummy, A, B, B, A, dummy) in its
own n-well on the tail, the fold sinks, CMFB pair and loads, Rin and Rf and
the mirrors are interleaved units, and the Miller capacitors of the two
sides are mirrored about the vertical axis. The output devices, vddo, vss
and the outputs are wired at 1 um of width per mA of their 12 mA peak. The
planted layout fault (one input-pair unit's drain on the other side's fold
node) fails LVS. About 30 % of the area is blocks, so the floorplan can
still be compacted.

![Layout](doc/img/layout.png)

The picture is drawn by `make picture` (`layout/picture.py`, the klayout
module of `PYTHON_EXE`) from the GDS that `make layout` builds.

## Bench run times

The ngspice CPU time of one run of each bench at ss_cold, as ngspice reports
it for the run's deck (netlist loading, operating point and analyses), on
the extracted core unless the bench says otherwise. signoff's own start-up
and its extraction of the core come on top, once a call.

| Bench | What it runs | Runs in CI | CPU a run |
|---|---|---|---|
| thd_h | 4 us to settle, four periods of a 100 kHz tone at a 10 ns step, range H | 5 | 34 s |
| thd_l | 10 us to settle, two periods of a 10 kHz tone at a 100 ns step, range L | 5 | 30 s |
| loop | .ac with Tian probes at the drains in both modes, then one record with a kick in each mode at 200 pF | 40 | 25 s (200 pF) |
| miller | each Miller loop opened alone in both modes, schematic | 40 | 6 s |
| psrr | 12 us to settle, four periods of 100 mV ripple at 100 kHz on both supplies | 69 | 11 s |
| psrr_1m | the same at 1 MHz, 4 us to settle | 64 | 13 s |
| iq | idle transient, schematic core | 170 | 1 s |
| power | idle transient at tt only | 2 | 10 s |
| toggle | mode pin toggled both ways, 50 ns step | 5 | about 32 s |
| startup | supply ramp, outputs held at vddo, ibias late, each a run of its own | 10 | 35 s |
| overload | 2.5 times full scale, 100 kHz in range H and 10 kHz in range L | 20 | about 52 s |
| poles | .ac of the whole driver with the outer loop opened at Rf, schematic | 10 | 4 s |
| floor | the thd_h tone on the schematic core | 80 | 3 s |
| model | block ramps and AC runs, the model and the extracted core at the thd_h tone | 5 | about 90 s (five corners at once, -j 3) |

Most decks find their operating point by Newton and gmin stepping first and
fall back to a 100 us transient (`optran 1 1 0 100n 100u 0`). Where gmin
stepping converges, every node agrees with the transient's operating point
within 0.03 mV. thd_h, thd_l, power, iq, floor and overload keep the
transient alone, because gmin stepping fails in range L at ff_hot_low and
on the schematic core, and the fallback then costs more. The loop bench
integrates its operating-point transient with the gear method at 1 us
steps. Each shorter deck was checked against the longer one it replaced at
ss_cold and ff_hot_low, and every figure moved by less than 0.05 dB,
0.05 % or 0.01 degrees.

The whole of `.ci/run` on a clean clone took 6117 s of user time (102
CPU-minutes) and 16 minutes of wall time on 8 cores on 2026-12-23, with the
model bench at five corners and the three planted faults. An earlier run
of the same benches, with other simulations sharing the machine, took 7714 s
(129 CPU-minutes), and the run before the model bench's tone and the toggle
step were shortened took 155 CPU-minutes. On 2 cores the wall time is about
the user time divided by two, near 50 to 65 minutes.

## Design notes

- `doc/datasheet.md`: pins, operating conditions, every row with its min, typ and max, and the main curves.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause, fix and the recorded attempts at missed rows.
- `doc/crossings.md`: the crossings run (generated by `make crossings`).
- `signoff/pending`: every row not met and every part not built yet.

The benches and sign-off need no package beyond those that `pyproject.toml`
names, and `make` installs them with matplotlib for the plots. The model
bench also needs OpenVAF (`openvaf`) on the path.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, the core `lednam_core` and the wrapper `lednam` |
| model/ | the Verilog-A model and its SPICE wrappers |
| layout/ | one Magic procedure a block, the core's assembly script and the picture script |
| benches/ | ngspice testbenches and their shared fixture |
| lednam/ | measurement code: FFT THD and gain, settling, phase margin, pole spacing, Iq, the model fit and the records |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the copies of the locked limits and the pending list |
| scripts/ | the check that lets `make` pass a missed row only when it stands in `signoff/pending` |
